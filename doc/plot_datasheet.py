# ----------------------------------------------------------------------------
# plot_datasheet.py   datasheet plots from sign-off and crossing runs
# ----------------------------------------------------------------------------

import pathlib
import re
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from benches.record import read_record

ROOT     = pathlib.Path(__file__).resolve().parent.parent
SIGNOFF  = ROOT / "build" / "signoff" / "laimix" / "spec" / "mixer"
CROSSING = ROOT / "runs" / "crossings"
CORNERS  = ["tt", "ss_cold", "ff_hot"]
FIGURE   = re.compile(r"^\s*(gain_1430_db|gain_611_db)\s*=\s*([-+0-9.eE]+)")


def figures(text):
    found = dict((match.group(1), float(match.group(2)))
                 for match in map(FIGURE.match, text.splitlines()) if match)
    if set(found) != {"gain_1430_db", "gain_611_db"}:
        raise SystemExit("plot_datasheet: a mixer record lacks its gains")
    return found


def core_netlist():
    """Whether the sign-off run simulated the drawn core or its schematic."""
    text = (SIGNOFF / "tt" / "cells.spice").read_text()
    return "extracted core" if "laimix_core, extracted by Magic" in text else "schematic"


def gains():
    rows = []
    for corner in CORNERS:
        rows.append((corner, figures((SIGNOFF / corner / "post.log").read_text())))
    for path in sorted(CROSSING.glob("*.mixer.md")):
        rows.append((path.name.split(".")[0], figures(path.read_text())))
    return rows


# ---------------------------------------------------------------- gain chart

def plot_gain(path):
    rows = gains()
    names = [name for name, _ in rows]
    position = np.arange(len(rows))
    figure, axes = plt.subplots(figsize=(7, 3.2), dpi=100)
    axes.bar(position - 0.2, [row["gain_1430_db"] for _, row in rows], 0.4, label="1430 MHz")
    axes.bar(position + 0.2, [row["gain_611_db"] for _, row in rows], 0.4, label="611 MHz")
    axes.axhline(10, color="black", linewidth=0.8, linestyle="--", label="limit")
    axes.set_xticks(position, names, rotation=30, ha="right", fontsize=8)
    axes.set_ylabel("conversion gain (dB)")
    axes.set_title(f"Conversion gain to 20 MHz IF, {core_netlist()}", fontsize=10)
    axes.legend(fontsize=8, ncol=3, loc="upper right")
    axes.grid(axis="y", alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)


# ---------------------------------------------------------------- IF waveform

def plot_waveform(path):
    record = read_record(SIGNOFF / "tt" / "mixer_1430.txt", ["time", "rfp", "rfn", "ifp", "ifn"])
    time = record["time"]
    window = (time >= 25e-9) & (time <= 125e-9)
    figure, axes = plt.subplots(2, 1, figsize=(7, 4), dpi=100, sharex=True)
    axes[0].plot(time[window] * 1e9, (record["rfp"] - record["rfn"])[window] * 1e3, linewidth=0.4)
    axes[0].set_ylabel("RFP - RFN (mV)")
    axes[0].set_title(f"1430 MHz RF in, 20 MHz IF out, tt, {core_netlist()}", fontsize=10)
    axes[1].plot(time[window] * 1e9, (record["ifp"] - record["ifn"])[window] * 1e3, linewidth=0.6)
    axes[1].set_ylabel("IFP - IFN (mV)")
    axes[1].set_xlabel("time (ns)")
    for axis in axes:
        axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)


def main():
    plot_gain(ROOT / "doc" / "gain_corners.png")
    plot_waveform(ROOT / "doc" / "if_output_tt.png")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        print(f"plot_datasheet: {error}", file=sys.stderr)
        sys.exit(1)
