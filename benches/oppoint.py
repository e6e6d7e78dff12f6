# ----------------------------------------------------------------------------
# oppoint.py   bias headroom by replay, both LOPOL states
# ----------------------------------------------------------------------------

from benches import spice

# replay device, drain net, source net, and the LOPOL states it conducts in
DEVICES = [
    ("xrsp", "c_rfp", None,    (0, 1)),
    ("xrsn", "c_rfn", None,    (0, 1)),
    ("xrcp", "c_csp", "c_rfp", (0, 1)),
    ("xrcn", "c_csn", "c_rfn", (0, 1)),
    ("xra1", "c_outp", "c_csp", (0,)),
    ("xrb2", "c_outn", "c_csn", (0,)),
    ("xra2", "c_outn", "c_csp", (1,)),
    ("xrb1", "c_outp", "c_csn", (1,)),
]

# mixer deck: no replay devices, so its mismatch draws are its own
DECK = """
.param polarity=0

* test mode, LO source at 0 V
VTEST test  0 {{vdd}}
VPOL  lopol 0 {{polarity*vdd}}
VRFP  rfsp  0 0
VRFN  rfsn  0 0
VLOP  losp  0 0
VLON  losn  0 0

XDUT vdd 0 rfp rfn lop lon ifp ifn atp atn iref test lopol laimix

.control
set num_threads=1
option numdgt=8
foreach polarity 0 1
  alterparam polarity=$polarity
  reset
  op
{nets}
end
.endc
.end
"""

# replay deck: bare devices on one state's recorded nets
REPLAY = """
{sources}

.control
set num_threads=1
option numdgt=8
op
{quantities}
.endc
.end
"""


def echo(name, expression):
    return f"  let value = {expression}\n  echo \"{name} = $&value\""


def circuit_nets(nets):
    lines = [echo(f"v_{net}_$polarity", f"v({node})") for net, node in nets.items()]
    lines.append(echo("v_ifp_$polarity", "v(ifp)"))
    return "\n".join(lines)


def replay_quantities(state):
    lines = [echo(f"vdsat_{device}_{state}", spice.replay_quantity(device, "vdsat"))
             for device in [row[0] for row in DEVICES] + ["xrota"]]
    lines += [echo(f"vth_{device}_{state}", f"abs({spice.replay_quantity(device, 'vth')})")
              for device in ("xrlp", "xrln")]
    return "\n".join(lines)


def main():
    nets = spice.replay_nets()
    deck = spice.preamble("* laimix operating point: both LOPOL states")
    values = spice.run("oppoint", deck + DECK.format(nets=circuit_nets(nets)))

    # replay devices carry their own mismatch draws
    for state in (0, 1):
        voltages = dict(zip(nets, spice.require(values, [f"v_{net}_{state}" for net in nets], "oppoint")))
        deck = spice.replay_preamble(f"* laimix operating point: replay, LOPOL {state}")
        deck += REPLAY.format(sources=spice.dc_sources(voltages), quantities=replay_quantities(state))
        values.update(spice.run(f"oppoint_replay_{state}", deck))

    def voltage(net, state):
        if net is None:
            return 0.0
        return spice.require(values, [f"v_{net}_{state}"], "oppoint")[0]

    margins = {}
    for device, drain, source, states in DEVICES:
        for state in states:
            saturation = spice.require(values, [f"vdsat_{device}_{state}"], "oppoint")[0]
            margins[f"{device}_{state}"] = voltage(drain, state) - voltage(source, state) - saturation

    figures = {"headroom_mv": min(margins.values()) * 1e3}
    for group, prefix in (("sink", "xrs"), ("common_gate", "xrc"), ("switch", "xr")):
        picked = [value for name, value in margins.items()
                  if name.startswith(prefix) and (group != "switch" or name[2] in "ab")]
        figures[f"headroom_{group}_mv"] = min(picked) * 1e3
    for state in (0, 1):
        vbl = voltage("c_vbl", state)
        floor = spice.require(values, [f"vdsat_xrota_{state}"], "oppoint")[0]
        figures[f"vbl_lopol{state}_mv"] = vbl * 1e3
        figures[f"vbl_margin_lopol{state}_mv"] = (vbl - floor) * 1e3

        # load position, x = V_ov / V_ds of the triode loads (x > 1 in triode)
        supply = voltage("c_vdd", state)
        positions = []
        for device, drain in (("xrlp", "c_outp"), ("xrln", "c_outn")):
            threshold = spice.require(values, [f"vth_{device}_{state}"], "oppoint")[0]
            positions.append((supply - vbl - threshold) / (supply - voltage(drain, state)))
        figures[f"load_x_lopol{state}"] = min(positions)
        figures[f"load_drop_lopol{state}_mv"] = (supply - voltage("c_outp", state)) * 1e3

        for net in ("c_rfp", "c_csp", "c_outp", "ifp", "c_vbcg"):
            figures[f"{net.removeprefix('c_')}_lopol{state}_mv"] = voltage(net, state) * 1e3
    spice.report(figures)


if __name__ == "__main__":
    spice.entry("oppoint", main)
