# ----------------------------------------------------------------------------
# test_twotone.py   IM3 and IIP3 on synthetic two-tone records
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from benches import twotone
from benches.record import RecordError

STOP      = 125e-9
STEP      = 5e-12
GAIN      = 7.0        # IF volts per RF pin volt
IIP3_DBM  = -13.0
# y = x + CUBIC x^3 at the IF, so the IM3 meets the fundamental at IIP3_DBM
CUBIC     = -4 / (3 * GAIN**2 * 2 * twotone.INPUT_RESISTANCE * 1e-3 * 10**(IIP3_DBM / 10))


def pin_amplitude(level_dbm):
    return math.sqrt(2 * twotone.INPUT_RESISTANCE * 1e-3 * 10**(level_dbm / 10))


def write_record(path, level_dbm, second=1.0, extra=None):
    """Two tones at the RF pins, their cubic IF image at the IF pins."""
    time = np.arange(0, STOP + STEP / 2, STEP)
    amplitude = pin_amplitude(level_dbm)
    first_if, second_if = twotone.if_frequencies()
    first_rf, second_rf = twotone.RF_FREQUENCIES

    rf = amplitude * (np.cos(2 * np.pi * first_rf * time + 0.4)
                      + second * np.cos(2 * np.pi * second_rf * time - 1.3))
    linear = GAIN * amplitude * (np.cos(2 * np.pi * first_if * time + 0.9)
                                 + second * np.cos(2 * np.pi * second_if * time + 2.2))
    output = linear + CUBIC * linear**3
    for frequency, value in (extra or {}).items():
        output += value * np.cos(2 * np.pi * frequency * time)

    columns = [time, 0.44 + rf / 2, 0.44 - rf / 2, 0.61 + output / 2 + 1e-4, 0.61 - output / 2]
    np.savetxt(path, np.column_stack(columns), fmt="%.10e", header="time rfp rfn ifp ifn",
               comments="")


def expected(level_dbm):
    # fundamental and IM3 of x + c x^3 for two equal tones of amplitude a, in dBV
    a = GAIN * pin_amplitude(level_dbm)
    fundamental = 20 * math.log10(abs(a + 9 / 4 * CUBIC * a**3))
    im3 = 20 * math.log10(3 / 4 * abs(CUBIC) * a**3)
    return fundamental, im3


def expected_iip3(level_dbm):
    fundamental, im3 = expected(level_dbm)
    return level_dbm + (fundamental - im3) / 2


def expected_slopes():
    levels = np.array(twotone.LEVELS, dtype=float)
    fundamental, im3 = np.array([expected(level) for level in levels]).T
    return np.polyfit(levels, im3, 1)[0], np.polyfit(levels, fundamental, 1)[0]


@pytest.fixture
def folder(tmp_path):
    for level in twotone.LEVELS:
        write_record(tmp_path / twotone.level_file(level), level)
    write_record(tmp_path / twotone.FLOOR_FILE, twotone.LEVELS[-1], second=0.0)
    return tmp_path


# ----------------------------------------------------------------------------
# known answers
# ----------------------------------------------------------------------------

def test_frequency_plan():
    assert twotone.if_frequencies() == pytest.approx((30e6, 50e6))
    assert twotone.im3_frequencies() == pytest.approx((10e6, 70e6))


def test_cubic_iip3(folder):
    result = twotone.analyse(folder)
    for nominal, level in zip(twotone.LEVELS, result.levels):
        assert level.input_dbm == pytest.approx(nominal, abs=0.01)
        assert level.iip3_dbm == pytest.approx(expected_iip3(nominal), abs=0.01)
        assert level.im3_lower_dbv == pytest.approx(level.im3_upper_dbv, abs=0.01)

    # compression is under 0.02 dB at the lowest level
    assert result.levels[0].iip3_dbm == pytest.approx(IIP3_DBM, abs=0.03)
    assert result.iip3_dbm == pytest.approx(expected_iip3(twotone.LEVELS[-1]), abs=0.01)
    im3_slope, fundamental_slope = expected_slopes()
    assert result.im3_slope == pytest.approx(im3_slope, abs=0.005)
    assert result.fundamental_slope == pytest.approx(fundamental_slope, abs=0.005)


def test_input_power_of_pin_tone():
    # 0.1 V peak across 100 ohm is 50 uW
    assert twotone.dbm(0.1) == pytest.approx(10 * math.log10(50e-3), abs=1e-9)


@pytest.mark.parametrize("product", [0, 1])
def test_worse_product_in_either_order(folder, product):
    level = twotone.LEVELS[0]
    frequency = twotone.im3_frequencies()[product]
    im3 = 3 / 4 * abs(CUBIC) * (GAIN * pin_amplitude(level))**3

    # the added tone is in phase with neither product, so it only raises one bin
    write_record(folder / twotone.level_file(level), level, extra={frequency: 3 * im3})
    result = twotone.measure(folder / twotone.level_file(level))
    raised, plain = ((result.im3_lower_dbv, result.im3_upper_dbv) if product == 0
                     else (result.im3_upper_dbv, result.im3_lower_dbv))
    assert raised > plain + 6
    assert result.im3_dbv == raised
    assert result.iip3_dbm < expected_iip3(level) - 2


def test_worst_level_is_reported(folder):
    result = twotone.analyse(folder)
    worst = min(level.iip3_dbm for level in result.levels)
    assert result.iip3_dbm == worst
    assert max(level.iip3_dbm for level in result.levels) > worst


# ----------------------------------------------------------------------------
# refusals
# ----------------------------------------------------------------------------

def test_second_order_growth_fails_slope(folder):
    # products that grow 2 dB/dB in place of the cubic's 3
    for level in twotone.LEVELS:
        a = GAIN * pin_amplitude(level)
        extra = {frequency: 0.5 * a**2 for frequency in twotone.im3_frequencies()}
        write_record(folder / twotone.level_file(level), level, extra=extra)
    with pytest.raises(twotone.TwoToneError, match="IM3 slope"):
        twotone.analyse(folder)


def test_floor_near_im3_fails(folder):
    extra = {frequency: 1e-4 for frequency in twotone.im3_frequencies()}
    write_record(folder / twotone.FLOOR_FILE, twotone.LEVELS[-1], second=0.0, extra=extra)
    with pytest.raises(twotone.TwoToneError, match="floor"):
        twotone.analyse(folder)


def test_floor_run_with_two_tones_fails(folder):
    write_record(folder / twotone.FLOOR_FILE, twotone.LEVELS[-1])
    with pytest.raises(twotone.TwoToneError, match="one-tone"):
        twotone.analyse(folder)


def test_missing_record_fails(folder):
    (folder / twotone.level_file(twotone.LEVELS[1])).unlink()
    with pytest.raises(RecordError):
        twotone.analyse(folder)


def test_garbled_record_fails(folder):
    path = folder / twotone.level_file(twotone.LEVELS[0])
    lines = path.read_text().splitlines()
    lines[5000] = lines[5000].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(RecordError):
        twotone.analyse(folder)


def test_short_record_fails(folder):
    path = folder / twotone.level_file(twotone.LEVELS[0])
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:len(lines) // 2]) + "\n")
    with pytest.raises(RecordError):
        twotone.analyse(folder)
