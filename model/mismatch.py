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
    count: int = 2  # matched copies, P side first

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
    g_ds_sink: float         # core sink
    g_cg_out: float          # g_ds of the CG device
    gm_switch: float         # conducting switch in test mode
    g_switch_source: float   # its g_m + g_mb + g_ds


# switch into OUTP and into OUTN in each LOPOL state, low first, with the
# tail side that feeds it (0 P, 1 N); switches 1 to 4 are the quad's XM1 to XM4
TEST_PATHS = (((0, 0), (3, 1)),
              ((2, 1), (1, 0)))


def tail_currents(draws, operating):
    """Change of the current that each side's tail draws from the core, for
    each side (sink and CG device) and each switch, in A.

    A sink's draw is taken as a gain in strength, as in the test-mode gain,
    and acts through its g_m. A higher CG threshold lowers the RF node and so
    the sink's V_ds. A switch threshold moves its source, the CG drain, which
    reaches the sink only through the cascode's g_ds."""
    op = operating
    rf_node = op.g_ds_sink + op.gm_common_gate
    side = (op.gm_sink * draws["sink"]
            - op.g_ds_sink * (op.gm_common_gate - op.g_cg_out) / rf_node * draws["common_gate"])
    drain_shift = -op.gm_switch / op.g_switch_source * draws["switch"]
    switch = op.g_ds_sink * op.g_cg_out / rf_node * drain_shift
    return side, switch


def offset_samples(draws, operating):
    """IF offset, IFP - IFN, of each sample in V, as (samples, 2) with LOPOL
    low first.

    draws maps sink, common_gate, load, follower and follower_sink to arrays
    of (samples, 2) threshold shifts, P side first, and switch to (samples, 4).
    In test mode each core node takes one side's tail current through one
    switch, and LOPOL swaps the sides, so the tail terms enter the two states
    with opposite signs."""
    op = operating
    side, switch = tail_currents(draws, op)

    # a higher PMOS threshold lowers the load current at a fixed drop
    load_current = -op.gm_load * draws["load"]

    # follower: its threshold and its sink current
    follower = -op.a_sf * draws["follower"] - op.gm_follower_sink * draws["follower_sink"] / op.g_follower

    states = []
    for paths in TEST_PATHS:
        core = np.stack([load_current[:, node] - side[:, tail] - switch[:, index]
                         for node, (index, tail) in enumerate(paths)], axis=1) / op.g_ds_d
        output = op.a_sf * core + follower
        states.append(output[:, 0] - output[:, 1])
    return np.stack(states, axis=1)


def worse_state(offsets):
    """Per sample, the LOPOL state's offset of the larger magnitude."""
    return np.where(np.abs(offsets[:, 0]) >= np.abs(offsets[:, 1]), offsets[:, 0], offsets[:, 1])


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
    return {name: generator.normal(0.0, device.sigma, size=(samples, device.count))
            for name, device in devices.items()}


def three_sigma_bounds(values):
    mean = float(np.mean(values))
    sigma = float(np.std(values, ddof=1))
    return mean - 3 * sigma, mean + 3 * sigma
