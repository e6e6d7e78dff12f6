# ----------------------------------------------------------------------------
# spice.py   ngspice runs for the command benches
# ----------------------------------------------------------------------------

import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent

# control lines of a deck that writes wrdata records
RECORDING = """set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8"""

VALUE = re.compile(r"^\s*([A-Za-z_][\w]*)\s*=\s*([-+0-9.eE]+)\s*$")


class SimulationError(Exception):
    pass


def environment():
    """Header, netlist and run folder that signoff hands a command bench."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SimulationError(f"not set: {', '.join(missing)}")
    return [pathlib.Path(os.environ[name]) for name in names]


def deck_head(title, files):
    """Title line and includes of a bench deck."""
    return "\n".join([title, *(f".include {path}" for path in files), ""])


# schematics of each top cell's blocks, children first, and its top-level file
BLOCK_FILES = ("laimix_input.sp", "laimix_quad.sp", "laimix_load.sp", "laimix_core.sp",
               "laimix_replica.sp", "laimix_lobuf.sp", "laimix_ifbuf.sp")
IR_BLOCK_FILES = ("laimix_input_iq.sp", "laimix_quad_iq.sp", "laimix_load_iq.sp", "laimix_core_iq.sp",
                  "laimix_replica.sp", "laimix_lobuf.sp", "laimix_lobuf_iq.sp", "laimix_ifpoly_iq.sp")
DESIGNS = {
    "laimix":    (BLOCK_FILES, "laimix.sp"),
    "laimix_ir": (IR_BLOCK_FILES, "laimix_ir.sp"),
}

SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE | re.MULTILINE)


def missing_blocks(netlist, blocks=BLOCK_FILES):
    """Schematic files of the blocks that signoff's netlist does not hold.

    A configuration of one drawn block hands a bench that block alone, so
    the others come from their schematics; a file is left out once the
    netlist defines any subcircuit that the file defines."""
    supplied = {name.lower() for name in SUBCKT.findall(pathlib.Path(netlist).read_text())}
    files = []
    for name in blocks:
        path = ROOT / "cells" / name
        defined = {cell.lower() for cell in SUBCKT.findall(path.read_text())}
        if not defined:
            raise SimulationError(f"{name}: no subcircuit")
        if not defined & supplied:
            files.append(path)
    return files


def mixer_files(design="laimix"):
    """Models, cells and top level of a deck that holds a top cell."""
    header, netlist, _ = environment()
    blocks, top = DESIGNS[design]
    return [header, netlist, *missing_blocks(netlist, blocks), ROOT / "cells" / top]


def preamble(title, design="laimix"):
    """Title, models and cells of a bench deck, with a top cell's top level."""
    return deck_head(title, [*mixer_files(design), ROOT / "benches" / "fixture.sp"])


def replay_preamble(title):
    """Title, models and replay devices of a companion deck, with no mixer.

    The replay devices take their own mismatch draws here, so a sampled
    mixer deck draws the same whether or not its nets are replayed."""
    header, _, _ = environment()
    return deck_head(title, [header, ROOT / "benches" / "replay.sp", ROOT / "benches" / "probes.sp"])


def replay_nets():
    """Replay net and the mixer node it copies, from benches/copies.sp."""
    nets = {}
    for line in (ROOT / "benches" / "copies.sp").read_text().splitlines():
        match = re.match(r"^B\w+\s+(c_\w+)\s+0\s+V=v\(([\w.]+)\)\s*$", line)
        if match:
            nets[match.group(1)] = match.group(2)
        elif line.strip() and not line.startswith("*"):
            raise SimulationError(f"copies.sp: unparsed line: {line}")
    if not nets:
        raise SimulationError("copies.sp: no replay nets")
    return nets


def replay_subckt_models():
    """Kit model of every replay subcircuit of benches/replay.sp."""
    models, current = {}, None
    for line in (ROOT / "benches" / "replay.sp").read_text().splitlines():
        fields = line.split()
        if fields[:1] == [".subckt"]:
            current = fields[1]
        elif fields[:1] == ["XM"] and current:
            models[current] = fields[5]
    return models


def replay_models():
    """Kit model of every replay instance of benches/probes.sp, by instance name."""
    models = replay_subckt_models()
    instances = {}
    for line in (ROOT / "benches" / "probes.sp").read_text().splitlines():
        fields = line.split()
        if fields and fields[0].upper().startswith("XR"):
            if fields[-1] not in models:
                raise SimulationError(f"probes.sp: {fields[0]} uses unknown {fields[-1]}")
            instances[fields[0].lower()] = models[fields[-1]]
    return instances


def replay_quantity(device, name, subckt=None):
    """ngspice vector of one quantity of a replay instance, such as gm or vdsat.

    An instance of the deck's own, outside probes.sp, names its subckt."""
    models = replay_models() if subckt is None else {device: replay_subckt_models().get(subckt)}
    if not models.get(device):
        raise SimulationError(f"no replay instance {device}")
    return f"@m.{device}.xm.m{models[device]}[{name}]"


def dc_sources(voltages):
    """One DC source a replay net."""
    return "\n".join(f"VR_{net} {net} 0 {value:.9g}" for net, value in voltages.items())


def pwl_sources(time, waveforms):
    """One piecewise-linear source a replay net, from a recorded transient."""
    lines = []
    for net, values in waveforms.items():
        points = [f"{t:.6e} {v:.6e}" for t, v in zip(time, values)]
        lines.append(f"VR_{net} {net} 0 pwl(")
        for start in range(0, len(points), 8):
            lines.append("+ " + " ".join(points[start:start + 8]))
        lines.append("+ )")
    return "\n".join(lines)


def start(name, deck):
    """Write a deck into the run folder and start ngspice on it."""
    _, _, folder = environment()
    (folder / f"{name}.sp").write_text(deck)
    with open(folder / f"{name}.log", "w") as log:
        return subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder,
                                stdout=log, stderr=subprocess.STDOUT, text=True)


def finish(name, process):
    """Wait for a started run; return the values it printed."""
    _, _, folder = environment()
    code = process.wait()
    log = (folder / f"{name}.log").read_text()
    errors = [line for line in log.splitlines()
              if re.search(r"\berror\b", line, re.IGNORECASE)]
    if code != 0 or errors:
        raise SimulationError(f"{name}: ngspice failed: "
                              + ("; ".join(errors[:3]) or f"exit {code}"))
    values = {}
    for line in log.splitlines():
        match = VALUE.match(line)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    return values


def run(name, deck):
    """Run one deck in the run folder; return the values it printed."""
    return finish(name, start(name, deck))


def run_side_by_side(decks):
    """Run several decks at once, one single-threaded ngspice each; return
    each one's values by name. Every run is waited for before any failure
    is raised, so none is left running."""
    processes = {name: start(name, deck) for name, deck in decks.items()}
    results, failures = {}, []
    for name, process in processes.items():
        try:
            results[name] = finish(name, process)
        except SimulationError as error:
            failures.append(str(error))
    if failures:
        raise SimulationError("; ".join(failures))
    return results


def require(values, names, deck):
    """The named values, or a SimulationError naming what is missing."""
    missing = [name for name in names if name not in values]
    if missing:
        raise SimulationError(f"{deck}: no value for {', '.join(missing)}")
    return [values[name] for name in names]


def report(figures):
    """Print each figure as 'name = value', the form signoff reads."""
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def entry(name, main):
    """Run a bench's main; any failure is a message and exit 1, never a figure."""
    try:
        main()
    except Exception as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)
