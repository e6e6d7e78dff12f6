# ----------------------------------------------------------------------------
# datasheet_records.py   CSV records for the datasheet plots
# ----------------------------------------------------------------------------

import csv
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from benches.gainsweep_post import frequencies
from benches.record import RecordError, read_record

ROOT    = Path(__file__).resolve().parent.parent
RECORDS = "runs/datasheet"
SAMPLES = 30
FIGURE  = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")

OFFSET_FIGURES = ("offset_lopol0_mv", "offset_lopol1_mv", "offset_worst_mv", "predicted_gain_db")

# S11 sweeps of tb_s11sweep.sp: the 10 MHz grid and the three bands
S11_SWEEPS = (0, 1, 2, 3)


# ----------------------------------------------------------------------------
# run folders
# ----------------------------------------------------------------------------

def run_folder(folder, bench, name):
    path = Path(folder) / "spec" / bench / name
    if not path.is_dir():
        raise RecordError(f"missing run folder {path}")
    return path


def netlists(path):
    """The '* laimix' title lines of a run's cells file."""
    cells = Path(path) / "cells.spice"
    try:
        lines = cells.read_text().splitlines()
    except OSError as error:
        raise RecordError(f"{cells}: cannot read ({error})") from None
    names = [line[2:].strip() for line in lines if line.startswith("* laimix")]
    if not names or not any(name.startswith("laimix_core") for name in names):
        raise RecordError(f"{cells}: no laimix_core title line")
    return names


def printed_figures(path, names):
    """Figures that a bench printed as 'name = value', all of the named ones."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise RecordError(f"{path}: cannot read ({error})") from None

    found = {}
    for line in lines:
        match = FIGURE.match(line.strip())
        if match and match.group(1) in names:
            if match.group(1) in found:
                raise RecordError(f"{path}: {match.group(1)} printed twice")
            try:
                value = float(match.group(2))
            except ValueError:
                raise RecordError(f"{path}: {match.group(1)} is not a number") from None
            if not np.isfinite(value):
                raise RecordError(f"{path}: {match.group(1)} is not finite")
            found[match.group(1)] = value

    missing = [name for name in names if name not in found]
    if missing:
        raise RecordError(f"{path}: no value for {', '.join(missing)}")
    return [found[name] for name in names]


# ----------------------------------------------------------------------------
# records
# ----------------------------------------------------------------------------

def commit():
    """Short commit and whether the tree differs from it outside the records."""
    def git(*arguments):
        result = subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True)
        if result.returncode != 0:
            raise RecordError(f"git {' '.join(arguments)} failed: {result.stderr.strip()}")
        return result.stdout.strip()

    head = git("rev-parse", "--short", "HEAD")
    changes = git("status", "--porcelain", "--", ".", f":(exclude){RECORDS}")
    return head, "dirty" if changes else "clean"


BLOCKS = ("laimix_core", "laimix_replica", "laimix_lobuf", "laimix_ifbuf")


def extraction(names):
    """Which blocks a run simulated extracted, in a few words."""
    text = "; ".join(names)
    drawn = [block for block in BLOCKS if f"{block}, extracted by Magic" in text]
    if len(drawn) == len(BLOCKS):
        return "four extracted blocks"
    if drawn:
        return "extracted " + " and ".join(block.removeprefix("laimix_") for block in drawn)
    return "schematic"


def header(corner, names, command, notes=()):
    head, state = commit()
    core = extraction(names)
    lines = ["Written by make datasheet_records (benches/datasheet_records.py), a generated file.",
             f"Commit {head}, tree {state} outside {RECORDS}.",
             f"Corner {corner}.",
             f"Netlist: {core}.",
             f"Netlists: {'; '.join(names)}.",
             f"Run: {command}.",
             *notes]
    return [f"# {line}" for line in lines]


def write_record(target, comments, columns, rows):
    target = Path(target)
    target.parent.mkdir(parents=True, exist_ok=True)
    with target.open("w", newline="") as stream:
        for line in comments:
            stream.write(line + "\n")
        writer = csv.writer(stream, lineterminator="\n")
        writer.writerow(columns)
        writer.writerows(rows)


def row_values(folder, row):
    """Lowest and highest value of a row in a run's spec/values.csv."""
    path = Path(folder) / "spec" / "values.csv"
    try:
        with path.open(newline="") as stream:
            values = [float(entry["value"]) for entry in csv.DictReader(stream) if entry["row"] == row]
    except (OSError, KeyError, TypeError) as error:
        raise RecordError(f"{path}: cannot read ({error})") from None
    if not values:
        raise RecordError(f"{path}: no {row} row")
    return min(values), max(values)


