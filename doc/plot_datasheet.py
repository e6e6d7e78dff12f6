# ----------------------------------------------------------------------------
# plot_datasheet.py   datasheet plots from runs and records
# ----------------------------------------------------------------------------

import csv
import pathlib
import re
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from benches.datasheet_records import extraction

ROOT     = pathlib.Path(__file__).resolve().parent.parent
CROSSING = ROOT / "runs" / "crossings"
RECORDS  = ROOT / "runs" / "datasheet"
CORNERS  = ["tt", "ss_cold", "ff_hot"]
FIGURE   = re.compile(r"^\s*(gain_1430_db|gain_611_db)\s*=\s*([-+0-9.eE]+)")
BANDS    = [(608, 614), (1395, 1400), (1427, 1432)]   # MHz


def signoff_figures():
    """Bench figures of the recorded sign-off run, by (bench, corner, figure)."""
    path = ROOT / "runs" / "signoff" / "figures.csv"
    comments, rows = read_csv_record(path)
    netlists = header_value(comments, "Netlists of laimix:", path)
    table = {}
    for row in rows:
        if row["run"] == "laimix":
            table[(row["bench"], row["corner"], row["figure"])] = float(row["value"])
    commit = header_value(comments, "Commit:", path).split()[0]
    core = extraction(netlists.split("; "))
    return table, f"{core}, run at {commit}"


def figure_value(table, bench, corner, name):
    key = (bench, corner, name)
    if key not in table:
        raise ValueError(f"sign-off record has no {name} of {bench} at {corner}")
    return table[key]


def crossing_gains():
    rows = []
    for path in sorted(CROSSING.glob("*.mixer.md")):
        found = dict((match.group(1), float(match.group(2)))
                     for match in map(FIGURE.match, path.read_text().splitlines()) if match)
        if set(found) != {"gain_1430_db", "gain_611_db"}:
            raise ValueError(f"{path}: a mixer record lacks its gains")
        rows.append((path.name.split(".")[0], found))
    return rows


def finish(figure, path):
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


# ---------------------------------------------------------------- gain chart

def plot_gain(path):
    table, source = signoff_figures()
    rows = [(corner, {name: figure_value(table, "mixer", corner, name)
                      for name in ("gain_1430_db", "gain_611_db")}) for corner in CORNERS]
    rows += crossing_gains()
    names = [name for name, _ in rows]
    position = np.arange(len(rows))
    figure, axes = plt.subplots(figsize=(7, 3.2), dpi=100)
    axes.bar(position - 0.2, [row["gain_1430_db"] for _, row in rows], 0.4, label="1430 MHz")
    axes.bar(position + 0.2, [row["gain_611_db"] for _, row in rows], 0.4, label="611 MHz")
    axes.axhline(10, color="black", linewidth=0.8, linestyle="--", label="limit")
    axes.set_xticks(position, names, rotation=30, ha="right", fontsize=8)
    axes.set_ylabel("conversion gain (dB)")
    axes.set_title(f"Conversion gain to 20 MHz IF, {source}", fontsize=10)
    axes.legend(fontsize=8, ncol=3, loc="upper right")
    axes.grid(axis="y", alpha=0.3)
    finish(figure, path)


# ---------------------------------------------------------------- model

def plot_model(path):
    table, source = signoff_figures()
    names = [("transistor_gain_db", "transistors"), ("direct_gain_db", "model, direct"),
             ("predicted_gain_db", "model, from test mode")]
    position = np.arange(len(CORNERS))
    figure, axes = plt.subplots(figsize=(7, 3.2), dpi=100)
    for index, (name, label) in enumerate(names):
        values = [figure_value(table, "model", corner, name) for corner in CORNERS]
        axes.bar(position + (index - 1) * 0.27, values, 0.27, label=label)
    axes.set_xticks(position, CORNERS)
    axes.set_ylabel("gain at 1430 MHz (dB)")
    axes.set_title(f"Model against transistors, {source}", fontsize=10)
    axes.legend(fontsize=8, loc="upper left", bbox_to_anchor=(1.01, 1.0))
    axes.grid(axis="y", alpha=0.3)
    finish(figure, path)


def plot_if_sweep(path):
    table, source = signoff_figures()
    frequencies = [20, 40, 60, 80, 100]
    figure, axes = plt.subplots(figsize=(7, 3.2), dpi=100)
    for corner in CORNERS:
        gains = [figure_value(table, "model", corner, f"if_{frequency}mhz_db") for frequency in frequencies]
        axes.plot(frequencies, gains, marker="o", label=corner)
    axes.axhline(10, color="black", linewidth=0.8, linestyle="--", label="limit")
    axes.set_xlabel("IF (MHz)")
    axes.set_ylabel("gain at 1430 MHz RF (dB)")
    axes.set_title(f"Model gain over the IF band, {source}", fontsize=10)
    axes.legend(fontsize=8, loc="upper left", bbox_to_anchor=(1.01, 1.0))
    axes.grid(alpha=0.3)
    finish(figure, path)


# ---------------------------------------------------------------- records

def read_csv_record(name):
    """Comment lines and rows of a datasheet record."""
    path = RECORDS / name
    lines = path.read_text().splitlines()
    comments = [line[1:].strip() for line in lines if line.startswith("#")]
    rows = list(csv.DictReader(line for line in lines if line and not line.startswith("#")))
    if not rows:
        raise ValueError(f"{path}: no rows")
    return comments, rows


