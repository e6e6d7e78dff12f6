# ----------------------------------------------------------------------------
# replay_record.py   IF offset samples with and without the replay
# ----------------------------------------------------------------------------
"""Write runs/replay_independence.md from a run of crossings/laimix_replay.toml
(make replay_record): the IF offset of every mismatch sample, read from the
test-mode bench with its replay deck and without it."""

import pathlib
import re
import sys

SAMPLES = 30
CORNER  = "ss_cold"
FIGURE  = "offset_worst_mv"


def sample_value(folder, bench, sample):
    log = folder / "spec" / bench / f"{CORNER}_sample_{sample}" / "command.log"
    if not log.is_file():
        raise SystemExit(f"replay_record: missing {log}")
    for line in log.read_text().splitlines():
        match = re.match(rf"^{FIGURE} = (\S+)$", line)
        if match:
            return float(match.group(1))
    raise SystemExit(f"replay_record: no {FIGURE} in {log}")


def main():
    folder, target, netlist = pathlib.Path(sys.argv[1]), pathlib.Path(sys.argv[2]), sys.argv[3]
    rows = []
    for sample in range(1, SAMPLES + 1):
        rows.append((sample, sample_value(folder, "testmode", sample),
                     sample_value(folder, "testmode_circuit", sample)))
    differ = [row for row in rows if row[1] != row[2]]

    lines = ["# IF offset with and without the replay", "",
             f"Written by make replay_record ({netlist}, {CORNER}, {SAMPLES} mismatch samples).",
             "The test-mode bench runs the mixer deck first and its replay devices in a",
             "companion deck, so the mixer draws the same in both runs. The replay devices",
             "carry their own draws, which only the replay figures (delta_ps,",
             "switching_factor_db, predicted_gain_db) see.", "",
             f"Samples that differ: {len(differ)} of {SAMPLES}.", "",
             "| sample | with replay (mV) | without replay (mV) |",
             "|---:|---:|---:|"]
    lines += [f"| {sample} | {with_replay:.6g} | {without:.6g} |" for sample, with_replay, without in rows]
    target.write_text("\n".join(lines) + "\n")
    if differ:
        raise SystemExit(f"replay_record: {len(differ)} samples differ")


if __name__ == "__main__":
    main()
