# ----------------------------------------------------------------------------
# startup.py   settling after supply ramps and LO removal and return
# ----------------------------------------------------------------------------

import math
import sys
from dataclasses import dataclass

import numpy as np

from benches import spice
from benches.record import RecordError, read_record

# LO of the 611 MHz band
LO_FREQUENCY = 591e6
LO_PERIOD    = 1 / LO_FREQUENCY
LO_AMPLITUDE = 0.3
RAMP         = 200e-9
RELEASE      = 1e-9

# running mean over whole LO periods, so that the LO ripple drops out
AVERAGED_PERIODS = 16


@dataclass
class Design:
    name: str
    ports: str           # the instance's nodes ahead of its cell name
    sources: tuple       # static inputs beyond the supply and TEST
    probes: str          # vectors saved, linearized and read
    nets: dict           # recorded net and its expression
    segments: tuple      # the runs


# a net that settles near 0 V gets 0.1 mV, the simulator's resolution there
BAND_FRACTION = 0.01
BAND_FLOOR    = 100e-6


def periods(seconds):
    """Whole LO periods nearest a time, so the cancelling LO sources are exact."""
    return round(seconds * LO_FREQUENCY) / LO_FREQUENCY


@dataclass
class Segment:
    name: str
    ramp: bool           # supply and reference ramp from zero, else TEST is released
    lo_on: float         # LO start, or None for no LO
    lo_off: float        # LO removal, or None
    origin: float        # event that the segment settles from
    stop: float
    samples: int         # record points an LO period
    max_step: float


# ---------------------------------------------------------------- segments
# The LO-absent ramp takes large steps over a long window. Each LO-present
# window ends about 1 us after its event settles (under 1 us at every
# corner), because an LO-present time point is dear. LO removal and return
# start from the TEST = 1 operating point, which is a settled state once TEST
# is released, so neither pays for a ramp.

SEGMENTS = (
    Segment("ramp_nolo",  True,  None, None, RAMP, RAMP + 20e-6, 1, 20e-9),
    Segment("ramp_lo",    True,  0.0,  None, RAMP, RAMP + periods(2.0e-6), 32, LO_PERIOD / 32),
    Segment("lo_removal", False, 0.0,  periods(0.6e-6), periods(0.6e-6), periods(1.6e-6), 32, LO_PERIOD / 32),
    Segment("lo_return",  False, periods(0.5e-6), None, periods(0.5e-6), periods(1.6e-6), 32, LO_PERIOD / 32),
)


# laimix_ir settles its LO events within 0.05 us at every corner and its
# ramps within 1.03 us (a scratch signoff run on the schematic, trtol at
# 14), so its LO-present windows are shorter: 0.25 us after an LO event,
# and 1.7 us after the ramp, which holds a settling time of up to 1.1 us.
# Its configuration runs trtol at 14, where the step bound rather than the
# truncation test sets most time points, so it takes 32 points an LO
# period, as laimix does: at tt that cost 3 % more time than 16 points (a
# scratch run on the schematic).
IR_SEGMENTS = (
    Segment("ramp_nolo",  True,  None, None, RAMP, RAMP + 20e-6, 1, 20e-9),
    Segment("ramp_lo",    True,  0.0,  None, RAMP, RAMP + periods(1.7e-6), 32, LO_PERIOD / 32),
    Segment("lo_removal", False, 0.0,  periods(0.2e-6), periods(0.2e-6), periods(0.45e-6), 32, LO_PERIOD / 32),
    Segment("lo_return",  False, periods(0.15e-6), None, periods(0.15e-6), periods(0.4e-6), 32, LO_PERIOD / 32),
)


# ---------------------------------------------------------------- designs

LAIMIX = Design(
    "laimix",
    "vdd 0 rfp rfn lop lon ifp ifn atp atn iref test lopol",
    ("VPOL  lopol 0 0",),
    "v(xdut.vbl) v(xdut.vbn) v(xdut.vbcg) v(xdut.lop_y) v(xdut.lon_y) "
    "v(rfp) v(rfn) v(xdut.xcore.csp) v(xdut.xcore.csn) v(ifp) v(ifn)",
    {
        "vbl":     "v(xdut.vbl)",
        "vbn":     "v(xdut.vbn)",
        "vbcg":    "v(xdut.vbcg)",
        "lo_bias": "(v(xdut.lop_y) + v(xdut.lon_y)) / 2",
        "rfp":     "v(rfp)",
        "rfn":     "v(rfn)",
        "csp":     "v(xdut.xcore.csp)",
        "csn":     "v(xdut.xcore.csn)",
        "if_cm":   "(v(ifp) + v(ifn)) / 2",
    },
    SEGMENTS,
)

