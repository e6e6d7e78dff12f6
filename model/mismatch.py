# ----------------------------------------------------------------------------
# mismatch.py   IF offset and test-mode gain under mismatch
# ----------------------------------------------------------------------------
"""Monte Carlo estimate of the two mismatch rows from threshold mismatch.

Each device's threshold moves by a normal draw of sigma A_VT / sqrt(W L),
with A_VT the kit's matching constant for its model. The offset and gain
follow from first-order sensitivities at the nominal operating point."""

import math
from typing import NamedTuple

import numpy as np


class Device(NamedTuple):
    a_vt: float     # V um
    width: float    # um, every finger
    length: float   # um

    @property
    def sigma(self):
        return self.a_vt / math.sqrt(self.width * self.length)


class Operating(NamedTuple):
    gm_sink: float           # core sink
    g_load: float            # load g_ds
    gm_load: float           # load g_m, triode
    drop_load: float         # V across the load
    gm_common_gate: float    # g_m + g_mb + g_ds of the CG device
    i_ss: float
    a_sf: float
    g_follower: float        # g_m + g_mb + g_ds of the follower and its sink's g_ds
    gm_follower_sink: float
    g_ds_d: float            # output conductance, load included


def offset_samples(draws, operating):
    """IF offset, IFP - IFN, of each sample, in V.

    draws maps sink, load, follower and follower_sink to arrays of
    (samples, 2) threshold shifts, P side first."""
    op = operating

    # core node: sink current and load current at a fixed drop
    sink_current = op.gm_sink * draws["sink"]
    load_current = op.gm_load * draws["load"]
    core = (load_current - sink_current) / op.g_ds_d

    # follower: its threshold and its sink current
    follower = -op.a_sf * draws["follower"] - op.gm_follower_sink * draws["follower_sink"] / op.g_follower
    side = op.a_sf * core + follower
    return side[:, 0] - side[:, 1]


def testmode_gain_samples(draws, operating, nominal_gain):
    """Worse-state test-mode gain of each sample, as a voltage ratio.

    Each path's gain scales with its CG transconductance, which follows the
    square root of its sink's current, over its load's conductance, which
    follows the load's overdrive. LOPOL low takes CSP to OUTP, high to OUTN."""
    op = operating
    current = 1 + op.gm_sink * draws["sink"] / op.i_ss
    transconductance = np.sqrt(current)
    # a higher PMOS threshold lowers the overdrive, g_ds = beta (V_ov - V_ds)
    load = 1 - op.gm_load / op.drop_load * draws["load"] / op.g_load
    load_share = op.g_load / op.g_ds_d
    conductance = 1 - load_share + load_share * load
    low = (transconductance[:, 0] / conductance[:, 0] + transconductance[:, 1] / conductance[:, 1]) / 2
    high = (transconductance[:, 0] / conductance[:, 1] + transconductance[:, 1] / conductance[:, 0]) / 2
    return nominal_gain * np.minimum(low, high)


def draw(devices, samples, seed):
    generator = np.random.default_rng(seed)
    return {name: generator.normal(0.0, device.sigma, size=(samples, 2))
            for name, device in devices.items()}


def three_sigma_bounds(values):
    mean = float(np.mean(values))
    sigma = float(np.std(values, ddof=1))
    return mean - 3 * sigma, mean + 3 * sigma
