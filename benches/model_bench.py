# ----------------------------------------------------------------------------
# model_bench.py   model inputs, model gains and their errors
# ----------------------------------------------------------------------------

import math
import os
import re

import numpy as np

from benches import spice
from benches.make_replay import device_line
from benches.mixer_post import SETTLING_LIMIT, measure
from benches.record import read_record
from benches.spectrum import window_samples
from model import mismatch, mixer

RF_FREQUENCY  = 1430e6
RF_PERIODS    = 143
IF_FREQUENCY  = 20e6
LO_FREQUENCY  = RF_FREQUENCY - IF_FREQUENCY
IF_SWEEP      = (20e6, 40e6, 60e6, 80e6, 100e6)
R_SOURCE      = 50.0
YIELD_SAMPLES = 1000
YIELD_SEED    = 1
PREDICTED_MIN = 9.0       # dB
OFFSET_LIMIT  = 25e-3     # V

# the 30 transistor samples at ss_cold, written by make datasheet_records
SAMPLES_RECORD = spice.ROOT / "runs" / "datasheet" / "offset_ss_cold.csv"

# mismatch draws: device name, cell file, instance and matched copies
MATCHED = {
    "sink":          ("cells/laimix_input.sp", "XSKP", 2),
    "common_gate":   ("cells/laimix_input.sp", "XCGP", 2),
    "switch":        ("cells/laimix_quad.sp",  "XM1",  4),
    "load":          ("cells/laimix_load.sp",  "XLP",  2),
    "follower":      ("cells/laimix_ifbuf.sp", "XFP",  2),
    "follower_sink": ("cells/laimix_ifbuf.sp", "XSFP", 2),
}

# ----------------------------------------------------------------------------
# decks
# ----------------------------------------------------------------------------

# test mode, LOPOL low: operating point, AC runs and noise
STATIC = """
.param rshort=1e12

VTEST test  0 {{vdd}}
VPOL  lopol 0 0
VRFP  rfsp  0 dc 0 ac 0.5
VRFN  rfsn  0 dc 0 ac 0.5 180
VLOP  losp  0 0
VLON  losn  0 0

XDUT vdd 0 rfp rfn lop lon ifp ifn atp atn iref test lopol laimix

* AC shorts on the IF nodes for the input roll-off; open at DC and in
* every other run, so the IF current of the quad is read as a current
RSHP xdut.outp shp {{rshort}}
RSHN xdut.outn shn {{rshort}}
VSHP shp       shq 0
VSHN shn       shr 0
CSHP shq       0   1
CSHN shr       0   1

.control
set num_threads=1
option numdgt=8
op
{nets}

* test-mode gain at the tester pins, IF path shape at the IF pins
{sweep}

* noise with the quad static, at the IF and in the RF band
noise v(ifp,ifn) vrfp lin 1 {f_if} {f_if} 1
print all
noise v(ifp,ifn) vrfp lin 1 {f_rf} {f_rf} 1
print all

* input roll-off
alterparam rshort=1m
reset
{rolloff}
.endc
.end
"""

# mixing at 1.43 GHz, with the replay devices beside the mixer
MIXING = """
.param alo=0.3

VTEST test  0 pwl(0 {{vdd}} 1n {{vdd}} 1.1n 0)
VPOL  lopol 0 0
VRFP  rfsp  0 sin(0 2m  {f_rf})
VRFN  rfsn  0 sin(0 -2m {f_rf})
VLOP  losp  0 sin(0 {{alo}}  {f_lo})
VLON  losn  0 sin(0 {{-alo}} {f_lo})

XDUT vdd 0 rfp rfn lop lon ifp ifn atp atn iref test lopol laimix

.control
{recording}
save v(rfp) v(rfn) v(ifp) v(ifn) v(c_outp) v(c_outn) v(c_csp) v(c_csn) v(c_gp) v(c_gn)
+ {saves}
tran 5p 225n 0 10p
let rfp = v(rfp)
let rfn = v(rfn)
let ifp = v(ifp)
let ifn = v(ifn)
let lo = v(c_gp) - v(c_gn)
{currents}
{headrooms}
wrdata model_mixing.txt {columns}
.endc
.end
"""

