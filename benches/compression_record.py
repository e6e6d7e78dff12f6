# ----------------------------------------------------------------------------
# compression_record.py   input 1 dB compression point from a level sweep
# ----------------------------------------------------------------------------
"""Write runs/compression.md from a run of crossings/laimix_compression.toml
(make compression): the conversion gain at 1.43 GHz against the available
source power at each corner, and the input 1 dB compression point, read
where the gain over the source has fallen 1 dB below its value at the
lowest level. The record is a generated file, committed with this script."""

import math
import pathlib
import re
import sys

CORNERS   = ("tt", "ss_cold", "ff_hot")
FIGURES   = ("gain_source_db", "gain_pin_db", "divider_db", "settling_db", "stop_ns")
RUN       = re.compile(r"^(?P<corner>[a-z_]+?)_pin_(?P<level>-?[0-9.]+)(_[a-z]+_[-+0-9.e]+)*$")
FIGURE    = re.compile(r"^([a-z][a-z0-9_]*) = ([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)$")
SMALL_SIGNAL_MAX_DBM = -30.0   # the lowest level must be this small or smaller


class CompressionError(Exception):
    pass


def run_figures(log):
    found = {}
    for line in log.read_text(errors="replace").splitlines():
        match = FIGURE.match(line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise CompressionError(f"{log}: no {', '.join(missing)}")
    return found


def sweeps(folders):
    """Figures of every run under the folders, by corner and level (dBm)."""
    result = {}
    runs = []
    for folder in folders:
        bench = folder / "spec" / "compression"
        if not bench.is_dir():
            raise CompressionError(f"{bench} is missing")
        runs += sorted(bench.iterdir())
    for run in runs:
        match = RUN.match(run.name)
        if not match:
            raise CompressionError(f"{run}: not a corner and level")
        log = run / "post.log"
        if not log.is_file():
            raise CompressionError(f"{log} is missing")
        levels = result.setdefault(match["corner"], {})
        if float(match["level"]) in levels:
            raise CompressionError(f"{run}: a second run of {match['corner']} at {match['level']} dBm")
        levels[float(match["level"])] = run_figures(log)
    return result


def compression_point(levels, gains):
    """Input level where the gain first falls 1 dB below the gain at the
    lowest level, by linear interpolation between the two levels about it."""
    pairs = sorted(zip(levels, gains))
    if len(pairs) < 3:
        raise CompressionError("fewer than three levels")
    if pairs[0][0] > SMALL_SIGNAL_MAX_DBM:
        raise CompressionError(f"lowest level {pairs[0][0]} dBm is above {SMALL_SIGNAL_MAX_DBM} dBm")
    reference = pairs[0][1]
    for (low, low_gain), (high, high_gain) in zip(pairs, pairs[1:]):
        low_drop, high_drop = reference - low_gain, reference - high_gain
        if high_drop >= 1.0 > low_drop:
            return low + (1.0 - low_drop) / (high_drop - low_drop) * (high - low)
    raise CompressionError(f"the gain never falls 1 dB below {reference:.2f} dB "
                           f"up to {pairs[-1][0]} dBm")


def main():
    target, netlist, command = pathlib.Path(sys.argv[1]), sys.argv[2], sys.argv[3]
    folders = [pathlib.Path(folder) for folder in sys.argv[4:]]
    try:
        data = sweeps(folders)
        missing = [corner for corner in CORNERS if corner not in data]
        if missing:
            raise CompressionError(f"no runs at {', '.join(missing)}")
        points = {}
        for corner in CORNERS:
            levels = sorted(data[corner])
            points[corner] = compression_point(
                levels, [data[corner][level]["gain_source_db"] for level in levels])
    except CompressionError as error:
        raise SystemExit(f"compression_record: {error}")

    worst = min(points, key=points.get)
    stops = {corner: max(run["stop_ns"] for run in data[corner].values()) for corner in CORNERS}
    lines = [
        "# Input 1 dB compression at 1.43 GHz", "",
        "Written by benches/compression_record.py, which make compression runs, from",
        "runs of benches/tb_compression.sp; a generated file, committed with its generator.", "",
        "## 1. Run", "",
        "| Item | Value |", "|---|---|",
        f"| Commands | {command} |",
        f"| Netlists | {netlist} |",
        "| Figures | transistors, every block as its netlist above, no mismatch |",
        "| RF | 1430 MHz, one tone, available power from 50 ohm per side (100 ohm differential) |",
        "| LO | 1410 MHz, 0.3 V peak per side from 50 ohm |",
        "| Window | the last 100 ns of the run; the 100 ns before must agree within 0.05 dB |",
        "| Run length | " + ", ".join(f"{corner} {stops[corner]:g} ns" for corner in CORNERS) + " |",
        "",
        "The gain over the source is the IF tone over the differential source tone",
        "(EMF); the gain over the pins is the IF tone over RFP - RFN, as in the",
        "mixer bench. The input 1 dB compression point is the available power at",
        "which the gain over the source falls 1 dB below its value at the lowest",
        "level, interpolated linearly in dB between the two levels about it.", "",
        "## 2. Compression points", "",
        "| Corner | Input P1dB (dBm, available) | Gain over the pins at the lowest level (dB) |",
        "|---|---:|---:|",
    ]
    for corner in CORNERS:
        lowest = min(data[corner])
        lines.append(f"| {corner} | {points[corner]:.1f} | {data[corner][lowest]['gain_pin_db']:.2f} |")
    lines += ["",
              f"The datasheet quotes the worst corner: an input 1 dB compression point of "
              f"{points[worst]:.1f} dBm at {worst} (transistors).", "",
              "## 3. Levels", ""]
    for corner in CORNERS:
        levels = sorted(data[corner])
        reference = data[corner][levels[0]]["gain_source_db"]
        lines += [f"### {corner}", "",
                  "| Available power (dBm) | Gain over source (dB) | Compression (dB) "
                  "| Gain over pins (dB) | Pins over source (dB) | Settling (dB) |",
                  "|---:|---:|---:|---:|---:|---:|"]
        for level in levels:
            run = data[corner][level]
            lines.append(f"| {level:g} | {run['gain_source_db']:.3f} | "
                         f"{reference - run['gain_source_db']:.3f} | {run['gain_pin_db']:.3f} | "
                         f"{run['divider_db']:.3f} | {run['settling_db']:.4f} |")
        lines.append("")
    target.write_text("\n".join(lines))


if __name__ == "__main__":
    main()
