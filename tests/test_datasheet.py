# ----------------------------------------------------------------------------
# test_datasheet.py   gain sweep post and datasheet record writer
# ----------------------------------------------------------------------------

import csv

import numpy as np
import pytest

from benches import datasheet_records
from benches.gainsweep_post import frequencies, sweep_gain, whole_periods
from benches.record import RecordError

CELLS = """\
* laimix_core, extracted by Magic
* laimix_replica
* laimix_lobuf
* laimix_ifbuf
.subckt laimix_core a b
.ends
"""


def sweep_file(path, rf_mhz, gain, seed=3):
    rng = np.random.default_rng(seed)
    time = np.concatenate(([0.0], np.cumsum(rng.uniform(1e-12, 8e-12, 40000))))
    time = np.append(time[time < 125e-9], 125e-9)

    rf_frequency = rf_mhz * 1e6
    lo_frequency = rf_frequency - 20e6
    rf = 4e-3 * np.cos(2 * np.pi * rf_frequency * time + 0.7)
    output = gain * 4e-3 * np.cos(2 * np.pi * 20e6 * time - 0.2)
    leakage = 30e-3 * np.cos(2 * np.pi * lo_frequency * time)

    columns = [time, 0.45 + rf / 2, 0.45 - rf / 2,
               1.1 + (output + leakage) / 2, 1.1 - (output - leakage) / 2]
    np.savetxt(path, np.column_stack(columns), fmt="%.9e", header="time rfp rfn ifp ifn", comments=" ")
    return path


def read_written(path):
    lines = path.read_text().splitlines()
    comments = [line for line in lines if line.startswith("#")]
    rows = list(csv.DictReader(line for line in lines if not line.startswith("#")))
    return comments, rows


# ----------------------------------------------------------------------------
# gain sweep post
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("rf_mhz, gain", [(610, 4.0), (1430, 2.0), (400, 8.0)])
def test_sweep_gain_known_answer(tmp_path, rf_mhz, gain):
    path = sweep_file(tmp_path / f"gainsweep_{rf_mhz}.txt", rf_mhz, gain)
    assert sweep_gain(path, rf_mhz) == pytest.approx(20 * np.log10(gain), abs=0.02)


def test_deck_sweep_keeps_whole_periods():
    sweep = frequencies()
    assert {610, 1400, 1430} <= set(sweep)
    for rf_mhz in sweep:
        whole_periods(rf_mhz * 1e6)
        whole_periods(rf_mhz * 1e6 - 20e6)


@pytest.mark.parametrize("frequency", [611e6, 1398e6, 1425e6])
def test_refuses_partial_periods(frequency):
    with pytest.raises(ValueError):
        whole_periods(frequency)


def test_sweep_gain_missing_record(tmp_path):
    with pytest.raises(RecordError):
        sweep_gain(tmp_path / "gainsweep_610.txt", 610)


