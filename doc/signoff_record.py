# ----------------------------------------------------------------------------
# signoff_record.py   figures of a sign-off run, kept for the datasheet
# ----------------------------------------------------------------------------
"""Write runs/signoff/figures.csv and runs/signoff/rows.csv from the last
sign-off runs in build/signoff (make signoff_record, after make signoff).

figures.csv holds every figure that a bench printed at a nominal corner,
rows.csv every row as signoff judged it. Both name the commit and the
netlists of the run."""

import csv
import pathlib
import re
import subprocess
import sys

ROOT    = pathlib.Path(__file__).resolve().parent.parent
RUNS    = ("laimix", "laimix_core")
CORNERS = ("tt", "ss_cold", "ff_hot")
LOGS    = ("run.log", "post.log", "command.log")
INPUTS  = ("cells", "benches", "model", "signoff", "layout", "Makefile", "runs/iip3.md",
           "runs/datasheet/offset_ss_cold.csv")
FIGURE  = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$")


def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                          capture_output=True, text=True, check=True).stdout.strip()
    # only the run's own inputs count; records and documents change after it
    dirty = subprocess.run(["git", "status", "--porcelain", "--", *INPUTS], cwd=ROOT,
                           capture_output=True, text=True, check=True).stdout.strip()
    return f"{head}{' with uncommitted changes to its inputs' if dirty else ''}"


def netlists(folder):
    cells = sorted(folder.glob("spec/*/tt/cells.spice"))
    if not cells:
        raise SystemExit(f"signoff_record: no cells file under {folder}")
    names = [line[2:].strip() for line in cells[0].read_text().splitlines() if line.startswith("* laimix")]
    return "; ".join(names)


def bench_figures(folder):
    rows = []
    for bench in sorted(path for path in (folder / "spec").iterdir() if path.is_dir()):
        for corner in CORNERS:
            run = bench / corner
            if not run.is_dir():
                continue
            found = {}
            for name in LOGS:
                log = run / name
                if log.is_file():
                    for line in log.read_text(errors="replace").splitlines():
                        match = FIGURE.match(line)
                        if match:
                            found[match.group(1)] = match.group(2)
            if not found:
                raise SystemExit(f"signoff_record: {run} printed no figure")
            rows += [(bench.name, corner, name, value) for name, value in found.items()]
    return rows


def main():
    target = ROOT / "runs" / "signoff"
    target.mkdir(parents=True, exist_ok=True)
    stamp = commit()
    figures, rows = [], []
    for name in RUNS:
        folder = ROOT / "build" / "signoff" / name
        values = folder / "spec" / "values.csv"
        if not values.is_file():
            raise SystemExit(f"signoff_record: {values} is missing; run make signoff first")
        with values.open() as handle:
            rows += [[name, *row] for row in csv.reader(handle)][1:]
        figures += [(name, *row) for row in bench_figures(folder)]

    heading = [f"# Written by make signoff_record from build/signoff; a generated file, committed with its generator",
               f"# Commit: {stamp}",
               f"# Netlists of laimix: {netlists(ROOT / 'build' / 'signoff' / 'laimix')}"]
    for path, header, body in ((target / "figures.csv", ["run", "bench", "corner", "figure", "value"], figures),
                               (target / "rows.csv", ["run", "row", "where", "value", "unit", "netlist"], rows)):
        with path.open("w", newline="") as handle:
            handle.write("\n".join(heading) + "\n")
            writer = csv.writer(handle, lineterminator="\n")
            writer.writerow(header)
            writer.writerows(body)
    print(f"signoff_record: {len(figures)} figures, {len(rows)} rows at {stamp}", file=sys.stderr)


if __name__ == "__main__":
    main()
