# ----------------------------------------------------------------------------
# test_model_bench.py   readers of the model bench
# ----------------------------------------------------------------------------

import pytest

from benches import model_bench
from benches.spice import SimulationError

NOISE_LOG = """
No. of Data Rows : 1
frequency = 2.00000000e+07
inoise_spectrum = 1.0e-09
onoise.m.xdut.xcore.x0.msky130_fd_pr__nfet_01v8 = 3.0e-09
onoise.m.xdut.xcore.x0.msky130_fd_pr__nfet_01v8.id = 2.9e-09
onoise.m.xdut.xcore.x1.msky130_fd_pr__pfet_01v8_lvt = 4.0e-09
onoise.m.xdut.xper.xif.xfp.msky130_fd_pr__nfet_01v8_lvt = 1.0e-09
onoise_r.xdut.xper.xrep.xcg_res.x0.rbody = 1.0e-10
onoise_rsrfp = 2.0e-09
onoise_rsrfp_thermal = 2.0e-09
onoise_rsrfn = 2.0e-09
onoise_spectrum = {total}
"""


def noise_log(total):
    return NOISE_LOG.format(total=total)


# ----------------------------------------------------------------------------
# noise
# ----------------------------------------------------------------------------

def test_noise_groups_by_block():
    total = (9 + 16 + 1 + 0.01 + 4 + 4) ** 0.5 * 1e-9
    groups = model_bench.noise_groups(model_bench.noise_contributions(noise_log(total), 0))
    assert groups["input_stage"] == pytest.approx(9e-18)
    assert groups["loads"] == pytest.approx(16e-18)
    assert groups["if_stage"] == pytest.approx(1e-18)
    assert groups["poly"] == pytest.approx(1e-20)
    assert groups["source"] == pytest.approx(8e-18)


def test_noise_groups_refuse_a_missing_block():
    # a total larger than its parts means a contribution was not read
    with pytest.raises(SimulationError):
        model_bench.noise_groups(model_bench.noise_contributions(noise_log(1e-8), 0))


def test_noise_contributions_refuse_a_missing_print():
    with pytest.raises(SimulationError):
        model_bench.noise_contributions(noise_log(6e-9), 1)
    with pytest.raises(SimulationError):
        model_bench.noise_contributions("frequency = 2e7\nonoise_rsrfp = 1e-9\n", 0)


# ----------------------------------------------------------------------------
# transistor samples
# ----------------------------------------------------------------------------

def sample_record(path, count=30, garble=False):
    lines = ["# written by a test", "sample,offset_lopol0_mv,offset_lopol1_mv,offset_worst_mv,predicted_gain_db"]
    for index in range(count):
        offset = -3.0 if index % 2 else 5.0
        lines.append(f"{index + 1},{offset},0.0,{offset},{20.0 + index * 0.1}")
    if garble:
        lines[5] = "4,1.0,2.0,x,20.3"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_transistor_samples_read(tmp_path):
    offsets, gains = model_bench.transistor_samples(sample_record(tmp_path / "offset.csv"))
    assert offsets.mean() == pytest.approx(1e-3)
    assert gains.min() == pytest.approx(20.0)
    assert gains.max() == pytest.approx(22.9)


@pytest.mark.parametrize("count, garble", [(29, False), (30, True)])
def test_transistor_samples_refuse_bad_records(tmp_path, count, garble):
    with pytest.raises(SimulationError):
        model_bench.transistor_samples(sample_record(tmp_path / "offset.csv", count, garble))


def test_transistor_samples_refuse_missing_record(tmp_path):
    with pytest.raises(SimulationError):
        model_bench.transistor_samples(tmp_path / "absent.csv")


# ----------------------------------------------------------------------------
# matching constants
# ----------------------------------------------------------------------------

def test_matching_constants_from_header(tmp_path):
    models = tmp_path / "models_global.spice"
    models.write_text(".param\n+ sw_mm_vth0_sky130_fd_pr__nfet_01v8 = 3.356e-03 ;  Nmos VT\n")
    header = tmp_path / "header.spice"
    header.write_text(f".param mismatch_factor=2\n.include {models}\n")
    assert model_bench.matching_constants(header) == {"sky130_fd_pr__nfet_01v8": pytest.approx(6.712e-3)}

    header.write_text(f".include {models}\n")
    with pytest.raises(SimulationError):
        model_bench.matching_constants(header)


# ----------------------------------------------------------------------------
# datasheet table
# ----------------------------------------------------------------------------

def test_results_table_follows_its_record():
    from doc import results_table
    results_table.main(["--check"])