# replay devices on the operating point, and the drain noise of a switch
# and a CG device into 1 ohm each for their gamma
REPLAY = """
{sources}

XGSW  dsw c_gp   c_csp 0 replay_switch
RGSW  dsw c_outp 1
XGCG  dcg c_vbcg c_rfp 0 replay_common_gate
RGCG  dcg c_csp  1
VNIN  nin 0      dc 0 ac 1
RNIN  nin 0      1k

* a poly resistor of the bias, alone, for its thermal noise
XPOLY npo 0      0 sky130_fd_pr__res_high_po_0p35 l=10
IPOLY 0   npo    dc 10u

.control
set num_threads=1
option numdgt=8
op
{quantities}
let value = v(npo) / 10u
echo "poly_ohm = $&value"
noise v(dsw,dcg) vnin lin 1 {f_rf} {f_rf} 1
print all
noise v(npo) vnin lin 1 {f_if} {f_if} 1
print all
.endc
.end
"""

NOISE_LINE = re.compile(r"^(onoise\S*)\s*=\s*([-+0-9.eE]+)\s*$")


def echo(name, expression):
    return f"let value = {expression}\necho \"{name} = $&value\""


def differential_gain(name, numerator, denominator):
    return "\n".join([f"let gain = ({numerator}) / ({denominator})",
                      f"let {name}_re = real(gain)",
                      f"let {name}_im = imag(gain)",
                      f'echo "{name}_re = $&{name}_re"',
                      f'echo "{name}_im = $&{name}_im"'])


def static_deck(nets):
    lines_nets = "\n".join(echo(f"v_{net}", f"v({node})") for net, node in nets.items())
    sweep = []
    for frequency in IF_SWEEP:
        tag = f"{frequency / 1e6:.0f}"
        sweep += [f"ac lin 1 {frequency:g} {frequency:g}",
                  differential_gain(f"path_{tag}", "v(ifp) - v(ifn)", "v(rfp) - v(rfn)")]
        if frequency == IF_FREQUENCY:
            sweep.append(differential_gain("tester", "v(atp) - v(atn)", "v(rfp) - v(rfn)"))
    rolloff = []
    for tag, frequency in (("if", IF_FREQUENCY), ("rf", RF_FREQUENCY)):
        rolloff += [f"ac lin 1 {frequency:g} {frequency:g}",
                    differential_gain(f"drain_{tag}", "i(vshp) - i(vshn)", "v(rfp) - v(rfn)")]
    deck = spice.preamble("* laimix model: test mode operating point, AC and noise")
    return deck + STATIC.format(nets=lines_nets, sweep="\n".join(sweep), rolloff="\n".join(rolloff),
                                f_if=IF_FREQUENCY, f_rf=RF_FREQUENCY)


def mixing_deck():
    root = spice.ROOT
    deck = spice.deck_head("* laimix model: mixing at 1.43 GHz with replay devices",
                           [*spice.mixer_files(), root / "benches" / "fixture.sp",
                            root / "benches" / "replay.sp", root / "benches" / "copies.sp",
                            root / "benches" / "probes.sp"])
    switches = ("xra1", "xra2", "xrb1", "xrb2")
    saves = [spice.replay_quantity(device, name) for device in switches for name in ("id", "vdsat")]
    saves += [spice.replay_quantity(device, "vdsat") for device in ("xrcp", "xrcn")]
    currents = "\n".join(f"let i{device[2:]} = {spice.replay_quantity(device, 'id')}" for device in switches)
    headrooms = [f"let hcgp = v(c_csp) - v(rfp) - {spice.replay_quantity('xrcp', 'vdsat')}",
                 f"let hcgn = v(c_csn) - v(rfn) - {spice.replay_quantity('xrcn', 'vdsat')}"]
    for device, drain, source in (("xra1", "c_outp", "c_csp"), ("xra2", "c_outn", "c_csp"),
                                  ("xrb1", "c_outp", "c_csn"), ("xrb2", "c_outn", "c_csn")):
        headrooms.append(f"let h{device[2:]} = v({drain}) - v({source}) - "
                         f"{spice.replay_quantity(device, 'vdsat')}")
    columns = "rfp rfn ifp ifn ia1 ia2 ib1 ib2 hcgp hcgn ha1 ha2 hb1 hb2 lo"
    return deck + MIXING.format(recording=spice.RECORDING, f_rf=RF_FREQUENCY, f_lo=LO_FREQUENCY, saves="\n+ ".join(saves),
                                currents=currents, headrooms="\n".join(headrooms), columns=columns)


