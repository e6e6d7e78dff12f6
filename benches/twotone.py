# ----------------------------------------------------------------------------
# twotone.py   two-tone IM3 and IIP3 of the mixer records
# ----------------------------------------------------------------------------

import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from benches.mixer_post import report
from benches.record import RecordError, read_record
from benches.spectrum import ac_amplitude, tone

COLUMNS = ("time", "rfp", "rfn", "ifp", "ifn")

LO_FREQUENCY     = 1410e6
RF_FREQUENCIES   = (1440e6, 1460e6)
WINDOW           = 100e-9           # s, ends at the stop time
LEVELS           = (-40, -34, -28)  # dBm per tone, as set in the deck
INPUT_RESISTANCE = 100.0            # ohm, differential

# ----------------------------------------------------------------------------
# limits
# ----------------------------------------------------------------------------

IM3_SLOPE_RANGE         = (2.5, 3.5)    # dB per dB
FUNDAMENTAL_SLOPE_RANGE = (0.8, 1.2)    # dB per dB
FLOOR_MARGIN_MIN        = 20.0          # dB, one-tone floor under the least IM3
RF_TONES_MIN_FRACTION   = 0.5           # of the AC power of RFP - RFN
ONE_TONE_MAX_RATIO      = 1e-2          # second tone over first, floor run


class TwoToneError(RecordError):
    pass


FLOOR_FILE = "twotone_floor.txt"


def level_file(level):
    return f"twotone_m{-level}.txt"


# ----------------------------------------------------------------------------
# frequency plan
# ----------------------------------------------------------------------------

def if_frequencies():
    return tuple(rf - LO_FREQUENCY for rf in RF_FREQUENCIES)


def im3_frequencies():
    """Lower and upper third-order products at the IF, 2 f1 - f2 and 2 f2 - f1."""
    first, second = if_frequencies()
    return abs(2 * first - second), abs(2 * second - first)


def periods(frequency):
    count = frequency * WINDOW
    whole = round(count)
    if whole < 1 or abs(count - whole) > 1e-6:
        raise ValueError(f"{frequency:.6g} Hz is not coherent with a {WINDOW:.3g} s window")
    return whole


def amplitude(time, value, frequency, stop):
    return abs(tone(time, value, frequency, periods(frequency), stop))


def dbm(pin_amplitude):
    """Power of a differential pin tone into the input resistance, in dBm."""
    return 10 * math.log10(pin_amplitude**2 / (2 * INPUT_RESISTANCE) / 1e-3)


def dbv(value):
    return 20 * math.log10(value)


# ----------------------------------------------------------------------------
# one level
# ----------------------------------------------------------------------------

@dataclass
class Level:
    input_dbm:       float      # mean of the two tones at the RF pins
    fundamental_dbv: float      # mean of the two IF tones
    im3_lower_dbv:   float
    im3_upper_dbv:   float

    @property
    def im3_dbv(self):
        return max(self.im3_lower_dbv, self.im3_upper_dbv)

    @property
    def iip3_dbm(self):
        return self.input_dbm + (self.fundamental_dbv - self.im3_dbv) / 2


def pin_tones(path, record, stop):
    time = record["time"]
    difference = record["rfp"] - record["rfn"]
    tones = [amplitude(time, difference, frequency, stop) for frequency in RF_FREQUENCIES]

    # A tone at the wrong frequency reads near zero, so the two tones must
    # carry most of the pin difference.
    total = ac_amplitude(time, difference, stop - WINDOW, stop)
    if sum(value**2 for value in tones) <= RF_TONES_MIN_FRACTION * total**2:
        raise TwoToneError(f"{path}: RFP - RFN holds no tones at "
                           + " and ".join(f"{f / 1e6:.6g}" for f in RF_FREQUENCIES) + " MHz")
    return tones


