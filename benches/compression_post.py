# ----------------------------------------------------------------------------
# compression_post.py   gain of one compression run, at the level the deck set
# ----------------------------------------------------------------------------
"""Reads compression.txt, which benches/tb_compression.sp writes, and prints
the IF tone over the source tone and over the pin tone, each over the last
100 ns and the 100 ns before. The run is refused when the two windows differ
by more than the mixer bench's settling limit."""

import os
import sys
from pathlib import Path

from benches.mixer_post import SETTLING_LIMIT, report
from benches.record import RecordError, read_record
from benches.spectrum import decibels, tone

COLUMNS = ("time", "rfp", "rfn", "ifp", "ifn", "rfsp", "rfsn")

RF_FREQUENCY = 1430e6
IF_FREQUENCY = 20e6
WINDOW       = 100e-9   # s: 143 RF periods and 2 IF periods
RF_PERIODS   = 143
IF_PERIODS   = 2


def gains(record, stop):
    time = record["time"]
    source = tone(time, record["rfsp"] - record["rfsn"], RF_FREQUENCY, RF_PERIODS, stop)
    pins = tone(time, record["rfp"] - record["rfn"], RF_FREQUENCY, RF_PERIODS, stop)
    output = tone(time, record["ifp"] - record["ifn"], IF_FREQUENCY, IF_PERIODS, stop)
    return abs(output / source), abs(output / pins), abs(pins / source)


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("compression_post: SIGNOFF_DIR is not set")
    try:
        record = read_record(Path(folder) / "compression.txt", COLUMNS)
        stop = record["time"][-1]
        source_gain, pin_gain, divider = gains(record, stop)
        earlier, _, _ = gains(record, stop - WINDOW)
    except (RecordError, ValueError) as error:
        sys.exit(f"compression_post: {error}")

    settling = decibels(source_gain) - decibels(earlier)
    if not abs(settling) < SETTLING_LIMIT:
        sys.exit(f"compression_post: gain moved {settling:.4f} dB between its last two windows")

    # the source gain is the pin gain times the divider (pins over source),
    # which is -6 dB for a matched input
    report("compression_post", [
        ("gain_source_db",   decibels(source_gain)),
        ("gain_pin_db",      decibels(pin_gain)),
        ("divider_db",       decibels(divider)),
        ("settling_db",      settling),
        ("stop_ns",          stop * 1e9),
    ])


if __name__ == "__main__":
    main()
