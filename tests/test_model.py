# ------------------------------------------------------------------------------------------
# test_model.py
# Stage model and pipeline against known answers
# ------------------------------------------------------------------------------------------
import os
import shutil
import subprocess
import sys
from dataclasses import replace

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


# Bench measurements
def shuffled(*arrays):
    order = np.random.default_rng(11).permutation(len(arrays[0]))
    return [np.asarray(a)[order] for a in arrays]


# The curve bends either way beyond 60 mV from VCM, where the fit must not look.
@pytest.mark.parametrize("bend", [5e-3, -5e-3])
def test_gain_is_the_inverse_slope_near_vcm(bend):
    out = np.linspace(0.2, 0.9, 141)
    vd = 20e-6 + (out - VSUM) / 2000.0 + bend * np.clip(np.abs(out - VCM) - 0.06, 0, None)
    levels, volts, gain = bench.vd_curve(*shuffled(out, vd))
    assert gain == pytest.approx(2000.0, rel=1e-6)
    assert np.all(np.diff(levels) > 0)
    assert np.allclose(volts, vd, rtol=0, atol=1e-15)


def test_falling_vd_gives_a_negative_gain_that_the_stage_refuses():
    out = np.linspace(0.2, 0.9, 141)
    _, _, gain = bench.vd_curve(out, -(out - VSUM) / 2000.0)
    assert gain == pytest.approx(-2000.0, rel=1e-6)
    with pytest.raises(ModelError):
        Stage(gain=gain)


def test_gain_needs_points_near_vcm():
    out = np.array([0.2, 0.3, 0.45, 0.7, 0.8])
    with pytest.raises(ModelError):
        bench.vd_curve(out, out / 2000.0)


def noise_vectors(densities, top=1e10, points=2001):
    """A noise run with flat densities (V/sqrt(Hz)) from 0 to top, named as ngspice names them."""
    frequency = np.linspace(0.0, top, points)
    vectors = {"frequency": frequency.astype(complex)}
    total = 0.0
    for name, density in densities.items():
        vectors[name] = np.full(points, density, dtype=complex)
        if not any(name.startswith(other + "_") for other in densities):
            total += density ** 2
    vectors["onoise_spectrum"] = np.full(points, np.sqrt(total), dtype=complex)
    return frequency, vectors


P1_DEVICES = {
    "onoise_m.xdut.xota.mp1": 3e-9,                 # op-amp device
    "onoise_m.xdut.xota.mp1_id": 3e-9,              # its own part, counted once
    "onoise_r.xdut.xbias.r1": 4e-9,                 # bias device
    "onoise_m.xdut.xcapdac.msw": 100e-9,            # switch, not the op-amp's share
}


@pytest.mark.parametrize("gain", [2.0, 4.0])
def test_noise_terms_have_known_size(gain):
    f1, v1 = noise_vectors(P1_DEVICES)
    f2, v2 = noise_vectors({"onoise_m.xdut.xota.mp1": 6e-9, "onoise_r.xload.r2": 8e-9})
    ktc, p1, p2 = bench.noise_figures(f1, v1, f2, v2, 3e-12, 27.0, gain)
    assert ktc == pytest.approx(np.sqrt(1.380649e-23 * 300.15 / 3e-12), rel=1e-9)
    assert p1 == pytest.approx(5e-9 * np.sqrt(1e10), rel=1e-9)
    assert p2 == pytest.approx(10e-9 * np.sqrt(1e10) / gain, rel=1e-9)


def test_p2_noise_is_divided_not_multiplied_by_the_gain():
    f, v = noise_vectors({"onoise_m.xdut.xota.mp1": 1e-9})
    _, _, low = bench.noise_figures(f, v, f, v, 3e-12, 27.0, 2.0)
    _, _, high = bench.noise_figures(f, v, f, v, 3e-12, 27.0, 4.0)
    assert low == pytest.approx(2 * high, rel=1e-12)


def test_noise_without_the_opamp_fails():
    f, v = noise_vectors({"onoise_m.xdut.xcapdac.msw": 1e-9})
    with pytest.raises(ModelError):
        bench.noise_figures(f, v, f, v, 3e-12, 27.0, 2.0)


@pytest.mark.parametrize("error", [0.2e-3, -0.35e-3])
@pytest.mark.parametrize("stage", [Stage(), Stage(gain=800.0, beta=0.45, tau=8e-9)],
                         ids=["ideal", "finite"])
def test_offset_has_its_sign(stage, error):
    vres_zero = VSUM + error
    offset = bench.offset_of(stage, vres_zero)
    assert offset == pytest.approx(error, abs=1e-12)
    _, fitted = replace(stage, offset=offset).residue(np.array([0.245]), d=np.array([-1]))
    assert fitted[0] == pytest.approx(vres_zero, abs=1e-12)


def test_offset_input_is_a_zero_step():
    _, vres = Stage(gain=800.0, tau=8e-9).residue(np.array([0.245]), d=np.array([-1]))
    assert vres[0] == pytest.approx(VSUM, abs=1e-12)