REPLAYED = {
    "xrcp":  ("gm", "gmbs", "gds", "id", "vth"),
    "xrsp":  ("gm", "gds"),
    "xra1":  ("gm", "gmbs", "gds", "vth"),
    "xrlp":  ("gm", "gds", "id"),
    "xrfp":  ("gm", "gmbs", "gds"),
    "xrfsp": ("gm", "gds"),
}


def replay_deck(voltages):
    quantities = [echo(f"{device}_{name}", spice.replay_quantity(device, name))
                  for device, names in REPLAYED.items() for name in names]
    quantities += [echo(f"{name}_gm", spice.replay_quantity(name, "gm", subckt))
                   for name, subckt in (("xgsw", "replay_switch"), ("xgcg", "replay_common_gate"))]
    deck = spice.replay_preamble("* laimix model: replay of the operating point")
    return deck + REPLAY.format(sources=spice.dc_sources(voltages), quantities="\n".join(quantities),
                                f_rf=RF_FREQUENCY, f_if=IF_FREQUENCY)


# ----------------------------------------------------------------------------
# reading
# ----------------------------------------------------------------------------

def noise_contributions(log, plot_index):
    """Output noise densities (V/sqrt(Hz)) of one 'print all' of a noise plot."""
    blocks, current = [], None
    for line in log.splitlines():
        if line.strip().startswith("frequency ="):
            current = {}
            blocks.append(current)
            continue
        match = NOISE_LINE.match(line.strip())
        if match and current is not None:
            current[match.group(1).lower()] = float(match.group(2))
    if len(blocks) <= plot_index or "onoise_spectrum" not in blocks[plot_index]:
        raise spice.SimulationError(f"noise: print {plot_index + 1} of {len(blocks)} is missing or has no total")
    return blocks[plot_index]


def noise_groups(contributions):
    """Output noise power density of each block of the mixer, in V^2/Hz.

    Devices are grouped by block and, inside the core, by kit model, because
    an extracted core renumbers its devices: nfet_01v8 holds the CG devices and
    their sinks, nfet_01v8_lvt the switches and pfet_01v8_lvt the loads."""
    groups = {"source": 0.0, "input_stage": 0.0, "switches": 0.0, "loads": 0.0,
              "if_stage": 0.0, "bias": 0.0, "other": 0.0, "poly": 0.0}
    core = {"nfet_01v8": "input_stage", "nfet_01v8_lvt": "switches", "pfet_01v8_lvt": "loads"}
    total = contributions["onoise_spectrum"] ** 2
    for name, value in contributions.items():
        power = value ** 2
        if name.startswith("onoise.m."):
            parts = name.split(".")
            if not parts[-1].startswith("msky130_fd_pr__"):
                continue
            model = parts[-1].removeprefix("msky130_fd_pr__")
            if parts[3] == "xcore":
                if model not in core:
                    raise spice.SimulationError(f"noise: core device of unknown kind {name}")
                groups[core[model]] += power
            elif parts[3] == "xper" and parts[4] == "xif":
                groups["if_stage"] += power
            else:
                groups["bias"] += power
        elif name.startswith("onoise_r."):
            groups["poly"] += power
        elif name in ("onoise_rsrfp", "onoise_rsrfn"):
            groups["source"] += power
        elif name.startswith("onoise_") and not name.endswith(("_1overf", "_thermal")) \
                and name != "onoise_spectrum":
            groups["other"] += power
    summed = sum(groups.values())
    if not math.isclose(summed, total, rel_tol=1e-3):
        raise spice.SimulationError(f"noise: blocks sum to {summed:.4g} V^2/Hz, total {total:.4g}")
    return groups


