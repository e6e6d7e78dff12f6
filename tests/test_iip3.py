# ----------------------------------------------------------------------------
# test_iip3.py   IIP3 record: good, stale, garbled and missing
# ----------------------------------------------------------------------------

import shutil
from pathlib import Path

import pytest

from benches import iip3

ROOT = Path(__file__).resolve().parent.parent

NETLIST = """* The cells of bench iip3
* laimix_core
.subckt laimix_core RFP RFN VBN VBCG GP GN OUTP OUTN VBL VDD VSS
.ends laimix_core
* laimix_replica
.subckt laimix_replica IREF VBN VBCG VBO VBL VDD VSS
.ends laimix_replica
"""

LEVELS = [(-40.02, -29.81, -82.60, -83.10, -13.62),
          (-34.02, -23.75, -64.50, -64.90, -13.65),
          (-28.01, -17.62, -46.30, -46.60, -13.67)]


@pytest.fixture
def root(tmp_path):
    for pattern in iip3.SOURCES:
        for path in ROOT.glob(pattern):
            copy = tmp_path / path.relative_to(ROOT)
            copy.parent.mkdir(parents=True, exist_ok=True)
            shutil.copyfile(path, copy)
    (tmp_path / "runs").mkdir()
    (tmp_path / "cells.spice").write_text(NETLIST)

    record = iip3.Record(commit="0123456789abcdef0123456789abcdef01234567", dirty=False,
                         corner="tt", conditions="tt, 1.8 V, 27 C",
                         netlists=iip3.netlist_sections(NETLIST),
                         levels=LEVELS,
                         figures={"iip3_dbm": -13.67, "im3_slope": 2.99,
                                  "fundamental_slope": 1.01, "floor_margin_db": 31.5},
                         hashes=iip3.fingerprint(tmp_path))
    (tmp_path / iip3.RECORD).write_text(iip3.render(record))
    return tmp_path


def report(root):
    iip3.report(root, root / "cells.spice")


def refused(root, capsys, match):
    with pytest.raises(SystemExit) as stop:
        report(root)
    assert stop.value.code not in (0, None)
    assert match in str(stop.value.code)
    assert "=" not in capsys.readouterr().out


# ----------------------------------------------------------------------------
# good record
# ----------------------------------------------------------------------------

def test_good_record_prints_figures(root, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "ss_cold")
    report(root)
    out = capsys.readouterr().out
    assert "iip3_dbm = -13.6700" in out
    assert "im3_slope = 2.9900" in out
    assert "corner tt" in out
    assert "run for corner ss_cold" in out


def test_extracted_core_is_noted(root, capsys):
    netlist = root / "cells.spice"
    netlist.write_text(NETLIST.replace("* laimix_core\n", "* laimix_core, extracted by Magic\n"))
    report(root)
    out = capsys.readouterr().out
    assert "laimix_core is handed as 'laimix_core, extracted by Magic'" in out
    assert "iip3_dbm = -13.6700" in out


def test_round_trip(root):
    record = iip3.read(root)
    assert record.levels == LEVELS
    assert record.hashes == iip3.fingerprint(root)
    assert not record.dirty


def test_commit_does_not_judge_staleness(root):
    path = root / iip3.RECORD
    path.write_text(path.read_text().replace("0123456789abcdef", "fedcba9876543210"))
    iip3.read(root)


# ----------------------------------------------------------------------------
# stale record
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["cells/laimix_load.sp", "benches/tb_twotone.sp",
                                  "benches/twotone.py", "benches/fixture.sp"])
def test_changed_file_is_stale(root, capsys, name):
    with (root / name).open("a") as handle:
        handle.write("\n")
    refused(root, capsys, name)


def test_changed_schematic_netlist_is_stale(root, capsys):
    netlist = root / "cells.spice"
    netlist.write_text(NETLIST.replace(".ends laimix_replica", "R1 VBL VSS 1meg\n.ends laimix_replica"))
    refused(root, capsys, "netlist of laimix_replica differs")


def test_cell_missing_from_netlist_fails(root, capsys):
    netlist = root / "cells.spice"
    netlist.write_text(NETLIST.split("* laimix_replica")[0])
    refused(root, capsys, "laimix_replica is not in the netlist")


def test_netlist_not_set_fails(root, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(SystemExit) as stop:
        iip3.report(root)
    assert "SIGNOFF_NETLIST" in str(stop.value.code)
    assert "=" not in capsys.readouterr().out


def test_added_cell_is_stale(root, capsys):
    (root / "cells" / "laimix_extra.sp").write_text("* extra\n")
    refused(root, capsys, "cells/laimix_extra.sp")


def test_removed_file_is_stale(root, capsys):
    (root / "cells" / "laimix_quad.sp").unlink()
    refused(root, capsys, "cells/laimix_quad.sp")


# ----------------------------------------------------------------------------
# garbled and missing record
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("old, new, match", [
    ("iip3_dbm = -13.6700", "iip3_dbm = -13.6x00", "iip3_dbm"),
    ("iip3_dbm = -13.6700", "iip3_dbm = -10.0000", "lowest level"),
    ("im3_slope = 2.9900\n", "", "missing im3_slope"),
    ("level = -40.0200", "level = -40.0200 7", "level"),
    ("dirty = no", "dirty = maybe", "dirty"),
    ("corner = tt", "corner: tt", "unparsed"),
    ("sha256 = ", "sha256 = 0", "bad sha256 line"),
    ("netlist = ", "netlist = 0", "bad netlist line"),
    ("```iip3-record", "```text", "no iip3-record block"),
])
def test_garbled_record_fails(root, capsys, old, new, match):
    path = root / iip3.RECORD
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    refused(root, capsys, match)


def test_missing_record_fails(root, capsys):
    (root / iip3.RECORD).unlink()
    refused(root, capsys, "cannot read")
