# ----------------------------------------------------------------------------
# irr_post.py   image rejection from the wanted and image runs
# ----------------------------------------------------------------------------

import math
import os
import sys
from pathlib import Path

from benches.image import image_rejection_db, mixing_products, rf_frequencies, tone_gain
from benches.mixer_post import report
from benches.record import RecordError, read_record
from benches.spectrum import decibels

COLUMNS = ("time", "rfp", "rfn", "ifp", "ifn")

WINDOW  = 50e-9     # one period of the lowest IF, whole periods of every tone
EARLIER = 25e-9     # the settling reading ends this much before the run

# Each reading is the mean phasor of three windows 5 ns apart. A single
# one-period window of the 20 MHz tone at ss_cold scattered by up to
# 0.14 dB from its neighbours with no trend.
OFFSETS = (0.0, 5e-9, 10e-9)

# A reading that moves by more than this between the last windows and
# those ending 25 ns earlier is still settling, and the run is refused. The
# wanted gain of a mismatch sample at ss_cold still creeps by up to 0.09 dB
# there while the LO path's couplers settle, as in irmixer_post. The image
# is held to the move that would shift a reading at the row's limit by
# 0.5 dB: an image 45 dB down may move by 3 dB and still be judged as surely
# as one at the limit.
GAIN_SETTLING_LIMIT      = 0.1    # dB, wanted gain
REJECTION_SETTLING_LIMIT = 0.5    # dB, image rejection at the limit

IRR_MIN       = 30.0    # dB, ir_irr and ir_irr_sb
IRR_YIELD_MIN = 25.0    # dB, a good sample of the yield row

# LO of each band and sideband, in tb_irr.sp
BANDS = {
    ("1430", 0): 1400e6,
    ("611", 0):  600e6,
    ("1430", 1): 1440e6,
    ("611", 1):  620e6,
}
IF_FREQUENCIES = (20e6, 60e6, 100e6)


def rejection(wanted, image, lo_frequency, if_frequency, sideband, limit_db, companions=()):
    """Wanted gain and image rejection over the last windows, and their
    change from the windows ending EARLIER before them."""
    wanted_rf, image_rf = rf_frequencies(lo_frequency, if_frequency, sideband)
    products = mixing_products(lo_frequency, (if_frequency, *companions))
    if abs(image["time"][-1] - wanted["time"][-1]) > 1e-12:
        raise RecordError("the wanted and image runs end at different times")
    readings = []
    for end in (wanted["time"][-1], wanted["time"][-1] - EARLIER):
        stops = [end - offset for offset in OFFSETS]
        wanted_gain = sum(tone_gain(wanted, wanted_rf, if_frequency, stop, WINDOW, companions, products)
                          for stop in stops) / len(stops)
        image_gain = sum(tone_gain(image, image_rf, if_frequency, stop, WINDOW, companions, products)
                         for stop in stops) / len(stops)
        readings.append((decibels(wanted_gain), image_rejection_db(wanted_gain, image_gain),
                         abs(image_gain / wanted_gain)))
    (gain, irr, ratio), (gain_before, irr_before, ratio_before) = readings
    ratio_limit = 10 ** (-limit_db / 20) * (10 ** (REJECTION_SETTLING_LIMIT / 20) - 1)

    label = f"LO {lo_frequency / 1e6:g} MHz, IF {if_frequency / 1e6:g} MHz, SB {sideband}"
    if not abs(gain - gain_before) < GAIN_SETTLING_LIMIT:
        raise RecordError(f"{label}: wanted gain moved {gain - gain_before:.4f} dB between windows")
    if not abs(ratio - ratio_before) < ratio_limit:
        raise RecordError(f"{label}: rejection moved {irr - irr_before:.3f} dB between windows")
    return gain, irr, irr - irr_before


def sweep(folder):
    figures, settling = {}, []
    worst = {0: math.inf, 1: math.inf}
    for (band, sideband), lo_frequency in BANDS.items():
        wanted = read_record(folder / f"irr_{band}_sb{sideband}_wanted.txt", COLUMNS)
        image = read_record(folder / f"irr_{band}_sb{sideband}_image.txt", COLUMNS)
        for if_frequency in IF_FREQUENCIES:
            companions = tuple(each for each in IF_FREQUENCIES if each != if_frequency)
            gain, irr, moved = rejection(wanted, image, lo_frequency, if_frequency, sideband,
                                         IRR_MIN, companions)
            name = f"{band}_if{if_frequency / 1e6:.0f}_sb{sideband}"
            figures[f"gain_{name}_db"] = gain
            figures[f"irr_{name}_db"] = irr
            worst[sideband] = min(worst[sideband], irr)
            settling.append(moved)
    figures["irr_sb0_db"] = worst[0]
    figures["irr_sb1_db"] = worst[1]
    figures["irr_settling_worst_db"] = max(settling, key=abs)
    return figures


def sample(folder):
    wanted = read_record(folder / "yield_wanted.txt", COLUMNS)
    image = read_record(folder / "yield_image.txt", COLUMNS)
    gain, irr, moved = rejection(wanted, image, 1400e6, 20e6, 0, IRR_YIELD_MIN)
    return {
        "gain_db":         gain,
        "irr_db":          irr,
        "irr_settling_db": moved,
        "irr_ok":          1 if irr >= IRR_YIELD_MIN else 0,
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("irr_post: SIGNOFF_DIR is not set")

    try:
        figures = sample(Path(folder)) if "--yield" in sys.argv else sweep(Path(folder))
    except (RecordError, ValueError) as error:
        sys.exit(f"irr_post: {error}")
    report("irr_post", figures.items())


if __name__ == "__main__":
    main()
