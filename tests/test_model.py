# ------------------------------------------------------------------------------------------
# test_model.py
# Stage model and pipeline against known answers
# ------------------------------------------------------------------------------------------
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

from conftest import CASES, ROOT
from bugle.model import (VCM, VREF, VSUM, ModelError, Pipeline, Stage, coherent_sine, correct,
                         ideal_word, sndr_db)
from bugle.raw import RawError, read_raw

sys.path.insert(0, os.path.join(ROOT, "benches"))
import model as bench  # noqa: E402

VIN = np.linspace(0.245, 0.835, 60)


def ideal(vin, d):
    return VCM + 2 * (vin - VCM) - d * VREF


# Stage
def test_ideal_stage_is_exact():
    d, vres = Stage().residue(VIN)
    assert np.array_equal(d, np.where(VIN > 0.615, 1, np.where(VIN < 0.465, -1, 0)))
    assert np.max(np.abs(vres - ideal(VIN, d))) < 1e-15


def test_finite_gain_pulls_towards_vsum():
    stage = Stage(gain=1000.0, beta=0.5)
    d, vres = stage.residue(VIN)
    target = ideal(VIN, d)
    expected = VSUM + (target - VSUM) / (1 + 1 / 500.0)
    assert np.allclose(vres, expected, rtol=0, atol=1e-12)
    away = np.abs(target - VSUM) > 1e-3
    assert np.all(np.sign(vres - target)[away] == -np.sign(target - VSUM)[away])


def test_vd_curve_matches_plain_gain():
    levels = np.linspace(0.2, 0.9, 8)
    curve = Stage(gain=2000.0, vd_levels=tuple(levels), vd_volts=tuple((levels - 0.1) / 2000.0))
    _, with_curve = curve.residue(VIN)
    _, with_gain = Stage(gain=2000.0).residue(VIN)
    assert np.max(np.abs(with_curve - with_gain)) < 1e-12


def test_ratio_error_sets_gain():
    d, vres = Stage(cs_over_cf=1.01).residue(VIN)
    seg = d == 1
    slope = np.polyfit(VIN[seg], vres[seg], 1)[0]
    assert slope == pytest.approx(2.01, abs=1e-9)


def test_offset_and_slow_term_have_their_sign_and_size():
    d, vres = Stage(offset=-0.2e-3).residue(VIN)
    assert np.allclose(vres - ideal(VIN, d), -0.2e-3, atol=1e-12)
    d, vres = Stage(slow_levels=(0.2, 0.9), slow_share=(1e-3, 1e-3)).residue(VIN)
    assert np.allclose(vres - ideal(VIN, d), 1e-3 * (ideal(VIN, d) - VSUM), atol=1e-12)


def test_settling_leaves_the_step_times_exp():
    d, vres = Stage(tau=10e-9, t_amp=48e-9).residue(VIN)
    target = ideal(VIN, d)
    assert np.allclose(vres - target, -(target - VSUM) * np.exp(-4.8), atol=1e-12)


def test_noise_is_input_referred():
    stage = Stage(noise_in=100e-6)
    rng = np.random.default_rng(3)
    vin = np.full(20000, 0.5)
    _, vres = stage.residue(vin, d=np.zeros(len(vin)), noise=rng.normal(0, 100e-6, len(vin)))
    assert np.std(vres) == pytest.approx(200e-6, rel=0.03)


def test_comparator_offset_moves_threshold():
    stage = Stage(off_hi=0.010, off_lo=-0.020)
    assert stage.decide(0.620) == 0 and stage.decide(0.626) == 1
    assert stage.decide(0.450) == 0 and stage.decide(0.444) == -1


@pytest.mark.parametrize("bad", [dict(gain=float("nan")), dict(beta=0.0), dict(tau=-1.0),
                                 dict(slow_levels=(0.3, 0.2), slow_share=(0.0, 0.0)),
                                 dict(vd_levels=(0.3,), vd_volts=())])
