# ----------------------------------------------------------------------------
# spectrum.py   tone phasors, window means and conversion gain
# ----------------------------------------------------------------------------

import numpy as np

from benches.record import RecordError

# ----------------------------------------------------------------------------
# limits
# ----------------------------------------------------------------------------

IF_COMMON_DRIFT_LIMIT    = 5e-3     # V between half-window means
RF_COMMON_DRIFT_LIMIT    = 5e-3     # V between half-window means
IF_OFFSET_DRIFT_FRACTION = 0.10     # of the IF tone amplitude
RF_TONE_MIN_FRACTION     = 0.5      # of the AC amplitude of RFP - RFN
MAX_STEP_FRACTION        = 1 / 32   # of the tone period


class DriftError(RecordError):
    pass


# ----------------------------------------------------------------------------
# windows
# ----------------------------------------------------------------------------

def window_samples(time, value, start, stop):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if not stop > start:
        raise ValueError(f"empty window {start:.6g} s to {stop:.6g} s")

    slack = 1e-9 * (stop - start)
    if time[0] > start + slack or time[-1] < stop - slack:
        raise RecordError(
            f"record {time[0]:.6g} s to {time[-1]:.6g} s does not cover "
            f"window {start:.6g} s to {stop:.6g} s")

    inside = (time > start) & (time < stop)
    edges = np.interp([start, stop], time, value)
    return (np.concatenate(([start], time[inside], [stop])),
            np.concatenate((edges[:1], value[inside], edges[1:])))


def window_mean(time, value, start, stop):
    time, value = window_samples(time, value, start, stop)
    area = np.sum((value[1:] + value[:-1]) / 2 * np.diff(time))
    return area / (stop - start)


def ac_amplitude(time, value, start, stop):
    time, value = window_samples(time, value, start, stop)
    first, second = value[:-1], value[1:]
    square = np.sum((first**2 + first * second + second**2) / 3 * np.diff(time)) / (stop - start)
    mean = np.sum((first + second) / 2 * np.diff(time)) / (stop - start)
    return np.sqrt(2 * max(square - mean**2, 0.0))


# ----------------------------------------------------------------------------
# tone phasor
# ----------------------------------------------------------------------------

def tone(time, value, frequency, periods, stop):
    if periods < 1 or periods != int(periods):
        raise ValueError(f"tone needs a whole number of periods, got {periods}")
    start = stop - periods / frequency
    time, value = window_samples(time, value, start, stop)

    steps = np.diff(time)
    if steps.max() > MAX_STEP_FRACTION / frequency:
        raise RecordError(
            f"time step {steps.max():.3g} s is too coarse for a tone at {frequency:.6g} Hz")

    # The linear interpolant is integrated exactly, by parts. The change of the
    # phasor across a step is formed from the step angle, so femtosecond steps
    # near breakpoints do not cancel.
    omega = 2 * np.pi * frequency
    phasor = np.exp(-1j * omega * time)
    angle = omega * steps
    change = phasor[:-1] * (-2 * np.sin(angle / 2)**2 - 1j * np.sin(angle))
    slope = np.diff(value) / steps
    integral = (1j * (value[-1] * phasor[-1] - value[0] * phasor[0]) / omega
                + np.sum(slope * change) / omega**2)
    return 2 * integral / (stop - start)


def decibels(gain):
    return 20 * np.log10(abs(gain))


# ----------------------------------------------------------------------------
# conversion gain
# ----------------------------------------------------------------------------

def conversion_gain(record, rf_frequency, rf_periods, if_frequency, if_periods, stop=None):
    time = record["time"]
    stop = time[-1] if stop is None else stop
    rf_difference = record["rfp"] - record["rfn"]
    if_difference = record["ifp"] - record["ifn"]

    rf_tone = tone(time, rf_difference, rf_frequency, rf_periods, stop)
    if_tone = tone(time, if_difference, if_frequency, if_periods, stop)

    # A pin tone at the wrong frequency reads near zero and would give a huge
    # gain, so the RF tone must carry most of the pin difference.
    rf_start = stop - rf_periods / rf_frequency
    if abs(rf_tone) <= RF_TONE_MIN_FRACTION * ac_amplitude(time, rf_difference, rf_start, stop):
        raise RecordError(f"RFP - RFN holds no tone at {rf_frequency:.6g} Hz")

    check_drift(record, if_frequency, if_periods, stop, abs(if_tone))
    return if_tone / rf_tone


def check_drift(record, if_frequency, if_periods, stop, if_amplitude):
    half = if_periods // 2
    if half < 1:
        raise ValueError("drift check needs at least two IF periods")
    start = stop - if_periods / if_frequency
    early_stop = start + half / if_frequency
    late_start = stop - half / if_frequency
    time = record["time"]

    def shift(value):
        return (window_mean(time, value, late_start, stop)
                - window_mean(time, value, start, early_stop))

    if_common = shift((record["ifp"] + record["ifn"]) / 2)
    if abs(if_common) > IF_COMMON_DRIFT_LIMIT:
        raise DriftError(f"IF common mode moved {if_common * 1e3:.2f} mV across the window")

    rf_common = shift((record["rfp"] + record["rfn"]) / 2)
    if abs(rf_common) > RF_COMMON_DRIFT_LIMIT:
        raise DriftError(f"RF common mode moved {rf_common * 1e3:.2f} mV across the window")

    offset = shift(record["ifp"] - record["ifn"])
    if abs(offset) > IF_OFFSET_DRIFT_FRACTION * if_amplitude:
        raise DriftError(
            f"IF offset moved {offset * 1e3:.2f} mV across the window, "
            f"against a tone of {if_amplitude * 1e3:.2f} mV")