# the LO biases of laimix_ir: its LO amplifiers' outputs, its phase
# amplifiers' outputs at the chains' inputs, and the chains' own
# self-biased stages
LAIMIX_IR = Design(
    "laimix_ir",
    "vdd 0 rfp rfn lop lon ifp ifn atp atn iref test lopol sb",
    ("VPOL  lopol 0 0", "VSB   sb    0 0"),
    "v(xdut.vbl) v(xdut.vbn) v(xdut.vbcg) v(xdut.xlo.ap) v(xdut.xlo.an) "
    "v(xdut.loip) v(xdut.loin) v(xdut.loqp) v(xdut.loqn) "
    "v(xdut.xlo.yip) v(xdut.xlo.yin) v(xdut.xlo.yqp) v(xdut.xlo.yqn) "
    "v(rfp) v(rfn) v(xdut.xcore.cspi) v(xdut.xcore.cspq) v(xdut.xcore.csni) v(xdut.xcore.csnq) "
    "v(ifp) v(ifn)",
    {
        "vbl":      "v(xdut.vbl)",
        "vbn":      "v(xdut.vbn)",
        "vbcg":     "v(xdut.vbcg)",
        "lo_amp":   "(v(xdut.xlo.ap) + v(xdut.xlo.an)) / 2",
        "lo_bias":  "(v(xdut.loip) + v(xdut.loin) + v(xdut.loqp) + v(xdut.loqn)) / 4",
        "lo_chain": "(v(xdut.xlo.yip) + v(xdut.xlo.yin) + v(xdut.xlo.yqp) + v(xdut.xlo.yqn)) / 4",
        "rfp":      "v(rfp)",
        "rfn":      "v(rfn)",
        "cspi":     "v(xdut.xcore.cspi)",
        "cspq":     "v(xdut.xcore.cspq)",
        "csni":     "v(xdut.xcore.csni)",
        "csnq":     "v(xdut.xcore.csnq)",
        "if_cm":    "(v(ifp) + v(ifn)) / 2",
    },
    IR_SEGMENTS,
)

DESIGNS = {design.name: design for design in (LAIMIX, LAIMIX_IR)}


def lo_sources(segment):
    """LO per side through 50 ohm. A removal adds a cancelling sine from the
    removal time, which is exact because it falls on a whole period."""
    lines = []
    for side, sign in (("p", 1), ("n", -1)):
        amplitude = sign * LO_AMPLITUDE
        if segment.lo_on is None:
            lines.append(f"VLO{side.upper()} los{side} 0 0")
        elif segment.lo_off is None:
            lines.append(f"VLO{side.upper()} los{side} 0 sin(0 {amplitude} {LO_FREQUENCY} {segment.lo_on:.9g})")
        else:
            lines.append(f"VLO{side.upper()} los{side} lo{side}_off sin(0 {amplitude} {LO_FREQUENCY})")
            lines.append(f"VLO{side.upper()}OFF lo{side}_off 0 sin(0 {-amplitude} {LO_FREQUENCY} {segment.lo_off:.9g})")
        lines.append(f"RSLO{side.upper()} los{side} lo{side} 50")
    return "\n".join(lines)


