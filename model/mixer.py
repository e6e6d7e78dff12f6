# ----------------------------------------------------------------------------
# mixer.py   Gilbert-cell gain and noise figure
# ----------------------------------------------------------------------------
"""Conversion gain and SSB noise figure of the laimix Gilbert cell.

Equation numbers are those of "A Simplified Design Methodology for
MOSFET-Only Wideband Mixer" (Ortigueira, Bastos, Oliveira, Oliveira, Goes),
section II. Every quantity is in SI units; gains are voltage ratios.
"""

import math

import numpy as np

BOLTZMANN = 1.380649e-23


def decibels(ratio):
    return 20 * math.log10(abs(ratio))


def power_decibels(ratio):
    return 10 * math.log10(ratio)


# ----------------------------------------------------------------------------
# switching
# ----------------------------------------------------------------------------

def switching_excess(delta, f_lo):
    """sinc(pi Delta f_LO), the loss of a trapezoidal commutation (II.B, eq. 12)."""
    # np.sinc is normalised, sin(pi x)/(pi x), so it takes Delta f_LO
    return float(np.sinc(delta * f_lo))


def switching_factor(delta, f_lo):
    """(2/pi) sinc(pi Delta f_LO), IF current per RF current (II.B, eqs. 12 and 16)."""
    return 2 / math.pi * switching_excess(delta, f_lo)


def folded_noise_power(delta, f_lo):
    """Power of the commutating waveform p1(t), summed over every LO harmonic.

    A square wave of +-1 has unit power (II.D, eq. 24). Each of the two
    ramps of length Delta in a period holds a mean square of 1/3, so a
    trapezoid keeps 1 - (4/3) Delta f_LO of it. This is the share of white
    noise current at the switches' sources that reaches the IF."""
    return 1 - 4 / 3 * delta * f_lo


def average_switch_transconductance(i_ss, v_lo):
    """Mean transconductance of a pair over an LO period (II.D, eq. 21)."""
    return 4 / math.pi * i_ss / v_lo


def overlap_time(v_ov, v_lo, f_lo):
    """Delta from the LO amplitude, with V_x = sqrt(2) V_ov (II.B, eq. 13)."""
    ratio = math.sqrt(2) * v_ov / v_lo
    if not 0 < ratio < 1:
        raise ValueError(f"V_x / V_LO = {ratio:.3f}, the pair never switches fully")
    return math.asin(ratio) / (math.pi * f_lo)


# ----------------------------------------------------------------------------
# gain
# ----------------------------------------------------------------------------

def source_transconductance(gm, gmb, g_ds):
    """Drain current per source volt of a CG device with its drain held."""
    return gm + gmb + g_ds


def output_conductance(g_load, g_ds_common_gate, g_ds_switch, gm_switch):
    """g_ds,D: the load in parallel with the output conductance of the CG and switch stack.

    A conducting switch raises its source impedance with the load on its
    drain, (1 + g_ds,sw / g_load) / gm_sw, so the CG device's g_ds, working
    into that impedance, takes back g_ds,CG (g_load + g_ds,sw) / gm_sw of the
    signal. gm_switch is g_m + g_mb + g_ds of the switch."""
    return g_load + g_ds_common_gate * (g_load + g_ds_switch) / gm_switch


def gilbert_gain(gm_common_gate, g_ds_d):
    """(2/pi)(g_m + g_mb)/g_ds,D, the voltage conversion gain (II.C, eqs. 17 and 30)."""
    return 2 / math.pi * gm_common_gate / g_ds_d


def follower_gain(gm, gmb, gds, g_sink):
    """A_SF of a source follower into its sink."""
    return gm / (gm + gmb + gds + g_sink)


def input_rolloff(current_rf, current_reference):
    """CG drain current per pin volt at the RF over that at 20 MHz."""
    if current_reference == 0:
        raise ValueError("zero reference current")
    return abs(current_rf) / abs(current_reference)


def direct_gain(gm_common_gate, g_ds_d, a_sf, delta, f_lo, rolloff):
    """Gain from operating points: eq. 17 with the follower, the switching
    factor's excess over 2/pi and the input roll-off."""
    return (gilbert_gain(gm_common_gate, g_ds_d) * a_sf
            * switching_excess(delta, f_lo) * rolloff)


def predicted_gain(testmode_gain, delta, f_lo, rolloff):
    """Gain predicted from the static test-mode gain."""
    return abs(testmode_gain) * switching_factor(delta, f_lo) * rolloff


# ----------------------------------------------------------------------------
# noise
# ----------------------------------------------------------------------------

def switch_noise(temperature, gamma, i_ss, v_lo, transimpedance):
    """Output noise density of both pairs, in V^2/Hz (II.D, eq. 22).

    transimpedance is the differential IF voltage per unit current of one
    output, A_SF / g_ds,D; the Gilbert cell has two pairs."""
    g_bar = average_switch_transconductance(i_ss, v_lo)
    return 2 * 4 * BOLTZMANN * temperature * gamma * g_bar * transimpedance ** 2


def noise_figure_ssb(source, input_stage, switches, loads, if_stage, delta, f_lo, rolloff):
    """SSB noise figure, as a power ratio, from output densities (II.D, eqs. 27 and 28).

    source, input_stage, loads and if_stage are output noise densities from
    .noise with the quad static: source and input_stage (CG devices and
    sinks) at the IF for the source and scaled to the RF band by the input
    stage's own ratio, loads and if_stage at the IF. The static quad passes
    the whole noise current of the input stage, which the commutation
    folds from every LO harmonic with the power of p1(t). The reference is
    the source noise of the signal band alone, which the commutation
    converts with the square of the switching factor, so a noiseless
    commutating mixer reads pi^2/4 (3.9 dB)."""
    folded = (source + input_stage) * rolloff ** 2 * folded_noise_power(delta, f_lo)
    total = folded + switches + loads + if_stage
    reference = source * rolloff ** 2 * switching_factor(delta, f_lo) ** 2
    return total / reference


def noise_figure_closed_form(gm_common_gate, g_ds_d, i_ss, v_lo, gamma, r_source):
    """SSB noise figure of the Gilbert cell from operating points (II.D, eq. 31)."""
    degeneration = (1 + gm_common_gate * r_source) ** 2
    inner = ((gamma * 8 * i_ss / (math.pi * v_lo) + 2 * g_ds_d) * degeneration
             + gamma * gm_common_gate)
    return 1 + 2 / (r_source * gm_common_gate ** 2) * inner
