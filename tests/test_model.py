# ----------------------------------------------------------------------------
# test_model.py   gain, noise and mismatch model
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from model import mismatch, mixer

LO_FREQUENCY = 1410e6

# a mixer at hand-picked values
GM_CG   = 24e-3
G_LOAD  = 1.5e-3
A_SF    = 0.85
DELTA   = 80e-12
ROLLOFF = 0.98


# ----------------------------------------------------------------------------
# switching
# ----------------------------------------------------------------------------

def test_switching_factor_at_zero():
    assert mixer.switching_factor(0.0, LO_FREQUENCY) == pytest.approx(2 / math.pi, rel=1e-12)


def test_switching_factor_by_hand():
    # 100 ps at 1410 MHz: x = 0.442965 rad, sin(x)/x = 0.967616
    assert mixer.switching_factor(100e-12, LO_FREQUENCY) == pytest.approx(0.616004, rel=1e-5)


def test_switching_factor_at_quarter_period():
    # Delta f_LO = 1/4: sin(pi/4) / (pi/4) = 0.900316
    delta = 0.25 / LO_FREQUENCY
    assert mixer.switching_factor(delta, LO_FREQUENCY) == pytest.approx(2 / math.pi * 0.900316, rel=1e-6)


def test_folded_power_of_square_wave_and_trapezoid():
    assert mixer.folded_noise_power(0.0, LO_FREQUENCY) == 1.0
    # a triangle wave, Delta = T/2, has a mean square of 1/3
    assert mixer.folded_noise_power(0.5 / LO_FREQUENCY, LO_FREQUENCY) == pytest.approx(1 / 3)


def test_overlap_time_by_hand():
    # V_x / V_LO = 0.5: pi Delta f_LO = pi / 6
    v_ov = 0.5 / math.sqrt(2)
    delta = mixer.overlap_time(v_ov, 1.0, LO_FREQUENCY)
    assert delta * LO_FREQUENCY == pytest.approx(1 / 6, rel=1e-12)
    with pytest.raises(ValueError):
        mixer.overlap_time(1.0, 1.0, LO_FREQUENCY)


# ----------------------------------------------------------------------------
# gain
# ----------------------------------------------------------------------------

def test_gilbert_gain_by_hand():
    # (2/pi) 24 mS / 1.5 mS = 10.186
    assert mixer.gilbert_gain(GM_CG, G_LOAD) == pytest.approx(10.18592, rel=1e-5)


def test_output_conductance_of_stack():
    # schematic at ss_cold: load 0.661 mS, CG 1.346 mS, switch 1.154 mS and
    # 19.75 mS; the AC run read 36.04 with 28.33 mS of source transconductance
    g_ds_d = mixer.output_conductance(0.661e-3, 1.346e-3, 1.154e-3, 19.75e-3)
    assert g_ds_d == pytest.approx(0.7847e-3, rel=1e-3)
    assert 28.33e-3 / g_ds_d == pytest.approx(36.04, rel=0.01)
    # an ideal switch hides the CG device's g_ds
    assert mixer.output_conductance(G_LOAD, 1e-3, 0.0, 1e9) == pytest.approx(G_LOAD, rel=1e-9)


def test_follower_gain_carried_into_both_gains():
    static = GM_CG / G_LOAD * A_SF
    direct = mixer.direct_gain(GM_CG, G_LOAD, A_SF, DELTA, LO_FREQUENCY, ROLLOFF)
    predicted = mixer.predicted_gain(static, DELTA, LO_FREQUENCY, ROLLOFF)
    assert direct == pytest.approx(predicted, rel=1e-12)

    # a follower of 0.85 takes 1.41 dB from each
    plain = mixer.direct_gain(GM_CG, G_LOAD, 1.0, DELTA, LO_FREQUENCY, ROLLOFF)
    assert mixer.decibels(plain) - mixer.decibels(direct) == pytest.approx(1.4116, abs=1e-4)
    assert mixer.predicted_gain(static / A_SF, DELTA, LO_FREQUENCY, ROLLOFF) == pytest.approx(plain, rel=1e-12)


