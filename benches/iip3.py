# ----------------------------------------------------------------------------
# iip3.py   two-tone IIP3 record, written and read back
# ----------------------------------------------------------------------------

import hashlib
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

from benches import twotone
from benches.record import RecordError
from benches.spice import ROOT

RECORD = "runs/iip3.md"
FENCE  = "iip3-record"
LIMIT  = -12.0      # dBm, the specification's stretch limit at tt

# files the figure depends on, fingerprinted by content
SOURCES = ("cells/*.sp", "benches/tb_twotone.sp", "benches/fixture.sp",
           "benches/twotone.py", "crossings/laimix_iip3.toml")

FIGURES = ("iip3_dbm", "im3_slope", "fundamental_slope", "floor_margin_db")
COMMAND = "signoff sim crossings/laimix_iip3.toml twotone --corner tt --schematic --out build/iip3"


class RecordFault(Exception):
    pass


# ----------------------------------------------------------------------------
# fingerprint
# ----------------------------------------------------------------------------

def fingerprint(root):
    root = Path(root)
    hashes = {}
    for pattern in SOURCES:
        paths = sorted(root.glob(pattern))
        if not paths:
            raise RecordFault(f"no file matches {pattern}")
        for path in paths:
            hashes[path.relative_to(root).as_posix()] = hashlib.sha256(path.read_bytes()).hexdigest()
    return hashes


def netlist_sections(text):
    """Each cell's part of a signoff cells file, keyed by its '* laimix' header."""
    sections, header = {}, None
    for line in text.splitlines():
        if line.startswith("* laimix"):
            header = line[2:].strip()
            if header in sections:
                raise RecordFault(f"netlist header repeated: {header}")
            sections[header] = []
        if header is not None:
            sections[header].append(line)
    if not sections:
        raise RecordFault("no '* laimix' header in the netlist")
    return {header: hashlib.sha256("\n".join(lines).encode()).hexdigest()
            for header, lines in sections.items()}


def cell_name(header):
    return header.split(",")[0].strip()


# ----------------------------------------------------------------------------
# record text
# ----------------------------------------------------------------------------

@dataclass
class Record:
    commit:     str
    dirty:      bool
    corner:     str
    conditions: str
    netlists:   dict                        # header line: sha256 of the cell's section
    levels:     list                        # (input, fundamental, lower, upper, iip3)
    figures:    dict
    hashes:     dict = field(default_factory=dict)


def render(record):
    first_if, second_if = (f / 1e6 for f in twotone.if_frequencies())
    lower, upper = (f / 1e6 for f in twotone.im3_frequencies())
    first_rf, second_rf = (f / 1e6 for f in twotone.RF_FREQUENCIES)
    lo = twotone.LO_FREQUENCY / 1e6
    state = "with uncommitted changes" if record.dirty else "clean"
    iip3 = record.figures["iip3_dbm"]
    verdict = "meets" if iip3 >= LIMIT else "misses"

    lines = [
        "# Two-tone IIP3",
        "",
        "This record is written by `make iip3` and committed with its generator",
        "(benches/iip3.py). It holds the two-tone IIP3 of the whole mixer on the",
        "schematic, with every block as transistors, at one corner. The iip3 bench",
        "reads the block in section 4 and refuses the record once any file listed",
        "there differs from its fingerprint, or once a schematic cell that signoff",
        "hands it differs from the netlist simulated here.",
        "",
        "## 1. Run",
        "",
        "The run is given in the following table.",
        "",
        "| Item | Value |",
        "|---|---|",
        f"| Commit | {record.commit} ({state}) |",
        f"| Corner | {record.conditions} |",
        f"| Netlists | {'; '.join(record.netlists)} (schematic) |",
        f"| Command | `{COMMAND}` |",
        f"| LO | {lo:g} MHz, 0.3 V peak per side from 50 ohm |",
        f"| RF tones | {first_rf:g} and {second_rf:g} MHz, equal levels, 50 ohm per side |",
        f"| IF tones | {first_if:g} and {second_if:g} MHz |",
        f"| IM3 products | {lower:g} and {upper:g} MHz |",
        "| Window | 100 ns after 400 ns of settling, coherent with every tone |",
        "",
        f"Only corner {record.corner} was run, without mismatch and without the",
        "extracted core. The floor of the IM3 bins was taken from a run with the",
        f"first tone alone at {twotone.LEVELS[-1]} dBm.",
        "",
        "## 2. Results",
        "",
        "The input level is the mean of the two tones at the RF pins (RFP - RFN into",
        "100 ohm), and the IF levels are those of IFP - IFN. Each level's IIP3 uses the",
        "worse of the two IM3 products. The figures are given in the following table.",
        "",
        f"| Input per tone (dBm) | IF fundamental (dBV) | IM3 {lower:g} MHz (dBV) "
        f"| IM3 {upper:g} MHz (dBV) | IIP3 (dBm) |",
        "|---:|---:|---:|---:|---:|",
    ]
    lines += [f"| {a:.2f} | {b:.2f} | {c:.2f} | {d:.2f} | {e:.2f} |" for a, b, c, d, e in record.levels]
    lines += [
        "",
        f"The IIP3, the lowest of the levels, is {iip3:.2f} dBm, which {verdict} the",
        f"specification's stretch limit of at least {LIMIT:g} dBm. The IM3 grows",
        f"{record.figures['im3_slope']:.2f} dB/dB and the fundamental "
        f"{record.figures['fundamental_slope']:.2f} dB/dB over these levels, and the",
        f"one-tone floor lies {record.figures['floor_margin_db']:.1f} dB under the least IM3.",
        "",
        "## 3. Fingerprint",
        "",
        "The figure depends on the files in the following table, by sha256 of their",
        "contents at the time of the run.",
        "",
        "| File | sha256 |",
        "|---|---|",
    ]
    lines += [f"| {path} | {digest} |" for path, digest in record.hashes.items()]
    lines += ["", "## 4. Machine-readable lines", "", f"```{FENCE}",
              f"commit = {record.commit}",
              f"dirty = {'yes' if record.dirty else 'no'}",
              f"corner = {record.corner}",
              f"conditions = {record.conditions}"]
    lines += [f"netlist = {digest} {header}" for header, digest in record.netlists.items()]
    lines += ["level = " + " ".join(f"{value:.4f}" for value in level) for level in record.levels]
    lines += [f"{name} = {record.figures[name]:.4f}" for name in FIGURES]
    lines += [f"sha256 = {digest} {path}" for path, digest in record.hashes.items()]
    lines += ["```", ""]
    return "\n".join(lines)