def common_netlists(paths):
    """Netlists of several runs, which must all name the same ones."""
    found = [netlists(path) for path in paths]
    if any(names != found[0] for names in found):
        raise RecordError("runs of one record simulated different netlists")
    return found[0]


# ----------------------------------------------------------------------------
# gain against RF frequency
# ----------------------------------------------------------------------------

def gain_record(folder, corner, target):
    run = run_folder(folder, "gainsweep", corner)
    sweep = frequencies()
    names = [f"gain_{rf_mhz}_db" for rf_mhz in sweep]
    gains = printed_figures(run / "post.log", names)
    comments = header(corner, netlists(run),
                      f"signoff sim crossings/laimix_datasheet.toml gainsweep --corner {corner}",
                      ["Conversion gain to a 20 MHz IF, LO at RF minus IF, 0.3 V peak per side.",
                       "RF only at multiples of 10 MHz, so that RF and LO fit whole periods in the",
                       "100 ns window. 610 MHz stands for the 611 MHz of the sign-off mixer bench."])
    write_record(target, comments, ["rf_mhz", "gain_db"],
                 [(rf_mhz, f"{gain:.3f}") for rf_mhz, gain in zip(sweep, gains)])


# ----------------------------------------------------------------------------
# S11 against frequency
# ----------------------------------------------------------------------------

def s11_record(folder, corner, target):
    run = run_folder(folder, "s11sweep", corner)
    states = []
    for polarity in (0, 1):
        merged = {}
        for sweep in S11_SWEEPS:
            record = read_record(run / f"s11sweep_{polarity}_{sweep}.txt", ["frequency", "s11"])
            for frequency, value in zip(record["frequency"], record["s11"]):
                merged[round(frequency / 1e6, 3)] = value
        states.append(merged)
    if set(states[0]) != set(states[1]):
        raise RecordError(f"{run}: the LOPOL states were swept at different frequencies")

    comments = header(corner, netlists(run),
                      f"signoff sim crossings/laimix_datasheet.toml s11sweep --corner {corner}",
                      ["Differential S11 against 100 ohm from AC analysis, TEST = 1, quad static",
                       "in each LOPOL state. 10 MHz grid from 400 to 1600 MHz, 1 MHz in the bands."])
    write_record(target, comments, ["frequency_mhz", "s11_lopol0_db", "s11_lopol1_db"],
                 [(f"{frequency:g}", f"{states[0][frequency]:.3f}", f"{states[1][frequency]:.3f}")
                  for frequency in sorted(states[0])])


# ----------------------------------------------------------------------------
# IF offset over the mismatch samples
# ----------------------------------------------------------------------------

def offset_record(folder, corner, target):
    runs = [run_folder(folder, "testmode", f"{corner}_sample_{sample}")
            for sample in range(1, SAMPLES + 1)]
    rows = [(sample, *(f"{value:.4f}" for value in printed_figures(run / "command.log", OFFSET_FIGURES)))
            for sample, run in enumerate(runs, 1)]

    low, high = row_values(folder, "if_offset")
    comments = header(corner, common_netlists(runs),
                      f"signoff sim signoff/laimix.toml testmode --corner {corner} --samples {SAMPLES}",
                      [f"IF output offset (IFP - IFN) before trim, {SAMPLES} fixed-seed mismatch samples.",
                       f"The run's if_offset row read {low:.3f} to {high:.3f} mV (3 sigma about the mean)."])
    write_record(target, comments, ["sample", *OFFSET_FIGURES], rows)


KINDS = {"gain": gain_record, "s11": s11_record, "offset": offset_record}


def main(arguments):
    if len(arguments) != 4 or arguments[0] not in KINDS:
        sys.exit(f"usage: datasheet_records {{{'|'.join(KINDS)}}} RUN_FOLDER CORNER RECORD")
    kind, folder, corner, target = arguments
    try:
        KINDS[kind](folder, corner, target)
    except (RecordError, ValueError) as error:
        Path(target).unlink(missing_ok=True)
        sys.exit(f"datasheet_records: {error}")


if __name__ == "__main__":
    main(sys.argv[1:])
