# ----------------------------------------------------------------------------
# testmode.py   test-mode gain, LOPOL phase, IF offset, predicted gain
# ----------------------------------------------------------------------------

import math
import sys

import numpy as np

from benches import spice
from benches.record import read_record
from benches.switching import commutation, phase_difference_deg, worse_gain, worse_offset
from model.mixer import switching_factor

LO_FREQUENCY  = 1410e6     # LO of the 1430 MHz band
LO_PERIODS    = 4          # commutation window, ending at the stop time
LO_STOP       = 30e-9      # the LO self-bias settles within about 20 ns at ss_cold
PREDICTED_MIN = 9.0        # dB, the specification's test-mode yield bar
IF_BAND       = 100e6      # highest IF in use

# mixer deck: no replay devices, so its mismatch draws are its own
DECK = """
.param polarity=0 release=0 alo=0.3 flo={flo}

* RF tone at the RF pins, LO source at 0 V but for the LO transient
VTEST test  0 pwl(0 {{vdd}} 1n {{vdd}} 1.1n {{vdd*(1-release)}})
VPOL  lopol 0 {{polarity*vdd}}
VRFP  rfsp  0 dc 0 ac 0.5
VRFN  rfsn  0 dc 0 ac 0.5 180
VLOP  losp  0 sin(0 {{alo*release}}  {{flo}})
VLON  losn  0 sin(0 {{-alo*release}} {{flo}})

XDUT vdd 0 rfp rfn lop lon ifp ifn atp atn iref test lopol laimix

.control
{recording}

foreach polarity 0 1
  alterparam polarity=$polarity
  reset
  op
  let offset = v(ifp) - v(ifn)
  echo "offset_$polarity = $&offset"

  * 20 MHz test-mode gain at the tester pins
  ac lin 1 20e6 20e6
  let gain = (v(atp) - v(atn)) / (v(rfp) - v(rfn))
  let gain_re = real(gain)
  let gain_im = imag(gain)
  echo "gain_re_$polarity = $&gain_re"
  echo "gain_im_$polarity = $&gain_im"

  * IF poles at the core's IF node and at the IF pins, droop at the pins
  ac dec 40 10e6 4e9
  let node = db((v(xdut.outp) - v(xdut.outn)) / (v(rfp) - v(rfn)))
  let path = db((v(ifp) - v(ifn)) / (v(rfp) - v(rfn)))
  meas ac node_ref find node at=20e6
  meas ac path_ref find path at=20e6
  meas ac path_band find path at={band}
  let node_rel = node - node_ref
  let path_rel = path - path_ref
  meas ac node_pole when node_rel=-3 fall=1
  meas ac if_pole when path_rel=-3 fall=1
  let droop = path_band - path_ref
  echo "node_pole_$polarity = $&node_pole"
  echo "if_pole_$polarity = $&if_pole"
  echo "if_droop_$polarity = $&droop"
end

* LO transient after TEST is released, recorded for the replay deck
alterparam polarity=0
alterparam release=1
reset
tran 5p {stop} 0 5p
{record}
linearize {names}
wrdata testmode_nets.txt {names}
.endc
.end
"""

# replay deck: the switches of the quad on the recorded nets
REPLAY = """
{sources}

.control
{recording}
save @m.xra1.xm.msky130_fd_pr__nfet_01v8_lvt[id] @m.xra2.xm.msky130_fd_pr__nfet_01v8_lvt[id]
+ @m.xrb1.xm.msky130_fd_pr__nfet_01v8_lvt[id] @m.xrb2.xm.msky130_fd_pr__nfet_01v8_lvt[id]
tran 5p {stop} 0 5p
let ia1 = @m.xra1.xm.msky130_fd_pr__nfet_01v8_lvt[id]
let ia2 = @m.xra2.xm.msky130_fd_pr__nfet_01v8_lvt[id]
let ib1 = @m.xrb1.xm.msky130_fd_pr__nfet_01v8_lvt[id]
let ib2 = @m.xrb2.xm.msky130_fd_pr__nfet_01v8_lvt[id]
linearize ia1 ia2 ib1 ib2
wrdata testmode_lo.txt ia1 ia2 ib1 ib2
.endc
.end
"""