def parse(text, source=RECORD):
    block = re.search(rf"^```{FENCE}\n(.*?)^```$", text, re.MULTILINE | re.DOTALL)
    if not block:
        raise RecordFault(f"{source}: no {FENCE} block")

    fields = {"netlist": [], "level": [], "sha256": []}
    for line in block.group(1).splitlines():
        match = re.fullmatch(r"([a-z0-9_]+) = (\S.*)", line.strip())
        if not match:
            raise RecordFault(f"{source}: unparsed line: {line}")
        name, value = match.groups()
        if name in ("netlist", "level", "sha256"):
            fields[name].append(value)
        elif name in ("commit", "dirty", "corner", "conditions", *FIGURES):
            if name in fields:
                raise RecordFault(f"{source}: {name} repeated")
            fields[name] = value
        else:
            raise RecordFault(f"{source}: unknown name {name}")

    missing = [name for name in ("commit", "dirty", "corner", "conditions", *FIGURES)
               if name not in fields]
    missing += [name for name in ("netlist", "level", "sha256") if not fields[name]]
    if missing:
        raise RecordFault(f"{source}: missing {', '.join(missing)}")

    if not re.fullmatch(r"[0-9a-f]{40}", fields["commit"]):
        raise RecordFault(f"{source}: commit is not a hash: {fields['commit']}")
    if fields["dirty"] not in ("yes", "no"):
        raise RecordFault(f"{source}: dirty is neither yes nor no")

    levels = [tuple(numbers(source, "level", value, 5)) for value in fields["level"]]
    figures = {name: numbers(source, name, fields[name], 1)[0] for name in FIGURES}

    netlists = digests(source, "netlist", fields["netlist"], r"laimix\S*(?:, .+)?")
    hashes = digests(source, "sha256", fields["sha256"], r"\S+")

    return Record(commit=fields["commit"], dirty=fields["dirty"] == "yes",
                  corner=fields["corner"], conditions=fields["conditions"],
                  netlists=netlists, levels=levels, figures=figures, hashes=hashes)


def digests(source, name, values, key):
    """Lines of a sha256 and a key, as a dict from key to sha256."""
    table = {}
    for value in values:
        match = re.fullmatch(rf"([0-9a-f]{{64}}) ({key})", value)
        if not match or match.group(2) in table:
            raise RecordFault(f"{source}: bad {name} line: {value}")
        table[match.group(2)] = match.group(1)
    return table


def numbers(source, name, text, count):
    try:
        values = [float(word) for word in text.split()]
    except ValueError:
        values = []
    if len(values) != count or not all(map(math.isfinite, values)):
        raise RecordFault(f"{source}: {name} needs {count} finite numbers: {text}")
    return values


# ----------------------------------------------------------------------------
# reading
# ----------------------------------------------------------------------------