def matching_constants(header):
    """A_VT of every kit model in V um: the kit draws each threshold with sigma
    A_VT / sqrt(W L), W and L in um, from the models that the header includes."""
    text = header.read_text()
    factor = re.search(r"^\.param\s+mismatch_factor\s*=\s*([-+0-9.eE]+)", text, re.MULTILINE | re.IGNORECASE)
    if not factor:
        raise spice.SimulationError(f"{header}: no mismatch_factor")
    sources = [path for path in re.findall(r"^\.include\s+(\S+)", text, re.MULTILINE | re.IGNORECASE)
               if path.endswith("models_global.spice")]
    if len(sources) != 1:
        raise spice.SimulationError(f"{header}: {len(sources)} global model files, expected one")
    constants = {}
    for line in open(sources[0]).read().splitlines():
        match = re.match(r"^\+\s*sw_mm_vth0_(sky130_fd_pr__\w+)\s*=\s*([-+0-9.eE]+)", line)
        if match:
            constants[match.group(1)] = float(match.group(2)) * float(factor.group(1))
    if not constants:
        raise spice.SimulationError(f"{sources[0]}: no matching constants")
    return constants


def matched_devices(header):
    constants = matching_constants(header)
    devices = {}
    for name, (path, instance, count) in MATCHED.items():
        model, params = device_line(path, instance)
        size = dict(param.split("=") for param in params)
        if model not in constants:
            raise spice.SimulationError(f"no matching constant for {model}")
        devices[name] = mismatch.Device(constants[model], float(size["w"]), float(size["l"]), count)
    return devices


def transistor_samples(path):
    """Worse-state offsets (V) and predicted gains (dB) of the 30 transistor samples."""
    try:
        lines = [line for line in path.read_text().splitlines() if line and not line.startswith("#")]
        header = lines[0].split(",")
        rows = [dict(zip(header, line.split(","), strict=True)) for line in lines[1:]]
        offsets = np.array([float(row["offset_worst_mv"]) for row in rows]) * 1e-3
        gains = np.array([float(row["predicted_gain_db"]) for row in rows])
    except (OSError, IndexError, KeyError, ValueError) as error:
        raise spice.SimulationError(f"{path}: unreadable sample record ({error})") from None
    if len(rows) != 30:
        raise spice.SimulationError(f"{path}: {len(rows)} samples, expected 30")
    return offsets, gains


def complex_value(values, name, deck):
    real, imaginary = spice.require(values, [f"{name}_re", f"{name}_im"], deck)
    return complex(real, imaginary)


def lo_amplitude(record, start, stop):
    _, lo = window_samples(record["time"], record["lo"], start, stop)
    return (lo.max() - lo.min()) / 2


# ----------------------------------------------------------------------------
# main
# ----------------------------------------------------------------------------

