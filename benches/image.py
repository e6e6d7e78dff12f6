# ----------------------------------------------------------------------------
# image.py   tone gain and image rejection of the IR records
# ----------------------------------------------------------------------------

import numpy as np

from benches.record import RecordError
from benches.spectrum import MAX_STEP_FRACTION, ac_amplitude, decibels, tone, window_samples

COLUMNS = "time rfp rfn ifp ifn".split()

# The bench can hold the RF tones of several IFs in one run, so each tone
# need only carry this share of the AC amplitude of RFP - RFN.
RF_TONE_MIN_FRACTION = 0.2
PERIOD_SLACK         = 1e-6     # of a period


def whole_periods(frequency, window):
    periods = frequency * window
    count = round(periods)
    if count < 1 or abs(periods - count) > PERIOD_SLACK:
        raise RecordError(
            f"window of {window:.6g} s holds {periods:.6f} periods of {frequency:.6g} Hz")
    return count


# ----------------------------------------------------------------------------
# tone gain
# ----------------------------------------------------------------------------

def drifting_tone(time, value, frequency, stop, window, companions=(), products=()):
    """Phasor of one tone over a window, fitted together with an offset, a
    cubic drift and the companion tones of the same record.

    The IF outputs of laimix_ir are AC-coupled, and their offset still
    decays while the gain has settled. Over whole periods a ramp is not
    orthogonal to a sine, nor a bend to a cosine, so a plain transform reads
    the drift as part of the tone, and an image reading 40 dB down moves by
    decibels. With a quadratic drift alone, the 20 MHz image still moved by
    0.5 dB over 25 ns. Each sample is weighted by its share of the window
    (trapezoidal).

    The products are the mixer's own tones far above the IF (sums of the LO
    harmonics and the IFs). They are fitted and dropped. Left out, a sum
    tone of a millivolt on a step of 20 ps leaks through the trapezoidal
    weights by a few percent of itself, which is a decibel on an image 35 dB
    down."""
    whole_periods(frequency, window)
    start = stop - window
    time, value = window_samples(time, value, start, stop)
    if np.diff(time).max() > MAX_STEP_FRACTION / max((frequency, *companions)):
        raise RecordError(f"time step {np.diff(time).max():.3g} s is too coarse for a tone at "
                          f"{max((frequency, *companions)):.6g} Hz")

    weights = np.zeros_like(time)
    weights[:-1] += np.diff(time) / 2
    weights[1:] += np.diff(time) / 2
    middle = (start + stop) / 2
    drift = (time - middle) / window
    columns = [np.ones_like(time), drift, drift**2, drift**3]
    for each in (frequency, *companions, *products):
        angle = 2 * np.pi * each * time
        columns += [np.cos(angle), np.sin(angle)]
    basis = np.column_stack(columns)
    root = np.sqrt(weights)
    fitted, *_ = np.linalg.lstsq(basis * root[:, None], value * root, rcond=None)
    return complex(fitted[4], -fitted[5])


def tone_gain(record, rf_frequency, if_frequency, stop, window, companions=(), products=()):
    rf_periods = whole_periods(rf_frequency, window)
    time = record["time"]
    rf_difference = record["rfp"] - record["rfn"]
    if_difference = record["ifp"] - record["ifn"]

    rf_tone = tone(time, rf_difference, rf_frequency, rf_periods, stop)
    if_tone = drifting_tone(time, if_difference, if_frequency, stop, window, companions, products)

    if abs(rf_tone) < RF_TONE_MIN_FRACTION * ac_amplitude(time, rf_difference, stop - window, stop):
        raise RecordError(f"RFP - RFN holds no tone at {rf_frequency:.6g} Hz")
    return if_tone / rf_tone


# ----------------------------------------------------------------------------
# image rejection
# ----------------------------------------------------------------------------

def image_rejection_db(wanted_gain, image_gain):
    return decibels(wanted_gain) - decibels(image_gain)


def mixing_products(lo_frequency, if_frequencies, harmonics=5):
    """The LO harmonics and their sums with and differences from the IFs,
    up to the given harmonic."""
    tones = {harmonic * lo_frequency + sign * each
             for harmonic in range(1, harmonics + 1)
             for sign in (-1, 0, 1)
             for each in if_frequencies}
    return tuple(sorted(tones - set(if_frequencies)))


def rf_frequencies(lo_frequency, if_frequency, sideband):
    if sideband not in (0, 1):
        raise ValueError(f"sideband must be 0 or 1, got {sideband}")
    above, below = lo_frequency + if_frequency, lo_frequency - if_frequency
    return (above, below) if sideband == 0 else (below, above)