def test_sweep_gain_truncated_record(tmp_path):
    path = sweep_file(tmp_path / "gainsweep_610.txt", 610, 4.0)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[: len(lines) // 2]) + "\n")
    with pytest.raises(RecordError):
        sweep_gain(path, 610)


@pytest.mark.parametrize("text", [
    "foreach frequency 610 1430\nforeach frequency 800\n",
    "foreach frequency 610 1430.5\n",
    "foreach frequency 610 610\n",
    "foreach band 610 1430\n",
])
def test_refuses_garbled_sweep_line(tmp_path, text):
    deck = tmp_path / "deck.sp"
    deck.write_text(text)
    with pytest.raises(RecordError):
        frequencies(deck)


# ----------------------------------------------------------------------------
# record writer
# ----------------------------------------------------------------------------

def gain_run(folder, corner="tt", drop=None, garble=None, text="nan"):
    run = folder / "spec" / "gainsweep" / corner
    run.mkdir(parents=True)
    (run / "cells.spice").write_text(CELLS)
    lines = []
    for index, rf_mhz in enumerate(frequencies()):
        name = f"gain_{rf_mhz}_db"
        if name == drop:
            continue
        value = text if name == garble else f"{10 + index * 0.5:.4f}"
        lines.append(f"{name} = {value}")
    (run / "post.log").write_text("\n".join(lines) + "\n")
    return run


def test_gain_record_known_answer(tmp_path):
    gain_run(tmp_path)
    target = tmp_path / "gain_tt.csv"
    datasheet_records.gain_record(tmp_path, "tt", target)

    comments, rows = read_written(target)
    assert "# Corner tt." in comments
    assert "# Netlist: extracted core." in comments
    assert any(line.startswith("# Commit ") for line in comments)
    assert [int(row["rf_mhz"]) for row in rows] == frequencies()
    assert [float(row["gain_db"]) for row in rows] == [10 + index * 0.5 for index in range(len(rows))]


def test_gain_record_schematic_core(tmp_path):
    run = gain_run(tmp_path)
    (run / "cells.spice").write_text(CELLS.replace(", extracted by Magic", ""))
    target = tmp_path / "gain_tt.csv"
    datasheet_records.gain_record(tmp_path, "tt", target)
    assert "# Netlist: schematic." in read_written(target)[0]


@pytest.mark.parametrize("drop, garble, text", [
    ("gain_1430_db", None, ""),
    (None, "gain_610_db", "nan"),
    (None, "gain_610_db", "1.2.3"),
    (None, "gain_610_db", "12.1 dB"),
])
def test_gain_record_refuses_missing_or_garbled(tmp_path, drop, garble, text):
    gain_run(tmp_path, drop=drop, garble=garble, text=text)
    target = tmp_path / "gain_tt.csv"
    with pytest.raises(SystemExit):
        datasheet_records.main(["gain", str(tmp_path), "tt", str(target)])
    assert not target.exists()


def test_gain_record_refuses_missing_netlist(tmp_path):
    run = gain_run(tmp_path)
    (run / "cells.spice").write_text(".subckt laimix_core a b\n.ends\n")
    with pytest.raises(RecordError):
        datasheet_records.gain_record(tmp_path, "tt", tmp_path / "gain_tt.csv")


def offset_run(folder, skip=None):
    for sample in range(1, datasheet_records.SAMPLES + 1):
        run = folder / "spec" / "testmode" / f"ss_cold_sample_{sample}"
        run.mkdir(parents=True)
        if sample == skip:
            continue
        (run / "cells.spice").write_text(CELLS + f"* ss_cold sample {sample}\n")
        (run / "command.log").write_text(
            f"offset_lopol0_mv = {sample * 0.5}\noffset_lopol1_mv = {-sample * 0.25}\n"
            f"offset_worst_mv = {sample * 0.5}\npredicted_gain_db = 25.5\n")
    (folder / "spec" / "values.csv").write_text(
        "row,where,value,unit,netlist\n"
        'if_offset,"ss_cold, 3sigma of 30 samples",-19.9,mV,schematic\n'
        'if_offset,"ss_cold, 3sigma of 30 samples",16.9,mV,schematic\n')


def test_offset_record_known_answer(tmp_path):
    offset_run(tmp_path)
    target = tmp_path / "offset_ss_cold.csv"
    datasheet_records.offset_record(tmp_path, "ss_cold", target)

    comments, rows = read_written(target)
    assert len(rows) == 30
    assert float(rows[5]["offset_worst_mv"]) == 3.0
    assert float(rows[5]["offset_lopol1_mv"]) == -1.5
    assert any("-19.900 to 16.900 mV" in line for line in comments)


def test_offset_record_refuses_missing_sample(tmp_path):
    offset_run(tmp_path, skip=17)
    with pytest.raises(RecordError, match="sample_17"):
        datasheet_records.offset_record(tmp_path, "ss_cold", tmp_path / "offset_ss_cold.csv")


def s11_run(folder, corner="tt"):
    run = folder / "spec" / "s11sweep" / corner
    run.mkdir(parents=True)
    (run / "cells.spice").write_text(CELLS)
    sweeps = {0: np.linspace(400e6, 1600e6, 121), 1: np.linspace(608e6, 614e6, 7),
              2: np.linspace(1395e6, 1400e6, 6), 3: np.linspace(1427e6, 1432e6, 6)}
    for polarity in (0, 1):
        for sweep, frequency in sweeps.items():
            s11 = -20 - frequency / 1e9 - polarity
            np.savetxt(run / f"s11sweep_{polarity}_{sweep}.txt", np.column_stack([frequency, s11]),
                       fmt="%.8e", header="frequency s11", comments=" ")
    return run


def test_s11_record_merges_grid_and_bands(tmp_path):
    s11_run(tmp_path)
    target = tmp_path / "s11_tt.csv"
    datasheet_records.s11_record(tmp_path, "tt", target)

    rows = {float(row["frequency_mhz"]): row for row in read_written(target)[1]}
    assert len(rows) == 121 + 7 + 6 + 6 - 3
    assert float(rows[1430]["s11_lopol0_db"]) == pytest.approx(-21.43)
    assert float(rows[1398]["s11_lopol1_db"]) == pytest.approx(-22.398)


def test_s11_record_refuses_missing_sweep(tmp_path):
    run = s11_run(tmp_path)
    (run / "s11sweep_1_2.txt").unlink()
    with pytest.raises(RecordError):
        datasheet_records.s11_record(tmp_path, "tt", tmp_path / "s11_tt.csv")


def test_extraction_names_every_drawn_block():
    names = [f"{block}, extracted by Magic" for block in datasheet_records.BLOCKS]
    assert datasheet_records.extraction(names) == "four extracted blocks"
    assert datasheet_records.extraction([names[0], "laimix_replica"]) == "extracted core"
    assert datasheet_records.extraction(["laimix_core", "laimix_lobuf, extracted by Magic"]) == "extracted lobuf"
    assert datasheet_records.extraction(["laimix_core"]) == "schematic"
