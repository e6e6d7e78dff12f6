# ----------------------------------------------------------------------------
# test_compression.py   compression point and the compression record
# ----------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import pytest

from benches.compression_record import CompressionError, compression_point

ROOT = Path(__file__).resolve().parents[1]


def test_point_interpolates_between_levels():
    # 0.5 dB down at -20 dBm and 1.5 dB down at -10 dBm: 1 dB at -15 dBm
    assert compression_point([-40, -20, -10], [10.0, 9.5, 8.5]) == pytest.approx(-15.0)


def test_point_after_expansion():
    # the gain rises first, as the mixer's does near -20 dBm
    assert compression_point([-40, -20, -10, -5], [10.0, 10.9, 9.5, 8.0]) == pytest.approx(-25 / 3)


def test_point_refuses_a_sweep_that_never_compresses():
    with pytest.raises(CompressionError):
        compression_point([-40, -30, -20], [10.0, 9.9, 9.8])


def test_point_refuses_a_high_lowest_level():
    with pytest.raises(CompressionError):
        compression_point([-20, -10, -5], [10.0, 9.0, 8.0])


def post_log(folder, corner, level, gain):
    run = folder / "spec" / "compression" / f"{corner}_pin_{level:.1f}"
    run.mkdir(parents=True)
    (run / "post.log").write_text(f"gain_source_db = {gain}\ngain_pin_db = {gain + 6}\n"
                                  f"divider_db = -6.0\nsettling_db = 0.001\nstop_ns = 425\n")


def test_record_from_runs(tmp_path):
    for corner, shift in (("tt", 0.0), ("ss_cold", 5.0), ("ff_hot", -3.0)):
        for level, drop in ((-40, 0.0), (-20, 0.5), (-10, 1.5)):
            post_log(tmp_path, corner, level, 10.0 + shift - drop)
    target = tmp_path / "compression.md"
    subprocess.run([sys.executable, str(ROOT / "benches/compression_record.py"), str(target),
                    "laimix_core", "signoff sim ...", str(tmp_path)], check=True, cwd=ROOT)
    text = target.read_text()
    assert "| tt | -15.0 |" in text
    assert "worst corner" in text


def test_record_refuses_a_missing_figure(tmp_path):
    for corner in ("tt", "ss_cold", "ff_hot"):
        for level in (-40, -20, -10):
            post_log(tmp_path, corner, level, 10.0 + level / 100)
    (tmp_path / "spec/compression/tt_pin_-20.0/post.log").write_text("gain_source_db = 9.8\n")
    result = subprocess.run([sys.executable, str(ROOT / "benches/compression_record.py"),
                             str(tmp_path / "out.md"), "laimix_core", "signoff sim ...", str(tmp_path)],
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode != 0
    assert "no gain_pin_db" in result.stderr


def test_record_refuses_a_level_run_twice(tmp_path):
    first, second = tmp_path / "first", tmp_path / "second"
    for corner in ("tt", "ss_cold", "ff_hot"):
        for level in (-40, -20, -10):
            post_log(first, corner, level, 10.0 + level / 10)
    post_log(second, "tt", -20, 9.0)
    result = subprocess.run([sys.executable, str(ROOT / "benches/compression_record.py"),
                             str(tmp_path / "out.md"), "laimix_core", "signoff sim ...",
                             str(first), str(second)], capture_output=True, text=True, cwd=ROOT)
    assert result.returncode != 0
    assert "a second run" in result.stderr