def deck(segment, design=LAIMIX):
    if segment.ramp:
        supply = [f"VDD   vdd   0 pwl(0 0 {RAMP:.9g} {{vdd}})",
                  f"IREF  0     iref pwl(0 0 {RAMP:.9g} 100u)",
                  "VTEST test  0 0"]
        start = "uic"
    else:
        supply = ["VDD   vdd   0 {vdd}",
                  "IREF  0     iref 100u",
                  f"VTEST test  0 pwl(0 {{vdd}} {RELEASE:.9g} {{vdd}} {RELEASE + 100e-12:.9g} 0)"]
        start = ""
    step = LO_PERIOD / segment.samples
    width = max(len(net) for net in design.nets)
    return "\n".join([
        spice.deck_head(f"* {design.name} start-up segment {segment.name}", spice.mixer_files(design.name)),
        *supply,
        *design.sources,
        lo_sources(segment),
        "",
        "* RF ports at 0 V through the board DC blocks",
        "RSRFP 0    rfbp 50",
        "RSRFN 0    rfbn 50",
        "CBRFP rfbp rfp  100p",
        "CBRFN rfbn rfn  100p",
        "",
        f"XDUT {design.ports} {design.name}",
        "",
        "* next IF stage and tester pins",
        "CLIFP ifp 0 1p",
        "CLIFN ifn 0 1p",
        "CATP  atp 0 2p",
        "RATP  atp 0 1meg",
        "CATN  atn 0 2p",
        "RATN  atn 0 1meg",
        "",
        ".control",
        spice.RECORDING,
        "",
        "* The nets are judged against a 1 % band of their mean over 16 LO",
        "* periods. reltol = 1e-3 moves that mean by under 0.2 mV against 1e-4 on",
        "* the ramp with the LO, and takes about a third of the time points.",
        "option reltol=1e-3",
        "",
        f"save {design.probes}",
        f"tran {step:.6g} {segment.stop:.9g} 0 {segment.max_step:.6g} {start}",
        f"linearize {design.probes}",
        *(f"let {net:<{width}} = {expression}" for net, expression in design.nets.items()),
        f"wrdata startup_{segment.name}.txt {' '.join(design.nets)}",
        ".endc",
        "",
        ".end",
        "",
    ])


def settling(time, wave, origin, finish, width):
    """Final value and settling time of one net from its event.

    The net is averaged over the last AVERAGED_PERIODS LO periods at every
    point; the final value is that mean just before the window's end, and the
    settling time is the last time outside the band about it."""
    cumulative = np.concatenate(([0.0], np.cumsum(wave)))
    index = np.arange(len(wave))
    inside = (time >= origin - 1e-15) & (time < finish - 1e-15) & (index >= width - 1)
    if not inside.any():
        raise RecordError("no point inside the window")
    picked = index[inside]
    trailing = (cumulative[picked + 1] - cumulative[picked + 1 - width]) / width
    final = trailing[-1]
    band = max(BAND_FRACTION * abs(final), BAND_FLOOR)
    outside = np.abs(trailing - final) > band
    settle = (time[picked][outside] - origin).max() if outside.any() else 0.0
    return final, settle


def measure(segment, path, nets=tuple(LAIMIX.nets)):
    record = read_record(path, ["time", *nets])
    time = record["time"]
    width = AVERAGED_PERIODS * segment.samples
    averaged = AVERAGED_PERIODS * LO_PERIOD
    finish = time[-1] + (time[1] - time[0])
    figures, worst, short = {}, 0.0, []
    for net in nets:
        final, settle = settling(time, record[net], segment.origin, finish, width)
        figures[f"{segment.name}_{net}_v"] = final
        figures[f"settle_{segment.name}_{net}_us"] = settle * 1e6
        worst = max(worst, settle)

        # the window must hold half the settling time again and one averaging
        # length, or the final value may still be moving
        if segment.origin + 1.5 * settle + averaged > finish:
            short.append(net)
    figures[f"settle_{segment.name}_us"] = worst * 1e6
    return figures, short


def main(design=LAIMIX):
    decks = {f"startup_{segment.name}": deck(segment, design) for segment in design.segments}
    results = spice.run_side_by_side(decks)
    _, _, folder = spice.environment()

    figures, worst, unsettled = {}, 0.0, []
    for segment in design.segments:
        if f"startup_{segment.name}" not in results:
            raise spice.SimulationError(f"{segment.name}: no run")
        segment_figures, short = measure(segment, folder / f"startup_{segment.name}.txt", tuple(design.nets))
        figures.update(segment_figures)
        worst = max(worst, segment_figures[f"settle_{segment.name}_us"])
        unsettled += [f"{segment.name}:{net}" for net in short]
    spice.report(figures)

    # a net still moving at the end of its window voids the run
    if unsettled:
        raise spice.SimulationError("not settled inside the window: " + ", ".join(unsettled))
    if not math.isfinite(worst):
        raise spice.SimulationError("settling time is not finite")
    print(f"settle_us = {worst:.6g}")


def arguments(argv):
    """The design named by --design, laimix by default."""
    if "--design" not in argv:
        return LAIMIX
    index = argv.index("--design") + 1
    if index >= len(argv) or argv[index] not in DESIGNS:
        raise SystemExit(f"startup: --design takes one of {', '.join(DESIGNS)}")
    return DESIGNS[argv[index]]


if __name__ == "__main__":
    chosen = arguments(sys.argv[1:])
    spice.entry("startup", lambda: main(chosen))
