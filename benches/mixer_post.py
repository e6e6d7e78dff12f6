# ----------------------------------------------------------------------------
# mixer_post.py   gain, commutation and headroom of the mixer records
# ----------------------------------------------------------------------------

import math
import os
import sys
from pathlib import Path

import numpy as np

from benches.record import RecordError, read_record
from benches.spectrum import conversion_gain, decibels, window_samples
from benches.switching import commutation
from model.mixer import switching_factor

COLUMNS = ("time rfp rfn ifp ifn ia1 ia2 ib1 ib2 "
           "hcgp hcgn ha1 ha2 hb1 hb2").split()

IF_FREQUENCY = 20e6
IF_PERIODS   = 2

# The gain is read over the last two IF periods of the run. The two periods
# before them must give the same gain within this, or VBL and the bias are
# still moving after TEST was released and the record is refused.
SETTLING_LIMIT = 0.05   # dB

# pair currents and the headroom of each switch, in record order
PAIRS = (("ia1", "ia2", "ha1", "ha2"),
         ("ib1", "ib2", "hb1", "hb2"))


def measure(path, rf_frequency, rf_periods, settling=False):
    """Gain, commutation and headroom over the record's last IF periods, and
    with settling the change of gain from the window before."""
    record = read_record(path, COLUMNS)
    time = record["time"]
    stop = time[-1]
    gain = conversion_gain(record, rf_frequency, rf_periods, IF_FREQUENCY, IF_PERIODS, stop)
    earlier = gain
    if settling:
        earlier = conversion_gain(record, rf_frequency, rf_periods, IF_FREQUENCY, IF_PERIODS,
                                  stop - IF_PERIODS / IF_FREQUENCY)

    # LO window
    lo_frequency = rf_frequency - IF_FREQUENCY
    lo_periods = math.floor(IF_PERIODS / IF_FREQUENCY * lo_frequency + 1e-6)
    start = stop - lo_periods / lo_frequency

    def lowest(name, mask=None):
        value = window_samples(time, record[name], start, stop)[1]
        return value.min() if mask is None else value[mask].min()

    # commutation and switch headroom
    deltas, gaps, switch_headroom = [], [], []
    for current_a, current_b, headroom_a, headroom_b in PAIRS:
        result = commutation(time, record[current_a], record[current_b], lo_frequency, start, stop)
        deltas.append(result.delta)
        gaps.append(result.both_off)
        for current, headroom in ((current_a, headroom_a), (current_b, headroom_b)):
            conducting = window_samples(time, record[current], start, stop)[1] > result.pair_current / 2
            if not conducting.any():
                raise RecordError(f"{path}: {current} never carries half of its pair current")
            switch_headroom.append(lowest(headroom, conducting))

    return {
        "gain_db":            decibels(gain),
        "settling_db":        decibels(gain) - decibels(earlier) if settling else math.nan,
        "lo_frequency":       lo_frequency,
        "delta":              np.mean(deltas),
        "both_off":           np.mean(gaps),
        "headroom_cg":        min(lowest("hcgp"), lowest("hcgn")),
        "headroom_switch":    min(switch_headroom),
    }


def report(script, figures):
    """Print each figure as 'name = value'; a figure that is not finite fails the run."""
    for name, value in figures:
        if not math.isfinite(value):
            sys.exit(f"{script}: {name} is not finite")

    for name, value in figures:
        print(f"{name} = {value:.4f}")


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("mixer_post: SIGNOFF_DIR is not set")

    try:
        high = measure(Path(folder) / "mixer_1430.txt", 1430e6, 143, settling=True)
        low = measure(Path(folder) / "mixer_611.txt", 611e6, 61, settling=True)
    except (RecordError, ValueError) as error:
        sys.exit(f"mixer_post: {error}")
    for band, result in (("1430", high), ("611", low)):
        if not abs(result["settling_db"]) < SETTLING_LIMIT:
            sys.exit(f"mixer_post: gain at {band} MHz moved {result['settling_db']:.4f} dB "
                     f"between its last two windows")

    figures = [
        ("gain_1430_db",            high["gain_db"]),
        ("gain_611_db",             low["gain_db"]),
        ("gain_611_minus_1430_db",  low["gain_db"] - high["gain_db"]),
        ("gain_1430_settling_db",   high["settling_db"]),
        ("gain_611_settling_db",    low["settling_db"]),
        ("delta_ps",                high["delta"] * 1e12),
        ("both_off_ps",             high["both_off"] * 1e12),
        ("switching_factor_db",     decibels(switching_factor(high["delta"], high["lo_frequency"]))),
        ("headroom_cg_mv",          high["headroom_cg"] * 1e3),
        ("headroom_switch_mv",      high["headroom_switch"] * 1e3),
        ("delta_611_ps",            low["delta"] * 1e12),
        ("both_off_611_ps",         low["both_off"] * 1e12),
        ("headroom_cg_611_mv",      low["headroom_cg"] * 1e3),
        ("headroom_switch_611_mv",  low["headroom_switch"] * 1e3),
    ]
    report("mixer_post", figures)


if __name__ == "__main__":
    main()
