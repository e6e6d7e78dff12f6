# ----------------------------------------------------------------------------
# irtestmode.py   laimix_ir test mode: path gains, LOPOL flip, offset
# ----------------------------------------------------------------------------

import math

from benches import spice
from benches.switching import phase_difference_deg, worse_offset

STATES = [(sideband, polarity) for sideband in (0, 1) for polarity in (0, 1)]

DECK = """
.param sideband=0 polarity=0

* static quads, RF tone at the RF pins, no LO
VTEST test  0 {{vdd}}
VSB   sb    0 {{sideband*vdd}}
VPOL  lopol 0 {{polarity*vdd}}
VRFP  rfsp  0 dc 0 ac 0.5
VRFN  rfsn  0 dc 0 ac 0.5 180
VLOP  losp  0 0
VLON  losn  0 0

XDUT vdd 0 rfp rfn lop lon ifp ifn atp atn iref test lopol sb laimix_ir

.control
{recording}
{runs}
.endc
.end
"""

# one state: IF offset, then the 20 MHz gain at the tester pins
STATE = """
alterparam sideband={sideband}
alterparam polarity={polarity}
reset
op
let offset = v(ifp) - v(ifn)
echo "offset_{sideband}{polarity} = $&offset"
ac lin 1 20e6 20e6
let gain = (v(atp) - v(atn)) / (v(rfp) - v(rfn))
let gain_re = real(gain)
let gain_im = imag(gain)
echo "gain_re_{sideband}{polarity} = $&gain_re"
echo "gain_im_{sideband}{polarity} = $&gain_im"
"""


def deck():
    runs = "".join(STATE.format(sideband=sideband, polarity=polarity) for sideband, polarity in STATES)
    head = spice.preamble("* laimix_ir test mode: each path, each LOPOL state", "laimix_ir")
    return head + DECK.format(recording=spice.RECORDING, runs=runs)


def main():
    values = spice.run("irtestmode", deck())
    gains, offsets = {}, {}
    for sideband, polarity in STATES:
        state = f"{sideband}{polarity}"
        offset, real, imaginary = spice.require(
            values, [f"offset_{state}", f"gain_re_{state}", f"gain_im_{state}"], "irtestmode")
        offsets[sideband, polarity] = offset
        gains[sideband, polarity] = complex(real, imaginary)

    figures = {}
    for (sideband, polarity), gain in gains.items():
        figures[f"gain_sb{sideband}_lopol{polarity}_db"] = 20 * math.log10(abs(gain))
    for (sideband, polarity), offset in offsets.items():
        figures[f"offset_sb{sideband}_lopol{polarity}_mv"] = offset * 1e3

    # the LOPOL flip of each path; the row takes the one farther from 180
    flips = [phase_difference_deg(gains[sideband, 1], gains[sideband, 0]) for sideband in (0, 1)]
    for sideband, flip in enumerate(flips):
        figures[f"lopol_phase_sb{sideband}_deg"] = flip
    figures["lopol_phase_deg"] = max(flips, key=lambda flip: abs(flip - 180))

    worst = offsets[0, 0]
    for offset in offsets.values():
        worst = worse_offset(worst, offset)
    figures["offset_worst_mv"] = worst * 1e3

    # I path over Q path, each the mean of its two LOPOL states
    path_db = [20 * math.log10((abs(gains[sideband, 0]) + abs(gains[sideband, 1])) / 2)
               for sideband in (0, 1)]
    figures["testmode_gain_db"] = min(figures[f"gain_sb{s}_lopol{p}_db"] for s, p in STATES)
    figures["path_ratio_db"] = path_db[0] - path_db[1]
    spice.report(figures)


if __name__ == "__main__":
    spice.entry("irtestmode", main)