def column(rows, name, path):
    try:
        return np.array([float(row[name]) for row in rows])
    except (KeyError, TypeError, ValueError):
        raise ValueError(f"{path}: column {name} missing or not numeric") from None


def header_value(comments, key, path):
    found = [line[len(key):].strip().rstrip(".") for line in comments if line.startswith(key)]
    if len(found) != 1:
        raise ValueError(f"{path}: no single '{key}' line")
    return found[0]


def corner_records(prefix, names):
    """Columns of one record a corner, and the core netlist that they share."""
    records, cores = {}, set()
    for corner in CORNERS:
        path = f"{prefix}_{corner}.csv"
        comments, rows = read_csv_record(path)
        if header_value(comments, "Corner", path) != corner:
            raise ValueError(f"{path}: record of another corner")
        cores.add(header_value(comments, "Netlist:", path))
        records[corner] = [column(rows, name, path) for name in names]
    if len(cores) != 1:
        raise ValueError(f"{prefix} records mix netlists: {', '.join(sorted(cores))}")
    return records, cores.pop()


# ---------------------------------------------------------------- sweeps

def plot_corner_sweep(path, curves, limit, labels, title, marker=None):
    figure, axes = plt.subplots(figsize=(7, 3.2), dpi=100)
    for index, (low, high) in enumerate(BANDS):
        axes.axvspan(low, high, color="0.6", alpha=0.5, linewidth=0,
                     label="WMTS bands" if index == 0 else None)
    for corner, (frequency, value) in curves.items():
        axes.plot(frequency, value, marker=marker, markersize=3, linewidth=1, label=corner)
    axes.axhline(limit, color="black", linewidth=0.8, linestyle="--", label="limit")

    # keep the limit line clear of the frame edge
    values = np.concatenate([value for _, value in curves.values()] + [[limit]])
    axes.set_ylim(values.min() - 2, values.max() + 2)
    axes.set_xlabel(labels[0])
    axes.set_ylabel(labels[1])
    axes.set_title(title, fontsize=10)
    axes.legend(fontsize=8, loc="upper left", bbox_to_anchor=(1.01, 1.0))
    axes.grid(alpha=0.3)
    finish(figure, path)


def plot_gain_frequency(path):
    records, core = corner_records("gain", ["rf_mhz", "gain_db"])
    plot_corner_sweep(path, records, 10, ("RF frequency (MHz)", "conversion gain (dB)"),
                      f"Conversion gain to 20 MHz IF, {', '.join(CORNERS)}, {core}", marker="o")


def plot_s11_frequency(path):
    records, core = corner_records("s11", ["frequency_mhz", "s11_lopol0_db", "s11_lopol1_db"])
    worse = {corner: (frequency, np.maximum(lopol0, lopol1))
             for corner, (frequency, lopol0, lopol1) in records.items()}
    plot_corner_sweep(path, worse, -8, ("frequency (MHz)", "S11 (dB)"),
                      f"Input match, worse LOPOL state, {', '.join(CORNERS)}, {core}")


# ---------------------------------------------------------------- offset samples

def plot_offset_samples(path):
    name = "offset_ss_cold.csv"
    comments, rows = read_csv_record(name)
    corner = header_value(comments, "Corner", name)
    core = header_value(comments, "Netlist:", name)
    sample = column(rows, "sample", name)
    offset = column(rows, "offset_worst_mv", name)
    mean, sigma = offset.mean(), offset.std(ddof=1)

    figure, axes = plt.subplots(figsize=(7, 3.2), dpi=100)
    axes.axhspan(mean - 3 * sigma, mean + 3 * sigma, color="tab:blue", alpha=0.15,
                 label=f"3 sigma, {mean - 3 * sigma:.1f} to {mean + 3 * sigma:.1f} mV")
    axes.axhline(mean, color="tab:blue", linewidth=0.8)
    axes.plot(sample, offset, "o", markersize=4, color="tab:blue", label="sample")
    for limit in (-25, 25):
        axes.axhline(limit, color="black", linewidth=0.8, linestyle="--")
    axes.plot([], [], color="black", linewidth=0.8, linestyle="--", label="limit")
    axes.set_xlabel("mismatch sample")
    axes.set_ylabel("IF offset (mV)")
    axes.set_ylim(-30, 40)
    axes.set_title(f"IF offset, worse LOPOL state, {len(offset)} samples, {corner}, {core}",
                   fontsize=10)
    axes.legend(fontsize=8, ncol=3, loc="upper center")
    axes.grid(alpha=0.3)
    finish(figure, path)


PLOTS = {
    "gain_corners":   plot_gain,
    "model_gain":     plot_model,
    "if_sweep":       plot_if_sweep,
    "gain_frequency": plot_gain_frequency,
    "s11_frequency":  plot_s11_frequency,
    "offset_samples": plot_offset_samples,
}


def main(names):
    unknown = [name for name in names if name not in PLOTS]
    if unknown:
        raise ValueError(f"no plot named {', '.join(unknown)}")
    for name in names or PLOTS:
        PLOTS[name](ROOT / "doc" / f"{name}.png")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (OSError, ValueError) as error:
        print(f"plot_datasheet: {error}", file=sys.stderr)
        sys.exit(1)