def test_bad_parameter_fails(bad):
    with pytest.raises(ModelError):
        Stage(**bad)


# Pipeline
def test_ideal_pipeline_is_ideal_quantiser():
    lsb = 2 * VREF / 1024
    centres = VCM - VREF + lsb * (np.arange(1024) + 0.5)
    vin = (centres[:, None] + lsb * np.linspace(-0.45, 0.45, 7)[None, :]).ravel()
    _, _, words = Pipeline().convert(vin)
    assert np.array_equal(words, ideal_word(vin))


def test_ideal_pipeline_sndr():
    _, _, words = Pipeline().convert(coherent_sine(4096, 1021))
    assert sndr_db(words, 1021) == pytest.approx(61.96, abs=0.1)


def test_offsets_inside_redundancy_change_nothing():
    vin = coherent_sine(4096, 1021)
    rng = np.random.default_rng(5)
    stages = [Stage(off_hi=h, off_lo=l) for h, l in rng.uniform(-0.07, 0.07, (8, 2))]
    _, _, words = Pipeline(stages=stages).convert(vin)
    assert np.array_equal(words, ideal_word(vin))


def test_offset_outside_redundancy_shows():
    vin = coherent_sine(4096, 1021)
    stages = [Stage(off_hi=0.1)] + [Stage() for _ in range(7)]
    _, _, words = Pipeline(stages=stages).convert(vin)
    assert np.max(np.abs(words - ideal_word(vin))) > 10


def test_correction_weights():
    codes = np.array([[1, -1, 0, 0, 0, 0, 0, 0]])
    assert correct(codes, np.array([2]))[0] == 2 * 256 + 0 * 128 + sum(2 ** k for k in range(1, 7)) + 2


# Bench inputs
def test_points_parse_and_fail_when_short():
    text = "\n".join(f"point {k} vin 0.{k:03d} d 1 vres 0.5 err_mv 0.1" for k in range(1, 27))
    assert bench.parse_points(text).shape == (26, 3)
    with pytest.raises(ModelError):
        bench.parse_points("\n".join(text.splitlines()[:25]))


def test_table_fails_on_garbled_file(tmp_path):
    path = tmp_path / "vd.txt"
    path.write_text("0.2 0.2 1e-4\n0.3 nan 1e-4\n")
    with pytest.raises((ModelError, ValueError)):
        bench.table(str(path), 3, 2)
    with pytest.raises(OSError):
        bench.table(str(tmp_path / "missing.txt"), 3, 2)


def test_raw_reader_gives_kt_over_c(tmp_path):
    shutil.copy(os.path.join(CASES, "rc_noise.sp"), tmp_path)
    subprocess.run(["ngspice", "-b", "rc_noise.sp"], cwd=tmp_path, check=True, capture_output=True)
    path = str(tmp_path / "rc_noise.raw")
    vectors = read_raw(path)
    frequency = vectors["frequency"].real
    total = np.sqrt(bench.integrate(frequency, np.abs(vectors["onoise_spectrum"]) ** 2))
    assert total == pytest.approx(np.sqrt(1.380649e-23 * 300.15 / 1e-12), rel=0.01)
    assert "onoise_r1" in bench.device_vectors(vectors)
    cut = tmp_path / "cut.raw"
    cut.write_bytes(open(path, "rb").read()[:-8])
    with pytest.raises(RawError):
        read_raw(str(cut))


# Long records
def test_code_density_of_ideal_and_broken_pipelines():
    sys.path.insert(0, os.path.join(ROOT, "tools"))
    import model_records
    ideal_records = model_records.code_density(Stage())
    assert ideal_records["dnl_max_lsb"] < 0.01 and ideal_records["inl_max_lsb"] < 0.01
    assert ideal_records["missing_codes"] == 0
    assert model_records.code_density(Stage(off_hi=0.1))["missing_codes"] > 0