def main():
    _, _, folder = spice.environment()
    temperature = float(os.environ.get("SIGNOFF_TEMP", "27")) + 273.15
    nets = spice.replay_nets()

    # test mode: operating point, AC and noise
    static = spice.run("model_static", static_deck(nets))
    static_log = (folder / "model_static.log").read_text()
    noise_if = noise_groups(noise_contributions(static_log, 0))
    noise_rf = noise_groups(noise_contributions(static_log, 1))
    voltages = dict(zip(nets, spice.require(static, [f"v_{net}" for net in nets], "model_static")))

    # replay devices
    replay = spice.run("model_replay", replay_deck(voltages))
    replay_log = (folder / "model_replay.log").read_text()
    replay_noise = noise_contributions(replay_log, 0)
    poly_noise = noise_contributions(replay_log, 1)["onoise_spectrum"] ** 2

    def device(name):
        return spice.require(replay, [name], "model_replay")[0]

    def drain_noise(instance, model):
        key = f"onoise.m.{instance}.xm.m{model}.id"
        if key not in replay_noise:
            raise spice.SimulationError(f"model_replay: no noise line {key}")
        return replay_noise[key] ** 2

    four_kt = 4 * mixer.BOLTZMANN * temperature

    # the kit's poly resistors must make their thermal noise
    poly_ratio = poly_noise / (four_kt * device("poly_ohm"))
    if not 0.5 < poly_ratio < 2:
        raise spice.SimulationError(f"poly resistor noise is {poly_ratio:.3g} of 4kTR")

    # gamma of the switch and the CG device, drain noise over 4kT g_m
    gamma_switch = drain_noise("xgsw", "sky130_fd_pr__nfet_01v8_lvt") / (four_kt * device("xgsw_gm"))
    gamma_cg = drain_noise("xgcg", "sky130_fd_pr__nfet_01v8") / (four_kt * device("xgcg_gm"))

    # mixing transient
    spice.run("model_mixing", mixing_deck())
    columns = "time rfp rfn ifp ifn ia1 ia2 ib1 ib2 hcgp hcgn ha1 ha2 hb1 hb2 lo".split()
    mixing = measure(folder / "model_mixing.txt", RF_FREQUENCY, RF_PERIODS, settling=True)
    if not abs(mixing["settling_db"]) < SETTLING_LIMIT:
        raise spice.SimulationError(f"model_mixing: gain moved {mixing['settling_db']:.4f} dB "
                                    "between its last two windows")
    record = read_record(folder / "model_mixing.txt", columns)
    stop = record["time"][-1]
    v_lo = lo_amplitude(record, stop - 4 / LO_FREQUENCY, stop)

    # model inputs
    gm_cg = mixer.source_transconductance(device("xrcp_gm"), device("xrcp_gmbs"), device("xrcp_gds"))
    i_ss = device("xrcp_id")
    g_load = device("xrlp_gds")
    g_cg = device("xrcp_gds")
    g_switch = device("xra1_gds")
    gm_switch = mixer.source_transconductance(device("xra1_gm"), device("xra1_gmbs"), g_switch)
    v_ov = voltages["c_gp"] - voltages["c_csp"] - device("xra1_vth")
    a_sf = mixer.follower_gain(device("xrfp_gm"), device("xrfp_gmbs"), device("xrfp_gds"),
                               device("xrfsp_gds"))
    g_ds_d = mixer.output_conductance(g_load, g_cg, g_switch, gm_switch)
    delta = mixing["delta"]
    rolloff = mixer.input_rolloff(complex_value(static, "drain_rf", "model_static"),
                                  complex_value(static, "drain_if", "model_static"))
    tester = complex_value(static, "tester", "model_static")

    # gains
    direct = mixer.direct_gain(gm_cg, g_ds_d, a_sf, delta, LO_FREQUENCY, rolloff)
    predicted = mixer.predicted_gain(tester, delta, LO_FREQUENCY, rolloff)
    transistor_db = mixing["gain_db"]

    # IF sweep: direct gain over the test-mode IF path shape
    def path(frequency):
        return complex_value(static, f"path_{frequency / 1e6:.0f}", "model_static")

    sweep = {frequency: mixer.decibels(direct * abs(path(frequency) / path(IF_FREQUENCY)))
             for frequency in IF_SWEEP}

    # noise
    transimpedance = a_sf / g_ds_d
    switch_noise = mixer.switch_noise(temperature, gamma_switch, i_ss, v_lo, transimpedance)
    input_ratio = noise_rf["input_stage"] / noise_rf["source"]
    rest = noise_if["if_stage"] + noise_if["bias"] + noise_if["poly"] + noise_if["other"]
    nf_ssb = mixer.noise_figure_ssb(noise_if["source"], noise_if["source"] * input_ratio, switch_noise,
                                    noise_if["loads"], rest, delta, LO_FREQUENCY, rolloff)
    gm_gmb = device("xrcp_gm") + device("xrcp_gmbs")
    nf_closed = mixer.noise_figure_closed_form(gm_gmb, g_ds_d, i_ss, v_lo, gamma_cg, R_SOURCE)

    # yield estimate of the two mismatch rows
    header, _, _ = spice.environment()
    operating = mismatch.Operating(
        gm_sink=device("xrsp_gm"), g_load=g_load, gm_load=device("xrlp_gm"),
        drop_load=voltages["c_vdd"] - voltages["c_outp"], gm_common_gate=gm_cg, i_ss=i_ss, a_sf=a_sf,
        g_follower=device("xrfp_gm") + device("xrfp_gmbs") + device("xrfp_gds") + device("xrfsp_gds"),
        gm_follower_sink=device("xrfsp_gm"), g_ds_d=g_ds_d, g_ds_sink=device("xrsp_gds"),
        g_cg_out=g_cg, gm_switch=device("xra1_gm"), g_switch_source=gm_switch)
    draws = mismatch.draw(matched_devices(header), YIELD_SAMPLES, YIELD_SEED)
    states = mismatch.offset_samples(draws, operating)
    offsets = voltages["c_ifp"] - voltages["c_ifn"] + mismatch.worse_state(states)
    low, high = mismatch.three_sigma_bounds(offsets)
    predicted_static = abs(tester) * mixer.switching_factor(delta, LO_FREQUENCY)
    gains = np.array([mixer.decibels(gain) for gain in
                      mismatch.testmode_gain_samples(draws, operating, predicted_static)])
    sample_offsets, sample_gains = transistor_samples(SAMPLES_RECORD)
    sample_low, sample_high = mismatch.three_sigma_bounds(sample_offsets)

    figures = {
        "direct_error_db":       mixer.decibels(direct) - transistor_db,
        "predicted_error_db":    mixer.decibels(predicted) - transistor_db,
        "transistor_gain_db":    transistor_db,
        "transistor_settling_db": mixing["settling_db"],
        "direct_gain_db":        mixer.decibels(direct),
        "predicted_gain_db":     mixer.decibels(predicted),
        "gilbert_gain_db":       mixer.decibels(mixer.gilbert_gain(gm_cg, g_ds_d)),
        "testmode_gain_db":      mixer.decibels(tester),
        "gm_cg_ms":              gm_cg * 1e3,
        "g_load_ms":             g_load * 1e3,
        "g_cg_out_ms":           g_cg * 1e3,
        "g_switch_out_ms":       g_switch * 1e3,
        "g_ds_d_ms":             g_ds_d * 1e3,
        "i_ss_ma":               i_ss * 1e3,
        "v_ov_switch_mv":        v_ov * 1e3,
        "v_lo_mv":               v_lo * 1e3,
        "a_sf":                  a_sf,
        "delta_ps":              delta * 1e12,
        "delta_eq13_ps":         mixer.overlap_time(v_ov, v_lo, LO_FREQUENCY) * 1e12,
        "switching_excess_db":   mixer.decibels(mixer.switching_excess(delta, LO_FREQUENCY)),
        "rolloff_db":            mixer.decibels(rolloff),
        "gamma_switch":          gamma_switch,
        "gamma_cg":              gamma_cg,
        "nf_ssb_db":             mixer.power_decibels(nf_ssb),
        "nf_eq31_db":            mixer.power_decibels(nf_closed),
        "noise_input_ratio":     input_ratio,
        "poly_noise_of_4ktr":    poly_ratio,
        "yield_offset_low_mv":   low * 1e3,
        "yield_offset_high_mv":  high * 1e3,
        "yield_offset_ok":       float(np.mean(np.abs(offsets) <= OFFSET_LIMIT)),
        "yield_offset_sigma_mv": float(np.std(offsets, ddof=1)) * 1e3,
        "yield_predicted_db":    mixer.decibels(predicted_static),
        "yield_gain_min_db":     float(gains.min()),
        "yield_gain_ok":         float(np.mean(gains >= PREDICTED_MIN)),
        "samples30_offset_low_mv":  sample_low * 1e3,
        "samples30_offset_high_mv": sample_high * 1e3,
        "samples30_offset_sigma_mv": float(np.std(sample_offsets, ddof=1)) * 1e3,
        "samples30_gain_min_db":    float(sample_gains.min()),
        "samples30_gain_ok":        float(np.mean(sample_gains >= PREDICTED_MIN)),
    }
    for frequency, gain in sweep.items():
        figures[f"if_{frequency / 1e6:.0f}mhz_db"] = gain
    figures["if_loss_100_db"] = sweep[IF_SWEEP[0]] - sweep[IF_SWEEP[-1]]
    spice.report(figures)


if __name__ == "__main__":
    spice.entry("model", main)