def test_follower_gain_by_hand():
    assert mixer.follower_gain(10e-3, 1e-3, 0.5e-3, 0.5e-3) == pytest.approx(10 / 12)


def test_rolloff_of_single_pole_node():
    pole = 3e9

    def current(frequency):
        return GM_CG / (1 + 1j * frequency / pole)

    expected = abs(1 + 1j * 20e6 / pole) / abs(1 + 1j * 1430e6 / pole)
    assert mixer.input_rolloff(current(1430e6), current(20e6)) == pytest.approx(expected, rel=1e-12)
    assert expected == pytest.approx(0.9027, abs=1e-4)
    with pytest.raises(ValueError):
        mixer.input_rolloff(1.0, 0.0)


# ----------------------------------------------------------------------------
# noise
# ----------------------------------------------------------------------------

def test_noiseless_mixer_reads_harmonic_folding():
    # only the source: pi^2/4 of ideal commutation, 3.92 dB
    ratio = mixer.noise_figure_ssb(1.0, 0.0, 0.0, 0.0, 0.0, 0.0, LO_FREQUENCY, 1.0)
    assert mixer.power_decibels(ratio) == pytest.approx(3.9224, abs=1e-4)


def test_noise_figure_adds_each_block():
    base = mixer.noise_figure_ssb(1.0, 0.0, 0.0, 0.0, 0.0, 0.0, LO_FREQUENCY, 1.0)
    loaded = mixer.noise_figure_ssb(1.0, 0.0, 0.0, 4 / math.pi ** 2, 0.0, 0.0, LO_FREQUENCY, 1.0)
    assert loaded - base == pytest.approx(1.0)
    doubled = mixer.noise_figure_ssb(1.0, 1.0, 0.0, 0.0, 0.0, 0.0, LO_FREQUENCY, 1.0)
    assert doubled == pytest.approx(2 * base)


def test_closed_form_noise_figure_by_hand():
    # eq. 31 at gm = 20 mS, R_S = 50 ohm, gamma = 1, I_SS = 1 mA, V_LO = 1 V,
    # g_ds,D = 1 mS: 1 + 2/(50 * 4e-4) * ((8e-3/pi + 2e-3) * 4 + 20e-3)
    expected = 1 + 100 * ((8e-3 / math.pi + 2e-3) * 4 + 20e-3)
    assert mixer.noise_figure_closed_form(20e-3, 1e-3, 1e-3, 1.0, 1.0, 50.0) == pytest.approx(expected)


def test_switch_noise_by_hand():
    # 2 pairs x 4kT x gamma x (4/pi)(I_SS/V_LO) x Z^2
    four_kt = 4 * mixer.BOLTZMANN * 300.0
    expected = 2 * four_kt * 1.5 * (4 / math.pi * 1e-3 / 2.0) * 500.0 ** 2
    assert mixer.switch_noise(300.0, 1.5, 1e-3, 2.0, 500.0) == pytest.approx(expected)


# ----------------------------------------------------------------------------
# mismatch
# ----------------------------------------------------------------------------

OPERATING = mismatch.Operating(
    gm_sink=10e-3, g_load=1.5e-3, gm_load=2e-3, drop_load=0.45, gm_common_gate=GM_CG, i_ss=1.2e-3,
    a_sf=1.0, g_follower=12e-3, gm_follower_sink=6e-3, g_ds_d=1.5e-3,
    g_ds_sink=0.1e-3, g_cg_out=1e-3, gm_switch=20e-3, g_switch_source=25e-3)


def zero_draws(samples=4):
    draws = {name: np.zeros((samples, 2))
             for name in ("sink", "common_gate", "load", "follower", "follower_sink")}
    draws["switch"] = np.zeros((samples, 4))
    return draws


def test_offset_of_one_follower_shift():
    draws = zero_draws()
    draws["follower"][:, 0] = 2e-3
    assert mismatch.offset_samples(draws, OPERATING) == pytest.approx(-2e-3)


