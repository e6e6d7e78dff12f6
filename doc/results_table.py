# ----------------------------------------------------------------------------
# results_table.py   results table of the datasheet and README
# ----------------------------------------------------------------------------
"""Write doc/results.rst, doc/model_figures.rst and the results table of
README.md from runs/signoff and the limits of signoff/laimix.toml (make
results_table). With --check, fail if either file differs from what the
records give."""

import csv
import pathlib
import re
import sys
import textwrap
import tomllib

from benches.datasheet_records import extraction

ROOT    = pathlib.Path(__file__).resolve().parent.parent
ROWS    = ROOT / "runs" / "signoff" / "rows.csv"
CORNERS = ("tt", "ss_cold", "ff_hot")
START   = "<!-- results table: written by doc/results_table.py from runs/signoff/rows.csv -->"
END     = "<!-- end of results table -->"

# rows that the model gives, and rows on another netlist than the extracted core
MODEL_ROWS  = {"model_direct", "model_predicted", "noise_figure"}
RECORD_ROWS = {"iip3": "schematic, make iip3 (runs/iip3.md)",
               "triode_advantage": "schematic (resistor-load core against triode core)"}


def specification():
    """Every row of the configuration, in order, with its limits and words."""
    rows = []
    for path in (ROOT / "signoff" / "laimix.limits.toml", ROOT / "signoff" / "laimix.toml"):
        rows += tomllib.loads(path.read_text()).get("spec", [])
    return rows


def records():
    lines = ROWS.read_text().splitlines()
    comments = [line[1:].strip() for line in lines if line.startswith("#")]
    commit = next((line.split(":", 1)[1].strip() for line in comments if line.startswith("Commit:")), None)
    if not commit:
        raise ValueError(f"{ROWS}: no commit line")
    netlists = next((line.split(":", 1)[1].strip() for line in comments
                     if line.startswith("Netlists of laimix:")), None)
    if not netlists:
        raise ValueError(f"{ROWS}: no netlists line")
    values = {}
    for row in csv.DictReader(line for line in lines if line and not line.startswith("#")):
        if row["run"] != "laimix":
            continue
        corner = row["where"].split(",")[0].strip()
        values.setdefault((row["row"], corner), []).append(float(row["value"]))
    if not values:
        raise ValueError(f"{ROWS}: no rows of laimix")
    return commit, extraction(netlists.split("; ")), values


def limit_text(spec):
    unit = f" {spec['unit']}" if spec.get("unit") else ""
    if "min" in spec and "max" in spec:
        return f"{spec['min']:g} to {spec['max']:g}{unit}"
    if "min" in spec:
        return f"at least {spec['min']:g}{unit}"
    if "max" in spec:
        return f"at most {spec['max']:g}{unit}"
    return "reported"


def value_text(values):
    if len(values) == 2:
        return f"{min(values):.3g} to {max(values):.3g}"
    return f"{values[0]:.3g}"


def met(spec, values):
    return all(spec.get("min", -1e300) <= value <= spec.get("max", 1e300) for value in values)


def table_rows():
    commit, netlist, values = records()
    rows = []
    for spec in specification():
        name = spec["name"]
        corners = spec.get("corners", CORNERS)
        cells, status = [], []
        for corner in CORNERS:
            found = values.get((name, corner))
            if corner not in corners:
                cells.append("")
            elif found is None:
                raise ValueError(f"{ROWS}: no figure of row {name} at {corner}")
            else:
                cells.append(value_text(found))
                status.append(met(spec, found))
        if name in MODEL_ROWS:
            source = "model"
        elif name in RECORD_ROWS:
            source = RECORD_ROWS[name]
        else:
            source = netlist
        verdict = "met" if all(status) else "not met"
        if "min" not in spec and "max" not in spec:
            verdict = "measured"
        elif spec.get("stretch"):
            verdict += " (stretch)"
        unit = spec.get("unit", "")
        rows.append([spec.get("about", name), limit_text(spec), *[f"{cell} {unit}".strip() if cell else "" for cell in cells],
                     verdict, source])
    return commit, netlist, rows


HEADER = ["Row", "Limit", "tt", "ss_cold", "ff_hot", "Status", "Source"]


def restructured(commit, netlist, rows):
    others = ("only the wires between blocks estimated" if netlist == "four extracted blocks"
              else "the other blocks on the schematic")
    text = ("Every row of the specification and every project row is given in the following "
            f"table, from ``signoff run signoff/laimix.toml`` at commit {commit} "
            f"(runs/signoff/rows.csv). Transistor rows run on the {netlist}, with {others}, "
            "and model rows compare the model with those transistors. A mismatch row gives "
            "the mean less and plus 3 sigma, or the share of passing samples, of 30 samples "
            "at ss_cold. This table is written by doc/results_table.py.")
    lines = [*textwrap.wrap(text, 79), "",
             ".. list-table::", "   :header-rows: 1", "   :widths: 34 14 10 10 10 10 18", ""]
    for row in [HEADER, *rows]:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" if cell else "     -" for cell in row[1:]]
    return "\n".join(lines) + "\n"


