# ----------------------------------------------------------------------------
# gainsweep_post.py   conversion gain of the gain-sweep records
# ----------------------------------------------------------------------------

import os
import re
import sys
from pathlib import Path

from benches.mixer_post import IF_FREQUENCY, IF_PERIODS, report
from benches.record import RecordError, read_record
from benches.spectrum import conversion_gain, decibels

DECK    = Path(__file__).resolve().parent / "tb_gainsweep.sp"
COLUMNS = ("time", "rfp", "rfn", "ifp", "ifn")
WINDOW  = IF_PERIODS / IF_FREQUENCY
SWEEP   = re.compile(r"^foreach\s+frequency\s+(.+)$")


def frequencies(deck=DECK):
    """RF frequencies in MHz, from the deck's sweep line."""
    lines = [SWEEP.match(line.strip()) for line in Path(deck).read_text().splitlines()]
    found = [match.group(1).split() for match in lines if match]
    if len(found) != 1:
        raise RecordError(f"{deck}: expected one 'foreach frequency' line, found {len(found)}")
    try:
        values = [int(text) for text in found[0]]
    except ValueError:
        raise RecordError(f"{deck}: sweep frequencies must be whole MHz") from None
    if not values or len(set(values)) != len(values):
        raise RecordError(f"{deck}: empty or repeated sweep frequencies")
    return values


def whole_periods(frequency):
    """Periods of a tone in the window; refused unless whole."""
    periods = frequency * WINDOW
    if abs(periods - round(periods)) > 1e-6:
        raise ValueError(f"{frequency / 1e6:g} MHz fits {periods:.3f} periods in the window")
    return round(periods)


def sweep_gain(path, rf_mhz):
    rf_frequency = rf_mhz * 1e6
    rf_periods = whole_periods(rf_frequency)
    whole_periods(rf_frequency - IF_FREQUENCY)
    record = read_record(path, COLUMNS)
    gain = conversion_gain(record, rf_frequency, rf_periods, IF_FREQUENCY, IF_PERIODS)
    return decibels(gain)


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("gainsweep_post: SIGNOFF_DIR is not set")

    try:
        figures = [(f"gain_{rf_mhz}_db", sweep_gain(Path(folder) / f"gainsweep_{rf_mhz}.txt", rf_mhz))
                   for rf_mhz in frequencies()]
    except (RecordError, ValueError) as error:
        sys.exit(f"gainsweep_post: {error}")
    report("gainsweep_post", figures)


if __name__ == "__main__":
    main()
