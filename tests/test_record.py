# ----------------------------------------------------------------------------
# test_record.py   wrdata reader and mixer_post end to end
# ----------------------------------------------------------------------------

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from benches.record import RecordError, read_record

ROOT = Path(__file__).resolve().parents[1]

GOOD = """\
 time v(rfp) rfn
 0.000000e+00  4.500000e-01  4.400000e-01
 1.000000e-12  4.510000e-01  4.390000e-01
 3.000000e-12  4.520000e-01  4.380000e-01
"""


def write(folder, text, name="record.txt"):
    path = folder / name
    path.write_text(text)
    return path


# ----------------------------------------------------------------------------
# reader
# ----------------------------------------------------------------------------

def test_reads_columns_by_name(tmp_path):
    record = read_record(write(tmp_path, GOOD), ["time", "rfn", "rfp"])
    assert list(record) == ["time", "rfn", "rfp"]
    np.testing.assert_array_equal(record["time"], [0.0, 1e-12, 3e-12])
    np.testing.assert_array_equal(record["rfp"], [0.45, 0.451, 0.452])
    np.testing.assert_array_equal(record["rfn"], [0.44, 0.439, 0.438])


def test_refuses_missing_file(tmp_path):
    with pytest.raises(RecordError):
        read_record(tmp_path / "absent.txt", ["time"])


@pytest.mark.parametrize("text", ["", "\n\n", " time v(rfp) rfn\n", "0.0 1.0 2.0\n1.0 1.0 2.0\n"])
def test_refuses_empty_or_headless(tmp_path, text):
    with pytest.raises(RecordError):
        read_record(write(tmp_path, text), ["time", "rfp"])


def test_refuses_missing_name(tmp_path):
    with pytest.raises(RecordError, match="ifp"):
        read_record(write(tmp_path, GOOD), ["time", "rfp", "ifp"])


@pytest.mark.parametrize("old, new", [
    ("4.510000e-01", "4.51O000e-01"),
    ("4.510000e-01", "nan"),
    ("4.510000e-01", "inf"),
    ("  4.510000e-01", ""),
    ("3.000000e-12", "0.500000e-12"),
    ("3.000000e-12", "1.000000e-12"),
])
def test_refuses_garbled_row(tmp_path, old, new):
    with pytest.raises(RecordError):
        read_record(write(tmp_path, GOOD.replace(old, new)), ["time", "rfp", "rfn"])


# ----------------------------------------------------------------------------
# mixer_post
# ----------------------------------------------------------------------------

COLUMNS = "time rfp rfn ifp ifn ia1 ia2 ib1 ib2 hcgp hcgn ha1 ha2 hb1 hb2"
EDGE = 50e-12
PAIR_CURRENT = 0.6e-3


def mixer_file(path, rf_frequency, gain, seed, drift=0.0):
    """A record as long as the mixer bench's, 225 ns; with drift the IF
    amplitude grows by that fraction over the run, as if VBL were still moving."""
    rng = np.random.default_rng(seed)
    time = np.concatenate(([0.0], np.cumsum(rng.uniform(1e-12, 8e-12, 60000))))
    time = time[time <= 225e-9]

    rf = 10e-3 * np.cos(2 * np.pi * rf_frequency * time)
    output = gain * (1 + drift * time / time[-1]) * 10e-3 * np.cos(2 * np.pi * 20e6 * time + 0.4)

    # complementary trapezoids, so the pair current is constant
    lo_frequency = rf_frequency - 20e6
    phase = (time * lo_frequency + 0.25) % 1.0 - 0.25
    depth = np.minimum(phase, 0.5 - phase) / lo_frequency
    current_a = PAIR_CURRENT * np.clip(0.5 + depth / EDGE, 0, 1)
    current_b = PAIR_CURRENT - current_a

    # switch headroom is low only while the switch carries little current
    headroom_a = np.where(current_a > PAIR_CURRENT / 2, 0.18, 0.02)
    headroom_b = np.where(current_b > PAIR_CURRENT / 2, 0.18, 0.02)
    cg_ripple = 0.03 * np.cos(4 * np.pi * lo_frequency * time)

    columns = [time, 0.45 + rf / 2, 0.45 - rf / 2, 1.1 + output / 2, 1.1 - output / 2,
               current_a, current_b, current_b, current_a,
               0.15 + cg_ripple, 0.16 - cg_ripple,
               headroom_a, headroom_b, headroom_b, headroom_a]
    np.savetxt(path, np.column_stack(columns), fmt="%.9e", header=COLUMNS, comments=" ")


def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "-m", "benches.mixer_post"], cwd=ROOT,
                          env=environment, capture_output=True, text=True, timeout=60)


def test_mixer_post_end_to_end(tmp_path):
    mixer_file(tmp_path / "mixer_1430.txt", 1430e6, 4.0, seed=5)
    mixer_file(tmp_path / "mixer_611.txt", 611e6, 3.0, seed=6)
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr

    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    assert len(figures) == 14
    assert figures["gain_1430_db"] == pytest.approx(20 * np.log10(4.0), abs=0.02)
    assert figures["gain_1430_settling_db"] == pytest.approx(0.0, abs=0.01)
    assert figures["gain_611_settling_db"] == pytest.approx(0.0, abs=0.01)
    assert figures["gain_611_minus_1430_db"] == pytest.approx(20 * np.log10(3.0 / 4.0), abs=0.02)
    assert figures["delta_ps"] == pytest.approx(0.8 * EDGE * 1e12, abs=1.0)
    assert figures["both_off_ps"] == pytest.approx(0.0, abs=1.0)
    assert figures["headroom_cg_mv"] == pytest.approx(120.0, abs=0.5)
    assert figures["headroom_switch_611_mv"] == pytest.approx(180.0, abs=0.5)


def test_mixer_post_refuses_unsettled_gain(tmp_path):
    # 4 % over 225 ns is about 0.15 dB between the last two 100 ns windows
    mixer_file(tmp_path / "mixer_1430.txt", 1430e6, 4.0, seed=5, drift=0.04)
    mixer_file(tmp_path / "mixer_611.txt", 611e6, 3.0, seed=6)
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "1430 MHz moved" in result.stderr


def test_mixer_post_missing_file(tmp_path):
    mixer_file(tmp_path / "mixer_1430.txt", 1430e6, 4.0, seed=5)
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "mixer_611.txt" in result.stderr