def circuit_deck(nets):
    record = "\n".join(f"let {net} = v({node})" for net, node in nets.items())
    deck = spice.preamble("* laimix test mode: static quad, IF sweep, LO transient")
    return deck + DECK.format(recording=spice.RECORDING, flo=LO_FREQUENCY, stop=LO_STOP,
                              band=IF_BAND, record=record, names=" ".join(nets))


def replay_commutation(nets):
    """Switch currents of the quad replayed on the recorded LO transient."""
    _, _, folder = spice.environment()
    record = read_record(folder / "testmode_nets.txt", ["time", *nets])
    deck = spice.replay_preamble("* laimix test mode: quad replay on the LO transient")
    sources = spice.pwl_sources(record["time"], {net: record[net] for net in nets})
    deck += REPLAY.format(recording=spice.RECORDING, sources=sources, stop=LO_STOP)
    try:
        spice.run("testmode_replay", deck)
    except spice.SimulationError:
        # A replay that stops on a too-small time step with the trapezoidal
        # rule is run once more with Gear integration, and the log says so.
        if "Timestep too small" not in (folder / "testmode_replay.log").read_text():
            raise
        print("testmode_replay: time step too small, rerun with Gear integration")
        spice.run("testmode_replay_gear", deck.replace(".control", ".option method=gear\n.control", 1))
    return read_record(folder / "testmode_lo.txt", ["time", "ia1", "ia2", "ib1", "ib2"])


def main(replay=True):
    nets = spice.replay_nets()
    values = spice.run("testmode", circuit_deck(nets))
    names = ["offset_0", "offset_1", "gain_re_0", "gain_im_0", "gain_re_1", "gain_im_1",
             "node_pole_0", "node_pole_1", "if_pole_0", "if_pole_1", "if_droop_0", "if_droop_1"]
    (offset_low, offset_high, re_low, im_low, re_high, im_high,
     node_low, node_high, pole_low, pole_high, droop_low, droop_high) = spice.require(values, names, "testmode")
    gain_low = complex(re_low, im_low)
    gain_high = complex(re_high, im_high)

    gain_low_db = 20 * math.log10(abs(gain_low))
    gain_high_db = 20 * math.log10(abs(gain_high))
    testmode_db = worse_gain(gain_low_db, gain_high_db)
    figures = {
        "lopol_phase_deg":     phase_difference_deg(gain_high, gain_low),
        "gain_lopol0_db":      gain_low_db,
        "gain_lopol1_db":      gain_high_db,
        "testmode_gain_db":    testmode_db,
        "offset_lopol0_mv":    offset_low * 1e3,
        "offset_lopol1_mv":    offset_high * 1e3,
        "offset_worst_mv":     worse_offset(offset_low, offset_high) * 1e3,
        "if_node_pole_mhz":    min(node_low, node_high) / 1e6,
        "if_pole_mhz":         min(pole_low, pole_high) / 1e6,
        "if_droop_100_db":     min(droop_low, droop_high),
    }
    if not replay:
        spice.report(figures)
        return

    # commutation, mean of the two pairs, from replay devices with their own draws
    record = replay_commutation(nets)
    start = LO_STOP - LO_PERIODS / LO_FREQUENCY
    pairs = [commutation(record["time"], record[a], record[b], LO_FREQUENCY, start, LO_STOP)
             for a, b in (("ia1", "ia2"), ("ib1", "ib2"))]
    delta = np.mean([pair.delta for pair in pairs])
    both_off = np.mean([pair.both_off for pair in pairs])
    factor_db = 20 * math.log10(switching_factor(delta, LO_FREQUENCY))

    predicted_db = testmode_db + factor_db
    figures.update({
        "delta_ps":            delta * 1e12,
        "both_off_ps":         both_off * 1e12,
        "switching_factor_db": factor_db,
        "predicted_gain_db":   predicted_db,
        "predicted_ok":        1 if predicted_db >= PREDICTED_MIN else 0,
    })
    spice.report(figures)


if __name__ == "__main__":
    spice.entry("testmode", lambda: main(replay="--no-replay" not in sys.argv))
