# ----------------------------------------------------------------------------
# iroppoint.py   laimix_ir bias headroom by replay, every static state
# ----------------------------------------------------------------------------

from benches import spice

# (TEST, SB, LOPOL): the four test-mode states, and mixing mode with no LO,
# where every quad gate rests high
STATES = [(1, 0, 0), (1, 0, 1), (1, 1, 0), (1, 1, 1), (0, 0, 0)]

# mixer nets read in each state, by replay name
NETS = {
    "rfp":  "rfp",
    "rfn":  "rfn",
    "vdd":  "vdd",
    "vbn":  "xdut.vbn",
    "vbcg": "xdut.vbcg",
    "vbl":  "xdut.vbl",
    "cspi": "xdut.xcore.cspi",
    "cspq": "xdut.xcore.cspq",
    "csni": "xdut.xcore.csni",
    "csnq": "xdut.xcore.csnq",
    "gip":  "xdut.gip",
    "gin":  "xdut.gin",
    "gqp":  "xdut.gqp",
    "gqn":  "xdut.gqn",
    "outip": "xdut.outip",
    "outin": "xdut.outin",
    "outqp": "xdut.outqp",
    "outqn": "xdut.outqn",
}

# replay instance: group, drain, gate, source, replay subcircuit
DEVICES = {
    "xrsp":  ("sink",        "rfp",   "vbn",  None,   "replay_sink"),
    "xrsn":  ("sink",        "rfn",   "vbn",  None,   "replay_sink"),
    "xrcpi": ("common_gate", "cspi",  "vbcg", "rfp",  "replay_common_gate_iq"),
    "xrcpq": ("common_gate", "cspq",  "vbcg", "rfp",  "replay_common_gate_iq"),
    "xrcni": ("common_gate", "csni",  "vbcg", "rfn",  "replay_common_gate_iq"),
    "xrcnq": ("common_gate", "csnq",  "vbcg", "rfn",  "replay_common_gate_iq"),
    "xri1":  ("switch",      "outip", "gip",  "cspi", "replay_switch_iq"),
    "xri2":  ("switch",      "outin", "gin",  "cspi", "replay_switch_iq"),
    "xri3":  ("switch",      "outip", "gin",  "csni", "replay_switch_iq"),
    "xri4":  ("switch",      "outin", "gip",  "csni", "replay_switch_iq"),
    "xrq1":  ("switch",      "outqp", "gqp",  "cspq", "replay_switch_iq"),
    "xrq2":  ("switch",      "outqn", "gqn",  "cspq", "replay_switch_iq"),
    "xrq3":  ("switch",      "outqp", "gqn",  "csnq", "replay_switch_iq"),
    "xrq4":  ("switch",      "outqn", "gqp",  "csnq", "replay_switch_iq"),
}

# mixer deck: no replay devices, so its mismatch draws are its own
DECK = """
.param test=1 sideband=0 polarity=0

* static states, RF and LO sources at 0 V
VTEST test  0 {{test*vdd}}
VSB   sb    0 {{sideband*vdd}}
VPOL  lopol 0 {{polarity*vdd}}
VRFP  rfsp  0 0
VRFN  rfsn  0 0
VLOP  losp  0 0
VLON  losn  0 0

XDUT vdd 0 rfp rfn lop lon ifp ifn atp atn iref test lopol sb laimix_ir

.control
set num_threads=1
option numdgt=8
{runs}
.endc
.end
"""

# replay deck: bare devices on one state's recorded nets
REPLAY = """
{sources}

{devices}

.control
set num_threads=1
option numdgt=8
op
{quantities}
.endc
.end
"""


def state_name(state):
    return "t{}s{}p{}".format(*state)


def echo(name, expression):
    return f"let value = {expression}\necho \"{name} = $&value\""


# Each state's voltages are kept in variables and echoed after the last
# operating point, so that no note of a later one lands inside a value line.
def circuit_runs():
    runs, echoes = [], []
    for state in STATES:
        test, sideband, polarity = state
        runs.append(f"alterparam test={test}\nalterparam sideband={sideband}\n"
                    f"alterparam polarity={polarity}\nreset\nop")
        for net, node in NETS.items():
            name = f"v_{net}_{state_name(state)}"
            runs.append(f"let value = v({node})\nset {name} = \"$&value\"")
            echoes.append(f"echo \"{name} = ${name}\"")
    return "\n".join(runs + echoes)


def replay_deck(state, voltages):
    sources = "\n".join(f"VR_{net} c_{net} 0 {value:.9g}" for net, value in voltages.items())
    devices = []
    for device, (_, drain, gate, source, subckt) in DEVICES.items():
        devices.append(f"{device.upper()} c_{drain} c_{gate} {'c_' + source if source else '0'} 0 {subckt}")
    quantities = [echo(f"vdsat_{device}_{state_name(state)}",
                       spice.replay_quantity(device, "vdsat", subckt))
                  for device, (*_, subckt) in DEVICES.items()]
    header, _, _ = spice.environment()
    head = spice.deck_head(f"* laimix_ir operating point: replay, {state_name(state)}",
                           [header, spice.ROOT / "benches" / "replay.sp"])
    return head + REPLAY.format(sources=sources, devices="\n".join(devices),
                                quantities="\n".join(quantities))


def main():
    deck = spice.preamble("* laimix_ir operating point: every static state", "laimix_ir")
    values = spice.run("iroppoint", deck + DECK.format(runs=circuit_runs()))

    margins = {}
    for state in STATES:
        name = state_name(state)
        voltages = dict(zip(NETS, spice.require(values, [f"v_{net}_{name}" for net in NETS], "iroppoint")))
        replayed = spice.run(f"iroppoint_replay_{name}", replay_deck(state, voltages))
        for device, (group, drain, gate, source, _) in DEVICES.items():
            # a switch counts where it conducts, its gate above mid-supply
            if group == "switch" and voltages[gate] < voltages["vdd"] / 2:
                continue
            saturation = spice.require(replayed, [f"vdsat_{device}_{name}"], "iroppoint")[0]
            source_voltage = voltages[source] if source else 0.0
            margins[group, device, name] = voltages[drain] - source_voltage - saturation

        for net in ("rfp", "cspi", "cspq", "outip", "outqp", "vbcg", "vbl"):
            values[f"{net}_{name}"] = voltages[net]

    figures = {"headroom_mv": min(margins.values()) * 1e3}
    for group in ("sink", "common_gate", "switch"):
        figures[f"headroom_{group}_mv"] = min(value for key, value in margins.items() if key[0] == group) * 1e3
    worst = min(margins, key=margins.get)
    print(f"iroppoint: least headroom in {worst[1]}, state {worst[2]}")
    for state in STATES:
        name = state_name(state)
        for net in ("rfp", "cspi", "cspq", "outip", "outqp", "vbcg", "vbl"):
            figures[f"{net}_{name}_mv"] = values[f"{net}_{name}"] * 1e3
    spice.report(figures)


if __name__ == "__main__":
    spice.entry("iroppoint", main)