def markdown(rows):
    lines = ["| " + " | ".join(HEADER) + " |", "|" + "---|" * len(HEADER)]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return "\n".join(lines)


def readme_with(table):
    text = (ROOT / "README.md").read_text()
    pattern = re.compile(re.escape(START) + r".*?" + re.escape(END), re.S)
    if not pattern.search(text):
        raise ValueError("README.md: no results table markers")
    return pattern.sub(lambda _: f"{START}\n{table}\n{END}", text)


# model figures of the datasheet: name, words, format
MODEL_FIGURES = [
    ("transistor_gain_db",        "transistor gain at 1.43 GHz (dB)",             "{:.2f}"),
    ("direct_gain_db",            "model gain, direct (dB)",                      "{:.2f}"),
    ("predicted_gain_db",         "model gain, from test mode (dB)",              "{:.2f}"),
    ("gm_cg_ms",                  "g_m + g_mb + g_ds of the CG device (mS)",      "{:.2f}"),
    ("g_load_ms",                 "load g_ds (mS)",                               "{:.3f}"),
    ("g_ds_d_ms",                 "g_ds,D with the stack (mS)",                   "{:.3f}"),
    ("a_sf",                      "follower gain A_SF",                           "{:.3f}"),
    ("delta_ps",                  "Delta (ps)",                                   "{:.1f}"),
    ("switching_excess_db",       "sinc(pi Delta f_LO) (dB)",                     "{:.2f}"),
    ("rolloff_db",                "input roll-off at 1.43 GHz (dB)",              "{:.2f}"),
    ("if_loss_100_db",            "model loss at 100 MHz IF (dB)",                "{:.2f}"),
    ("nf_ssb_db",                 "SSB noise figure from .noise (dB)",            "{:.1f}"),
    ("nf_eq31_db",                "noise figure by the paper's eq. 31 (dB)",      "{:.1f}"),
    ("gamma_switch",              "gamma of a switch",                            "{:.2f}"),
    ("yield_offset_low_mv",       "1000-sample offset, mean - 3 sigma (mV)",      "{:.1f}"),
    ("yield_offset_high_mv",      "1000-sample offset, mean + 3 sigma (mV)",      "{:.1f}"),
    ("yield_offset_sigma_mv",     "1000-sample offset sigma (mV)",                "{:.2f}"),
    ("yield_gain_min_db",         "1000-sample least predicted gain (dB)",        "{:.2f}"),
    ("yield_gain_ok",             "1000-sample share of predicted gain >= 9 dB",  "{:.3f}"),
]


def model_table(commit):
    path = ROOT / "runs" / "signoff" / "figures.csv"
    lines = path.read_text().splitlines()
    values = {}
    for row in csv.DictReader(line for line in lines if line and not line.startswith("#")):
        if row["run"] == "laimix" and row["bench"] == "model":
            values[(row["figure"], row["corner"])] = float(row["value"])
    out = ["The model's inputs and figures are given in the following table, from the",
           f"model bench in the same sign-off run (commit {commit}, runs/signoff/figures.csv).",
           "The 1000-sample rows are the model's estimate at each corner. The 30",
           "transistor samples at ss_cold (runs/datasheet/offset_ss_cold.csv) read",
           "{} to {} mV of offset at 3 sigma (sigma {} mV) and a least predicted gain of {} dB,".format(
               *(f"{values[(name, 'ss_cold')]:.1f}" for name in
                 ("samples30_offset_low_mv", "samples30_offset_high_mv")),
               f"{values[('samples30_offset_sigma_mv', 'ss_cold')]:.2f}",
               f"{values[('samples30_gain_min_db', 'ss_cold')]:.1f}"),
           "with every sample above 9 dB. This table is written by doc/results_table.py.", "",
           ".. list-table::", "   :header-rows: 1", "   :widths: 40 12 12 12", "",
           "   * - Figure", "     - tt", "     - ss_cold", "     - ff_hot"]
    for name, words, form in MODEL_FIGURES:
        out.append(f"   * - {words}")
        for corner in CORNERS:
            if (name, corner) not in values:
                raise ValueError(f"{path}: no model figure {name} at {corner}")
            out.append(f"     - {form.format(values[(name, corner)])}")
    return "\n".join(out) + "\n"


def main(arguments):
    commit, netlist, rows = table_rows()
    outputs = {ROOT / "doc" / "results.rst": restructured(commit, netlist, rows),
               ROOT / "doc" / "model_figures.rst": model_table(commit),
               ROOT / "README.md": readme_with(markdown(rows))}
    if "--check" in arguments:
        stale = [path.name for path, text in outputs.items() if path.read_text() != text]
        if stale:
            raise ValueError(f"out of date with runs/signoff/rows.csv: {', '.join(stale)}")
        return
    for path, text in outputs.items():
        path.write_text(text)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (OSError, ValueError, KeyError) as error:
        print(f"results_table: {error}", file=sys.stderr)
        sys.exit(1)
