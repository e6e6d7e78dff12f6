# ----------------------------------------------------------------------------
# test_spectrum.py   tone, gain and drift checks on synthetic records
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from benches.record import RecordError
from benches.spectrum import (DriftError, conversion_gain, decibels, tone,
                            window_mean)

RF_FREQUENCY = 1430e6
IMAGE_FREQUENCY = 1390e6
IF_FREQUENCY = 20e6
STOP = 110e-9
IF_START = STOP - 2 / IF_FREQUENCY


def grid(stop=STOP, shortest=1e-12, longest=8e-12, seed=1):
    # ngspice-like steps, uneven and drawn from a fixed seed
    rng = np.random.default_rng(seed)
    steps = rng.uniform(shortest, longest, int(stop / shortest) + 1)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time < stop]
    return np.append(time, stop)


def mixer_record(time, rf_amplitude=10e-3, gain=4.0, rf_frequency=RF_FREQUENCY,
                 rf_phase=0.3, if_phase=-1.1):
    rf = rf_amplitude * np.cos(2 * np.pi * rf_frequency * time + rf_phase)
    output = gain * rf_amplitude * np.cos(2 * np.pi * IF_FREQUENCY * time + if_phase)
    return {
        "time": time,
        "rfp":  0.45 + rf / 2,
        "rfn":  0.45 - rf / 2,
        "ifp":  1.10 + output / 2 + 2e-3,
        "ifn":  1.10 - output / 2,
    }


def gain_db(record):
    return decibels(conversion_gain(record, RF_FREQUENCY, 143, IF_FREQUENCY, 2, STOP))


# ----------------------------------------------------------------------------
# tone
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("frequency, periods", [(RF_FREQUENCY, 143), (611e6, 61), (IF_FREQUENCY, 2)])
def test_tone_on_uneven_grid(frequency, periods):
    time = grid()
    phase = np.radians(37.0)
    value = 0.9 + 7e-3 * np.cos(2 * np.pi * frequency * time + phase)
    value += 3e-3 * np.cos(2 * np.pi * 2 * frequency * time)
    result = tone(time, value, frequency, periods, STOP)
    assert abs(abs(result) / 7e-3 - 1) < 1e-3
    assert abs(np.degrees(np.angle(result)) - 37.0) < 0.1


def test_tone_at_image_reads_near_zero():
    time = grid()
    value = 10e-3 * np.cos(2 * np.pi * IMAGE_FREQUENCY * time)
    assert abs(tone(time, value, RF_FREQUENCY, 143, STOP)) < 1e-3 * 10e-3


def test_tone_refuses_short_record():
    time = grid(stop=60e-9)
    value = np.cos(2 * np.pi * IF_FREQUENCY * time)
    with pytest.raises(RecordError):
        tone(time, value, IF_FREQUENCY, 2, 60e-9)


def test_tone_refuses_coarse_grid():
    time = np.linspace(0, STOP, 3000)
    value = np.cos(2 * np.pi * RF_FREQUENCY * time)
    with pytest.raises(RecordError):
        tone(time, value, RF_FREQUENCY, 143, STOP)


def test_window_mean_of_ramp():
    time = grid()
    assert window_mean(time, 2 * time, 10e-9, 30e-9) == pytest.approx(40e-9, rel=1e-9)


# ----------------------------------------------------------------------------
# conversion gain
# ----------------------------------------------------------------------------

def test_gain_of_clean_record():
    assert gain_db(mixer_record(grid())) == pytest.approx(20 * np.log10(4.0), abs=0.01)


def test_gain_is_referred_to_pins():
    # The source sets 20 mV and a 2:1 divider leaves 10 mV across the pins.
    source_amplitude = 20e-3
    record = mixer_record(grid(), rf_amplitude=source_amplitude / 2, gain=4.0)
    output_amplitude = 4.0 * source_amplitude / 2
    source_referred = 20 * np.log10(output_amplitude / source_amplitude)
    assert gain_db(record) == pytest.approx(20 * np.log10(4.0), abs=0.01)
    assert gain_db(record) - source_referred == pytest.approx(6.02, abs=0.01)


def test_gain_refuses_tone_at_image():
    record = mixer_record(grid(), rf_frequency=IMAGE_FREQUENCY)
    with pytest.raises(RecordError):
        gain_db(record)


def test_gain_refuses_missing_rf_tone():
    record = mixer_record(grid(), rf_amplitude=10e-3)
    record["rfp"] = record["rfn"] = np.full_like(record["time"], 0.45)
    with pytest.raises(RecordError):
        gain_db(record)


def test_gain_refuses_short_record():
    time = grid()
    record = {name: value[time > 30e-9] for name, value in mixer_record(time).items()}
    with pytest.raises(RecordError):
        gain_db(record)


# ----------------------------------------------------------------------------
# drift
# ----------------------------------------------------------------------------

def ramp(time, total):
    return total * np.clip((time - IF_START) / (STOP - IF_START), 0, 1)


@pytest.mark.parametrize("nodes", [("ifp", "ifn"), ("rfp", "rfn")])
def test_common_mode_drift(nodes):
    # A ramp across the window moves the half-window means by half of it.
    time = grid()
    steady = mixer_record(time)
    for node in nodes:
        steady[node] = steady[node] + ramp(time, 8e-3)
    gain_db(steady)

    drifting = mixer_record(time)
    for node in nodes:
        drifting[node] = drifting[node] + ramp(time, 12e-3)
    with pytest.raises(DriftError, match="common mode"):
        gain_db(drifting)


def test_if_offset_drift():
    # 40 mV tone, so the half-window means may move 4 mV
    time = grid()
    steady = mixer_record(time)
    steady["ifp"] = steady["ifp"] + ramp(time, 7e-3)
    gain_db(steady)

    drifting = mixer_record(time)
    drifting["ifp"] = drifting["ifp"] + ramp(time, 9e-3)
    with pytest.raises(DriftError, match="offset"):
        gain_db(drifting)
