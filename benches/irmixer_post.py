# ----------------------------------------------------------------------------
# irmixer_post.py   image-reject mixer gain, LO range and settling
# ----------------------------------------------------------------------------

import math
import os
import sys
from pathlib import Path

from benches.image import drifting_tone, mixing_products
from benches.mixer_post import report
from benches.record import RecordError, read_record
from benches.spectrum import decibels, tone, window_mean

COLUMNS = ("time", "rfp", "rfn", "ifp", "ifn")

IF_FREQUENCY = 20e6
IF_PERIOD    = 1 / IF_FREQUENCY

# The gain is read over the last IF period of the run, and again over the
# period that ends half of it earlier, the IF tone fitted with the decaying
# offset of the AC-coupled output and with the mixer's sum tones. A run
# whose two readings differ by more than this, or whose IF common mode or
# offset moved by more than the drift limits, is still settling and is
# refused. The limit is a sixtieth of the flatness row's span, and leaves
# room for the 0.05 dB that the gain still creeps at ss_cold over 25 ns
# while the LO path's couplers settle.
EARLIER           = 25e-9
SETTLING_LIMIT    = 0.1     # dB
COMMON_LIMIT      = 5e-3    # V
OFFSET_FRACTION   = 0.10    # of the IF tone amplitude

RUNS = {
    "1430_300": 1430e6,
    "611_300":  611e6,
    "1430_150": 1430e6,
    "1430_600": 1430e6,
}


def window_gain(record, rf_frequency, stop):
    """Conversion gain over one IF period ending at stop, the RF tone read
    over its whole periods inside the same span."""
    time = record["time"]
    rf_periods = math.floor(IF_PERIOD * rf_frequency + 1e-6)
    rf_tone = tone(time, record["rfp"] - record["rfn"], rf_frequency, rf_periods, stop)
    products = mixing_products(rf_frequency - IF_FREQUENCY, (IF_FREQUENCY,))
    if_tone = drifting_tone(time, record["ifp"] - record["ifn"], IF_FREQUENCY, stop, IF_PERIOD,
                            products=products)
    if abs(rf_tone) == 0:
        raise RecordError(f"no RF tone at {rf_frequency:.6g} Hz")
    return if_tone / rf_tone, abs(if_tone)


def measure(path, rf_frequency):
    record = read_record(path, COLUMNS)
    time = record["time"]
    stop = time[-1]
    gain, amplitude = window_gain(record, rf_frequency, stop)
    earlier, _ = window_gain(record, rf_frequency, stop - EARLIER)

    def moved(value):
        late = window_mean(time, value, stop - IF_PERIOD, stop)
        early = window_mean(time, value, stop - EARLIER - IF_PERIOD, stop - EARLIER)
        return late - early

    common = moved((record["ifp"] + record["ifn"]) / 2)
    offset = moved(record["ifp"] - record["ifn"])
    if abs(common) > COMMON_LIMIT:
        raise RecordError(f"{path.name}: IF common mode moved {common * 1e3:.2f} mV")
    if abs(offset) > OFFSET_FRACTION * amplitude:
        raise RecordError(f"{path.name}: IF offset moved {offset * 1e3:.2f} mV "
                          f"against a tone of {amplitude * 1e3:.2f} mV")

    settling = decibels(gain) - decibels(earlier)
    if not abs(settling) < SETTLING_LIMIT:
        raise RecordError(f"{path.name}: gain moved {settling:.4f} dB between its windows")
    return decibels(gain), settling


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("irmixer_post: SIGNOFF_DIR is not set")

    try:
        results = {run: measure(Path(folder) / f"irmixer_{run}.txt", frequency)
                   for run, frequency in RUNS.items()}
    except (RecordError, ValueError) as error:
        sys.exit(f"irmixer_post: {error}")

    gain = {run: value[0] for run, value in results.items()}
    figures = {
        "gain_1430_db":           gain["1430_300"],
        "gain_611_db":            gain["611_300"],
        "gain_611_minus_1430_db": gain["611_300"] - gain["1430_300"],
        "gain_lo150_db":          gain["1430_150"],
        "gain_lo600_db":          gain["1430_600"],
        "gain_lorange_db":        min(gain["1430_150"], gain["1430_600"]),
        "settling_worst_db":      max((value[1] for value in results.values()), key=abs),
    }
    report("irmixer_post", figures.items())


if __name__ == "__main__":
    main()