def test_offset_of_sink_current_swaps_with_lopol():
    # 1 mV on the P sink: 10 uA into 1.5 mS. LOPOL low feeds OUTP from the
    # P side, so OUTP falls 6.67 mV; LOPOL high feeds OUTN from it.
    draws = zero_draws()
    draws["sink"][:, 0] = 1e-3
    states = mismatch.offset_samples(draws, OPERATING)
    assert states[:, 0] == pytest.approx(-6.667e-3, rel=1e-3)
    assert states[:, 1] == pytest.approx(6.667e-3, rel=1e-3)
    draws = zero_draws()
    draws["sink"][:, 1] = 1e-3
    assert mismatch.offset_samples(draws, OPERATING)[:, 0] == pytest.approx(6.667e-3, rel=1e-3)


def test_offset_of_common_gate_threshold():
    # 1 mV on the P CG device lowers the RF node by gm_c / (g_s + gm_c + g_cg)
    # of it, and the sink's g_ds turns that into current
    draws = zero_draws(1)
    draws["common_gate"][:, 0] = 1e-3
    gm_c = GM_CG - 1e-3
    current = -0.1e-3 * gm_c / (0.1e-3 + GM_CG) * 1e-3
    states = mismatch.offset_samples(draws, OPERATING)
    assert states[0, 0] == pytest.approx(-current / 1.5e-3)
    assert states[0, 1] == pytest.approx(current / 1.5e-3)


def test_offset_of_switch_threshold_follows_its_state():
    # switch 3 (XM3, OUTP from CSN) conducts only with LOPOL high
    draws = zero_draws(1)
    draws["switch"][:, 2] = 1e-3
    states = mismatch.offset_samples(draws, OPERATING)
    assert states[0, 0] == 0
    drain = -20e-3 / 25e-3 * 1e-3
    current = 0.1e-3 * 1e-3 / (0.1e-3 + GM_CG) * drain
    assert states[0, 1] == pytest.approx(-current / 1.5e-3)


def test_worse_state_keeps_sign():
    states = np.array([[1e-3, -3e-3], [2e-3, 1e-3]])
    assert list(mismatch.worse_state(states)) == [-3e-3, 2e-3]


def test_offset_sigma_of_followers_alone():
    devices = {"sink": mismatch.Device(0.0, 1.0, 1.0), "common_gate": mismatch.Device(0.0, 1.0, 1.0),
               "switch": mismatch.Device(0.0, 1.0, 1.0, 4), "load": mismatch.Device(0.0, 1.0, 1.0),
               "follower": mismatch.Device(5e-3, 25.0, 1.0), "follower_sink": mismatch.Device(0.0, 1.0, 1.0)}
    draws = mismatch.draw(devices, 20000, seed=7)
    assert draws["switch"].shape == (20000, 4)
    offsets = mismatch.offset_samples(draws, OPERATING)[:, 0]
    # 5 mV um over 5 um: 1 mV a device, sqrt(2) mV for the pair
    assert np.std(offsets) == pytest.approx(math.sqrt(2) * 1e-3, rel=0.03)
    low, high = mismatch.three_sigma_bounds(offsets)
    assert high - low == pytest.approx(6 * np.std(offsets, ddof=1), rel=1e-9)


def test_testmode_gain_takes_worse_state():
    # P sink 1 mV strong, P load 20 mV less overdrive: LOPOL low pairs them
    draws = zero_draws(1)
    draws["sink"][:, 0] = 1e-3
    draws["load"][:, 0] = -0.02
    current = math.sqrt(1 + 10e-3 * 1e-3 / 1.2e-3)
    conductance = 1 + 2e-3 / 0.45 * 0.02 / 1.5e-3
    low = (current / conductance + 1) / 2
    high = (current + 1 / conductance) / 2
    assert low < high
    assert mismatch.testmode_gain_samples(draws, OPERATING, 10.0) == pytest.approx(10 * low, rel=1e-12)

    # the same draws on the N side give the same worse state
    swapped = {name: value[:, ::-1].copy() for name, value in draws.items()}
    assert mismatch.testmode_gain_samples(swapped, OPERATING, 10.0) == pytest.approx(10 * low, rel=1e-12)
    assert mismatch.testmode_gain_samples(zero_draws(), OPERATING, 10.0) == pytest.approx(10.0)
