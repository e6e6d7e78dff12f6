# ----------------------------------------------------------------------------
# switching.py   commutation timing and corner merging
# ----------------------------------------------------------------------------

from typing import NamedTuple

import numpy as np

from benches.record import RecordError
from benches.spectrum import window_mean, window_samples

OVERLAP_LEVEL = 0.9   # of the pair current
OFF_LEVEL     = 0.1   # of the pair current


class Commutation(NamedTuple):
    delta: float
    both_off: float
    pair_current: float


# ----------------------------------------------------------------------------
# commutation
# ----------------------------------------------------------------------------

def commutation(time, i_a, i_b, f_lo, start, stop):
    periods = (stop - start) * f_lo
    whole = round(periods)
    if whole < 1 or abs(periods - whole) > 1e-6:
        raise ValueError(f"window holds {periods:.4f} LO periods, needs a whole number of one or more")

    time_window, current_a = window_samples(time, i_a, start, stop)
    _, current_b = window_samples(time, i_b, start, stop)
    pair_current = window_mean(time_window, current_a + current_b, start, stop)
    if not pair_current > 0:
        raise RecordError(f"pair current {pair_current:.4g} A is not positive")

    crossings = 2 * whole
    delta = _time_both_below(time_window, current_a, current_b, OVERLAP_LEVEL * pair_current)
    both_off = _time_both_below(time_window, current_a, current_b, OFF_LEVEL * pair_current)
    return Commutation(delta / crossings, both_off / crossings, pair_current)


def _time_both_below(time, current_a, current_b, level):
    lower_a, upper_a = _fraction_below(current_a, level)
    lower_b, upper_b = _fraction_below(current_b, level)
    overlap = np.minimum(upper_a, upper_b) - np.maximum(lower_a, lower_b)
    return np.sum(np.clip(overlap, 0, None) * np.diff(time))


def _fraction_below(value, level):
    # part of each linear segment at or below level, as [lower, upper] in 0..1
    first = value[:-1] - level
    second = value[1:] - level
    with np.errstate(divide="ignore", invalid="ignore"):
        crossing = first / (first - second)
    lower = np.where(first <= 0, 0.0, np.where(second <= 0, crossing, 1.0))
    upper = np.where(second <= 0, 1.0, np.where(first <= 0, crossing, 0.0))
    return lower, upper


# ----------------------------------------------------------------------------
# merging
# ----------------------------------------------------------------------------

def worse_gain(a, b):
    return min(a, b)


def worse_offset(a, b):
    return a if abs(a) >= abs(b) else b


def phase_difference_deg(g_high, g_low):
    if g_high == 0 or g_low == 0:
        raise ValueError("phase of a zero gain")
    degrees = float(np.degrees(np.angle(g_high * np.conj(g_low)))) % 360.0
    # a difference just below zero rounds up to 360.0 under the modulo
    return 0.0 if degrees >= 360.0 else degrees