def compare_netlist(record, netlist):
    """Notes on cells handed in another view; a schematic cell that differs fails."""
    try:
        handed = netlist_sections(Path(netlist).read_text())
    except (OSError, UnicodeDecodeError) as error:
        raise RecordFault(f"{netlist}: cannot read ({error})") from None
    handed_by_cell = {cell_name(header): (header, digest) for header, digest in handed.items()}

    notes = []
    for header, digest in record.netlists.items():
        cell = cell_name(header)
        if cell not in handed_by_cell:
            raise RecordFault(f"{cell} is not in the netlist that signoff handed the bench")
        handed_header, handed_digest = handed_by_cell[cell]

        # The row is on the schematic, so an extracted view is not compared. Its
        # schematic is covered by the fingerprint of the cell files.
        if handed_header != header:
            notes.append(f"{cell} is handed as '{handed_header}', the record simulated '{header}'")
        elif handed_digest != digest:
            raise RecordFault(f"{RECORD} is stale, the netlist of {cell} differs from the one simulated; "
                              "run make iip3")
    return notes


def read(root=ROOT):
    root = Path(root)
    path = root / RECORD
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise RecordFault(f"{RECORD}: cannot read ({error}); run make iip3") from None
    record = parse(text)

    # stale by content, whatever the commit
    current = fingerprint(root)
    changed = sorted(name for name in current.keys() | record.hashes.keys()
                     if current.get(name) != record.hashes.get(name))
    if changed:
        raise RecordFault(f"{RECORD} is stale, changed since the run: {', '.join(changed)}; "
                          "run make iip3")

    worst = min(level[4] for level in record.levels)
    if abs(worst - record.figures["iip3_dbm"]) > 1e-3:
        raise RecordFault(f"{RECORD}: iip3_dbm is not the lowest level's IIP3")
    return record


def report(root=ROOT, netlist=None):
    try:
        netlist = netlist or os.environ.get("SIGNOFF_NETLIST")
        if not netlist:
            raise RecordFault("SIGNOFF_NETLIST is not set")
        record = read(root)
        notes = compare_netlist(record, netlist)
    except (RecordFault, OSError) as error:
        sys.exit(f"iip3: {error}")

    state = "with uncommitted changes" if record.dirty else "clean"
    print(f"iip3: from {RECORD}, corner {record.corner} ({record.conditions}), schematic, "
          f"commit {record.commit[:12]} ({state})")
    asked = os.environ.get("SIGNOFF_CORNER")
    if asked and asked != record.corner:
        print(f"iip3: run for corner {asked}; the record holds corner {record.corner} only")
    for note in notes:
        print(f"iip3: {note}")
    for name in FIGURES:
        print(f"{name} = {record.figures[name]:.4f}")


# ----------------------------------------------------------------------------
# writing
# ----------------------------------------------------------------------------

def git(root, *arguments):
    result = subprocess.run(["git", *arguments], cwd=root, capture_output=True, text=True)
    if result.returncode != 0:
        raise RecordFault(f"git {' '.join(arguments)}: {result.stderr.strip()}")
    return result.stdout


def run_folder(folder):
    found = sorted(Path(folder).rglob(twotone.FLOOR_FILE))
    if len(found) != 1:
        raise RecordFault(f"{folder}: expected one run holding {twotone.FLOOR_FILE}, found {len(found)}")
    return found[0].parent


def conditions(run):
    # signoff's title line, '* run at tt, 1.8 V, 27 C'
    deck = run / "run.sp"
    try:
        title = deck.read_text().splitlines()[0]
    except (OSError, IndexError):
        raise RecordFault(f"{deck}: no title line") from None
    match = re.fullmatch(r"\* run at (.+)", title.strip())
    if not match:
        raise RecordFault(f"{deck}: unexpected title line: {title}")
    return match.group(1)


def write(folder, root=ROOT):
    root = Path(root)
    run = run_folder(folder)
    try:
        netlists = netlist_sections((run / "cells.spice").read_text())
    except OSError as error:
        raise RecordFault(f"{run}: no cells file ({error})") from None
    if any(header != cell_name(header) for header in netlists):
        raise RecordFault(f"the row is on the schematic, but the run used {'; '.join(netlists)}")

    result = twotone.analyse(run)
    dirty = git(root, "status", "--porcelain", "--", ".", f":(exclude){RECORD}").strip() != ""
    record = Record(commit=git(root, "rev-parse", "HEAD").strip(), dirty=dirty,
                    corner=run.name, conditions=conditions(run), netlists=netlists,
                    levels=[(level.input_dbm, level.fundamental_dbv, level.im3_lower_dbv,
                             level.im3_upper_dbv, level.iip3_dbm) for level in result.levels],
                    figures={name: value for name, value in twotone.figures(result).items()
                             if name in FIGURES},
                    hashes=fingerprint(root))
    (root / RECORD).write_text(render(record))
    print(f"iip3: wrote {RECORD}, IIP3 {result.iip3_dbm:.2f} dBm at {run.name}")


def main():
    if len(sys.argv) == 1:
        report()
        return
    if len(sys.argv) != 3 or sys.argv[1] != "--write":
        sys.exit("usage: python3 -m benches.iip3 [--write RUN_FOLDER]")
    try:
        write(sys.argv[2])
    except (RecordFault, RecordError, ValueError) as error:
        sys.exit(f"iip3: {error}")


if __name__ == "__main__":
    main()
