# ----------------------------------------------------------------------------
# test_switching.py   commutation and corner merging
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from benches.record import RecordError
from benches.switching import commutation, phase_difference_deg, worse_gain, worse_offset

LO_FREQUENCY = 1410e6
PERIOD = 1 / LO_FREQUENCY
CURRENT = 1e-3
PICOSECOND = 1e-12


def pair_currents(edge, gap, periods=20, seed=3):
    # Trapezoids with equal edges, switch b half a period behind switch a.
    # Each crossing idles for gap seconds, and a gap of minus one edge keeps
    # the pair current constant. The corners are kept as samples, so the
    # interpolant is exactly the trapezoid.
    rise = 0.1 * PERIOD
    fall = rise + PERIOD / 2 - gap - edge
    corners, values = [], []
    for index in range(-1, periods + 1):
        origin = index * PERIOD
        corners += [origin + rise, origin + rise + edge, origin + fall, origin + fall + edge]
        values += [0.0, CURRENT, CURRENT, 0.0]
    corners = np.array(corners)

    rng = np.random.default_rng(seed)
    stop = periods * PERIOD
    time = np.concatenate((rng.uniform(0, stop, 20 * periods), corners, corners + PERIOD / 2, [0, stop]))
    time = np.unique(time[(time >= 0) & (time <= stop)])
    return (time, np.interp(time, corners, values),
            np.interp(time, corners + PERIOD / 2, values), stop)


# ----------------------------------------------------------------------------
# commutation
# ----------------------------------------------------------------------------

def test_commutation_with_overlap():
    # The pair current stays at 1 mA and each crossing ramps over 50 ps.
    edge = 50 * PICOSECOND
    time, current_a, current_b, stop = pair_currents(edge, -edge)
    result = commutation(time, current_a, current_b, LO_FREQUENCY, stop - 10 * PERIOD, stop)
    assert result.pair_current == pytest.approx(CURRENT, rel=1e-9)
    assert result.delta == pytest.approx(0.8 * edge, abs=PICOSECOND)
    assert result.both_off == pytest.approx(0.0, abs=PICOSECOND)


def test_commutation_with_gap():
    edge = 60 * PICOSECOND
    gap = 20 * PICOSECOND
    time, current_a, current_b, stop = pair_currents(edge, gap)
    result = commutation(time, current_a, current_b, LO_FREQUENCY, stop - 10 * PERIOD, stop)

    # each half period idles for one gap and one edge
    pair = CURRENT * (1 - 2 * (edge + gap) / PERIOD)
    assert result.pair_current == pytest.approx(pair, rel=1e-9)
    assert result.delta == pytest.approx(2 * edge * 0.9 * pair / CURRENT + gap, abs=PICOSECOND)
    assert result.both_off == pytest.approx(2 * edge * 0.1 * pair / CURRENT + gap, abs=PICOSECOND)


def test_commutation_refuses_short_window():
    time, current_a, current_b, stop = pair_currents(50 * PICOSECOND, -50 * PICOSECOND)
    with pytest.raises(ValueError):
        commutation(time, current_a, current_b, LO_FREQUENCY, stop - 0.5 * PERIOD, stop)


def test_commutation_refuses_negative_current():
    time, current_a, current_b, stop = pair_currents(50 * PICOSECOND, -50 * PICOSECOND)
    with pytest.raises(RecordError):
        commutation(time, -current_a, -current_b, LO_FREQUENCY, stop - 4 * PERIOD, stop)


# ----------------------------------------------------------------------------
# merging
# ----------------------------------------------------------------------------

def test_worse_gain():
    assert worse_gain(21.5, 18.0) == 18.0
    assert worse_gain(18.0, 21.5) == 18.0


def test_worse_offset():
    assert worse_offset(3e-3, -7e-3) == -7e-3
    assert worse_offset(-7e-3, 3e-3) == -7e-3
    assert worse_offset(2e-3, 5e-3) == 5e-3
    assert worse_offset(5e-3, 2e-3) == 5e-3


@pytest.mark.parametrize("base", [0.0, 100.0, -150.0])
def test_phase_difference_near_half_turn(base):
    high = 3.0 * np.exp(1j * np.radians(base + 179.9))
    low = 0.5 * np.exp(1j * np.radians(base))
    assert phase_difference_deg(high, low) == pytest.approx(179.9, abs=1e-9)
    assert phase_difference_deg(low, high) == pytest.approx(180.1, abs=1e-9)


def test_phase_difference_of_sign_flip():
    gain = 4.0 * np.exp(1j * 0.7)
    assert phase_difference_deg(-gain, gain) == pytest.approx(180.0, abs=1e-9)
    assert phase_difference_deg(gain, -gain) == pytest.approx(180.0, abs=1e-9)
    assert 0.0 <= phase_difference_deg(gain, gain * np.exp(1e-17j)) < 360.0
