# ----------------------------------------------------------------------------
# test_image.py   image rejection read from an ideal receiver
# ----------------------------------------------------------------------------

import math
import pathlib
import re
import shutil
import subprocess

import numpy as np
import pytest

from benches.image import drifting_tone, image_rejection_db, mixing_products, rf_frequencies, tone_gain
from benches.record import RecordError, read_record
from benches.spectrum import decibels, tone

DECK = pathlib.Path(__file__).parent / "decks" / "ideal_image_reject.sp"
COLUMNS = "time rfp rfn ifp ifn".split()

LO_FREQUENCY = 1400e6
IF_FREQUENCY = 20e6
MISREAD_IF   = 25e6
STOP         = 200e-9
WINDOW       = 50e-9
MISREAD_WINDOW = 40e-9


@pytest.fixture(scope="module")
def records(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ideal_image_reject")
    shutil.copy(DECK, folder)
    result = subprocess.run(["ngspice", "-b", DECK.name], cwd=folder,
                            capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    match = re.search(r"filter_rc\s*=\s*([-+0-9.eE]+)", result.stdout)
    assert match, "deck printed no filter_rc"
    runs = {run: read_record(folder / f"image_{run}.txt", COLUMNS)
            for run in ("wanted", "image", "misread", "three")}
    return float(match.group(1)), runs


def filter_x(filter_rc, frequency):
    return 2 * math.pi * frequency * filter_rc


# I low-pass and Q high-pass of the same RC give the wanted sideband
# (1 + x) / (1 + jx) and the image (1 - x) / (1 + jx), each halved by the
# multiplier
def expected_gains(filter_rc, frequency):
    x = filter_x(filter_rc, frequency)
    return 0.5 * (1 + x) / math.hypot(1, x), 0.5 * abs(1 - x) / math.hypot(1, x)


# ----------------------------------------------------------------------------
# known answer
# ----------------------------------------------------------------------------

def test_sidebands_of_the_lo():
    assert rf_frequencies(LO_FREQUENCY, IF_FREQUENCY, 0) == (1420e6, 1380e6)
    assert rf_frequencies(LO_FREQUENCY, IF_FREQUENCY, 1) == (1380e6, 1420e6)
    with pytest.raises(ValueError):
        rf_frequencies(LO_FREQUENCY, IF_FREQUENCY, 2)


def test_rejection_matches_filter_formula(records):
    filter_rc, runs = records
    wanted_rf, image_rf = rf_frequencies(LO_FREQUENCY, IF_FREQUENCY, 0)
    wanted = tone_gain(runs["wanted"], wanted_rf, IF_FREQUENCY, STOP, WINDOW)
    image = tone_gain(runs["image"], image_rf, IF_FREQUENCY, STOP, WINDOW)

    expected_wanted, expected_image = expected_gains(filter_rc, IF_FREQUENCY)
    assert abs(decibels(wanted) - decibels(expected_wanted)) < 0.2
    assert abs(decibels(image) - decibels(expected_image)) < 0.2

    expected = decibels(expected_wanted) - decibels(expected_image)
    assert expected > 25
    assert abs(image_rejection_db(wanted, image) - expected) < 0.2


def test_misread_image_differs(records):
    filter_rc, runs = records
    wanted_rf, image_rf = rf_frequencies(LO_FREQUENCY, IF_FREQUENCY, 0)
    wanted = tone_gain(runs["wanted"], wanted_rf, IF_FREQUENCY, STOP, WINDOW)
    exact = image_rejection_db(wanted, tone_gain(runs["image"], image_rf, IF_FREQUENCY, STOP, WINDOW))

    misread_rf = LO_FREQUENCY - MISREAD_IF
    misread_image = tone_gain(runs["misread"], misread_rf, MISREAD_IF, STOP, MISREAD_WINDOW)
    misread = image_rejection_db(wanted, misread_image)
    assert abs(misread - exact) > 1

    # the misread figure is the formula's at the wrong IF, not noise
    _, expected_image = expected_gains(filter_rc, MISREAD_IF)
    assert abs(decibels(misread_image) - decibels(expected_image)) < 0.2


def test_tones_sharing_a_run(records):
    filter_rc, runs = records
    alone = tone_gain(runs["wanted"], 1420e6, IF_FREQUENCY, STOP, WINDOW)
    shared = tone_gain(runs["three"], 1420e6, IF_FREQUENCY, STOP, WINDOW, companions=(60e6, 100e6))
    assert abs(decibels(shared) - decibels(alone)) < 0.05

    for rf_frequency in (1460e6, 1500e6):
        if_frequency = rf_frequency - LO_FREQUENCY
        companions = [each for each in (20e6, 60e6, 100e6) if each != if_frequency]
        gain = tone_gain(runs["three"], rf_frequency, if_frequency, STOP, WINDOW, companions)
        expected, _ = expected_gains(filter_rc, if_frequency)
        assert abs(decibels(gain) - decibels(expected)) < 0.2


def test_decaying_offset_is_not_read_as_tone():
    # a small tone on an offset that decays through the window, as at the
    # AC-coupled IF outputs while the image is read
    time = np.linspace(0, STOP, 200001)
    amplitude = 0.5e-3
    value = amplitude * np.cos(2 * np.pi * IF_FREQUENCY * time + 0.4) + 5e-3 * np.exp(-time / 90e-9)
    plain = tone(time, value, IF_FREQUENCY, 1, STOP)
    fitted = drifting_tone(time, value, IF_FREQUENCY, STOP, WINDOW)
    assert abs(decibels(plain) - decibels(amplitude)) > 0.3
    assert abs(decibels(fitted) - decibels(amplitude)) < 0.05
    assert abs(np.angle(fitted) - 0.4) < 0.01


# Listed miss, kept as first written: the case expected one sum tone to move
# the plain fit by more than 0.3 dB, and it moved it by 0.13 dB. The test
# below, with the three sum tones of the 611 MHz band, replaced it.
@pytest.mark.xfail(strict=True, reason="one sum tone 12 dB above the tone moves the plain fit by 0.13 dB, "
                                       "under the 0.3 dB that the case expected")
def test_sum_tone_on_uneven_steps_is_fitted_out():
    lo_frequency = 600e6
    sum_frequency = lo_frequency + 500e6
    phase = np.linspace(0, 2 * np.pi * sum_frequency * STOP, 12001)
    phase += 0.35 * np.sin(2 * phase)
    time = phase / (2 * np.pi * sum_frequency)
    amplitude = 0.3e-3
    value = (amplitude * np.cos(2 * np.pi * IF_FREQUENCY * time + 0.4)
             + 1.2e-3 * np.cos(2 * np.pi * sum_frequency * time))
    plain = drifting_tone(time, value, IF_FREQUENCY, STOP, WINDOW)
    products = mixing_products(lo_frequency, (IF_FREQUENCY, 60e6, 100e6))
    assert sum_frequency in products
    fitted = drifting_tone(time, value, IF_FREQUENCY, STOP, WINDOW, products=products)
    assert abs(decibels(plain) - decibels(amplitude)) > 0.3
    assert abs(decibels(fitted) - decibels(amplitude)) < 0.05


def test_sum_tones_on_uneven_steps_are_fitted_out():
    # a small IF tone under three sum tones, each 13 dB above it as at the IF
    # pins in the 611 MHz band, sampled on steps that shrink where the
    # first sum tone bends, as the simulator's step control does
    lo_frequency = 600e6
    sums = (1100e6, 1140e6, 1180e6)
    phase = np.linspace(0, 2 * np.pi * sums[0] * STOP, 12001)
    phase += 0.35 * np.sin(2 * phase)
    time = phase / (2 * np.pi * sums[0])
    amplitude = 0.3e-3
    value = amplitude * np.cos(2 * np.pi * IF_FREQUENCY * time + 0.4)
    for number, each in enumerate(sums):
        value += 1.3e-3 * np.cos(2 * np.pi * each * time + number)
    products = mixing_products(lo_frequency, (IF_FREQUENCY, 60e6, 100e6))
    assert set(sums) <= set(products)
    plain = drifting_tone(time, value, IF_FREQUENCY, STOP, WINDOW)
    fitted = drifting_tone(time, value, IF_FREQUENCY, STOP, WINDOW, products=products)
    assert abs(decibels(plain) - decibels(amplitude)) > 0.3
    assert abs(decibels(fitted) - decibels(amplitude)) < 0.05


# ----------------------------------------------------------------------------
# refusals
# ----------------------------------------------------------------------------

def test_window_of_partial_periods_refused(records):
    _, runs = records
    with pytest.raises(RecordError, match="periods"):
        tone_gain(runs["wanted"], 1420e6, IF_FREQUENCY, STOP, 45e-9)


def test_absent_tone_refused(records):
    _, runs = records
    with pytest.raises(RecordError, match="no tone"):
        tone_gain(runs["wanted"], 1460e6, 60e6, STOP, WINDOW)


def test_phase_of_a_gain_is_kept(records):
    filter_rc, runs = records
    gain = tone_gain(runs["wanted"], 1420e6, IF_FREQUENCY, STOP, WINDOW)
    x = filter_x(filter_rc, IF_FREQUENCY)
    assert abs(np.degrees(np.angle(gain)) - np.degrees(-math.atan(x))) < 1