def measure(path):
    record = read_record(path, COLUMNS)
    time = record["time"]
    stop = time[-1]
    output = record["ifp"] - record["ifn"]

    inputs = pin_tones(path, record, stop)
    fundamentals = [amplitude(time, output, frequency, stop) for frequency in if_frequencies()]
    products = [amplitude(time, output, frequency, stop) for frequency in im3_frequencies()]
    if min(products) <= 0 or min(fundamentals) <= 0:
        raise TwoToneError(f"{path}: an IF tone reads exactly zero")

    return Level(input_dbm=float(np.mean([dbm(value) for value in inputs])),
                 fundamental_dbv=float(np.mean([dbv(value) for value in fundamentals])),
                 im3_lower_dbv=dbv(products[0]),
                 im3_upper_dbv=dbv(products[1]))


def floor(path):
    """Worse IM3 bin of the one-tone run, in dBV."""
    record = read_record(path, COLUMNS)
    time = record["time"]
    stop = time[-1]
    first, second = pin_tones(path, record, stop)
    if second > ONE_TONE_MAX_RATIO * first:
        raise TwoToneError(f"{path}: the one-tone run carries the second tone")

    output = record["ifp"] - record["ifn"]
    return max(dbv(amplitude(time, output, frequency, stop)) for frequency in im3_frequencies())


# ----------------------------------------------------------------------------
# every level
# ----------------------------------------------------------------------------

@dataclass
class Analysis:
    levels:            list
    im3_slope:         float
    fundamental_slope: float
    floor_dbv:         float

    @property
    def iip3_dbm(self):
        return min(level.iip3_dbm for level in self.levels)

    @property
    def floor_margin_db(self):
        return min(level.im3_dbv for level in self.levels) - self.floor_dbv


def slope(inputs, outputs):
    if len(inputs) < 2 or np.ptp(inputs) <= 0:
        raise TwoToneError("a slope needs two or more input levels")
    return float(np.polyfit(inputs, outputs, 1)[0])


def analyse(folder):
    folder = Path(folder)
    levels = [measure(folder / level_file(level)) for level in LEVELS]
    inputs = [level.input_dbm for level in levels]
    result = Analysis(levels=levels,
                      im3_slope=slope(inputs, [level.im3_dbv for level in levels]),
                      fundamental_slope=slope(inputs, [level.fundamental_dbv for level in levels]),
                      floor_dbv=floor(folder / FLOOR_FILE))

    # 3:1 region and numerical floor
    low, high = IM3_SLOPE_RANGE
    if not low <= result.im3_slope <= high:
        raise TwoToneError(f"IM3 slope {result.im3_slope:.2f} dB/dB lies outside {low} to {high}")
    low, high = FUNDAMENTAL_SLOPE_RANGE
    if not low <= result.fundamental_slope <= high:
        raise TwoToneError(
            f"fundamental slope {result.fundamental_slope:.2f} dB/dB lies outside {low} to {high}")
    if result.floor_margin_db < FLOOR_MARGIN_MIN:
        raise TwoToneError(f"one-tone floor only {result.floor_margin_db:.1f} dB under the least IM3")
    return result


def figures(result):
    values = {}
    for nominal, level in zip(LEVELS, result.levels):
        name = f"m{-nominal}"
        values[f"input_{name}_dbm"] = level.input_dbm
        values[f"fundamental_{name}_dbv"] = level.fundamental_dbv
        values[f"im3_lower_{name}_dbv"] = level.im3_lower_dbv
        values[f"im3_upper_{name}_dbv"] = level.im3_upper_dbv
        values[f"iip3_{name}_dbm"] = level.iip3_dbm
    values.update(iip3_dbm=result.iip3_dbm,
                  im3_slope=result.im3_slope,
                  fundamental_slope=result.fundamental_slope,
                  floor_margin_db=result.floor_margin_db)
    return values


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("twotone: SIGNOFF_DIR is not set")
    try:
        values = figures(analyse(folder))
    except (RecordError, ValueError) as error:
        sys.exit(f"twotone: {error}")
    report("twotone", list(values.items()))


if __name__ == "__main__":
    main()
