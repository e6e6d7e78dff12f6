# ----------------------------------------------------------------------------
# fault_record.py   model figures with the replica fault planted
# ----------------------------------------------------------------------------
"""Write doc/fault_model.rst (make fault_record): the oppoint and model
benches on a copy of the project with tests/faults/replica_quarter_load.patch
applied, beside the same benches on the project as it is."""

import pathlib
import re
import shutil
import subprocess
import sys
import textwrap
from concurrent.futures import ThreadPoolExecutor

from doc.signoff_record import commit

ROOT    = pathlib.Path(__file__).resolve().parent.parent
PATCH   = "tests/faults/replica_quarter_load.patch"
COPY    = ROOT / "build" / "fault_record"
RUNS    = [("oppoint", "ss_cold", "headroom_mv"),
           ("model", "tt", "g_load_ms"), ("model", "tt", "transistor_gain_db"),
           ("model", "tt", "direct_error_db"), ("model", "tt", "predicted_error_db"),
           ("model", "ss_cold", "g_load_ms"), ("model", "ss_cold", "transistor_gain_db"),
           ("model", "ss_cold", "direct_error_db"), ("model", "ss_cold", "predicted_error_db")]
FIGURE  = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$")


def run(command, cwd):
    result = subprocess.run(command, cwd=cwd, capture_output=True, text=True)
    if result.returncode != 0:
        raise SystemExit(f"fault_record: {' '.join(command)} failed:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return result.stdout


def bench_figures(root, bench, corner):
    out = root / "build" / "fault_runs" / f"{bench}_{corner}"
    shutil.rmtree(out, ignore_errors=True)
    # signoff sim exits 1 on a missed row, which the fault is meant to cause,
    # so the figures that the bench printed are what counts
    subprocess.run(["signoff", "sim", "signoff/laimix.toml", bench, "--corner", corner, "--samples", "0",
                    "--out", str(out)], cwd=root, capture_output=True, text=True)
    log = out / "spec" / bench / corner / "command.log"
    if not log.is_file():
        raise SystemExit(f"fault_record: {bench} at {corner} left no log under {out}")
    found = {}
    for line in log.read_text().splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def main():
    shutil.rmtree(COPY, ignore_errors=True)
    shutil.copytree(ROOT, COPY, ignore=shutil.ignore_patterns(".git", "build"))
    run(["patch", "-p1", "-i", PATCH], COPY)
    # the patch moves the drawn replica too, so the copy draws its own blocks
    run(["make", "--no-print-directory", "layout"], COPY)

    # each run is one ngspice thread, so the runs go side by side
    roots = (("design", ROOT), ("fault", COPY))
    keys = sorted({(label, bench, corner) for bench, corner, _ in RUNS for label, _ in roots})
    with ThreadPoolExecutor(max_workers=len(keys)) as pool:
        futures = {key: pool.submit(bench_figures, dict(roots)[key[0]], key[1], key[2]) for key in keys}
        cache = {key: future.result() for key, future in futures.items()}

    table = []
    for bench, corner, name in RUNS:
        values = [cache[(label, bench, corner)].get(name) for label in ("design", "fault")]
        if None in values:
            raise SystemExit(f"fault_record: {bench} printed no {name} at {corner}")
        table.append((bench, corner, name, *values))

    text = ("The replica fault's effect on the model is given in the following table, from "
            f"``make fault_record`` at commit {commit()} (all four blocks drawn and "
            "extracted, no mismatch). The design column runs the project as it is, the "
            f"fault column a copy with {PATCH} applied. This text is written by "
            "doc/fault_record.py.")
    lines = [*textwrap.wrap(text, 79), "",
             ".. list-table::", "   :header-rows: 1", "   :widths: 12 12 24 14 14", "",
             "   * - Bench", "     - Corner", "     - Figure", "     - Design", "     - Fault"]
    for bench, corner, name, design, fault in table:
        lines += [f"   * - {bench}", f"     - {corner}", f"     - {name}",
                  f"     - {design:.4g}", f"     - {fault:.4g}"]
    (ROOT / "doc" / "fault_model.rst").write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
    sys.exit(0)
