# ------------------------------------------------------------------------------------------
# test_plots.py
# Datasheet plots: inputs read, plots drawn, failures
# ------------------------------------------------------------------------------------------
import json
import os
import struct
import sys

import numpy as np
import pytest

from conftest import CASES, ROOT

sys.path.insert(0, os.path.join(ROOT, "tools"))

import plots  # noqa: E402
from signoff_build import BuildError  # noqa: E402

BUILD = os.path.join(CASES, "sheet")
SPEC = os.path.join(BUILD, "mdac", "spec")
RESIDUE_TT = os.path.join(SPEC, "residue", "tt", "run.log")


def png_size(path):
    with open(path, "rb") as f:
        head = f.read(24)
    assert head[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", head[16:24])


def edited(tmp_path, old, new):
    with open(RESIDUE_TT) as f:
        text = f.read()
    assert old in text
    path = tmp_path / "run.log"
    path.write_text(text.replace(old, new))
    return str(path)


# Residue log
def test_residue_points_known():
    points = plots.residue_points(RESIDUE_TT)
    assert points[:, 0] == pytest.approx([0.24, 0.48, 0.84])
    assert points[:, 1] == pytest.approx([-1, 0, 1])
    assert points[:, 3] == pytest.approx([0.011, 0.1, 0.254])
    assert points[:, 4] == pytest.approx([0.011, -0.1, 0.254], abs=1e-6)


def test_residue_corners_tt_first():
    runs = plots.residue_runs(SPEC)
    assert list(runs) == ["tt", "ss_cold"]
    assert runs["ss_cold"][0][:, 4] == pytest.approx([-0.02, 0.05, 0.3], abs=1e-6)
    assert runs["tt"][1] == "extracted"


def test_residue_missing_log_fails(tmp_path):
    with pytest.raises(BuildError, match="missing"):
        plots.residue_points(str(tmp_path / "run.log"))


def test_residue_garbled_log_fails():
    with pytest.raises(BuildError, match="garbled point line"):
        plots.residue_points(os.path.join(CASES, "residue_garbled.log"))


@pytest.mark.parametrize("old, new, message", [
    ("point 2 vin", "point 4 vin", "point 4 where point 2 was due"),
    ("vres 0.4199 ", "vres 0.4198 ", "prints err_mv"),
    ("d 1 vres 0.840254", "d -1 vres 0.840254", "prints err_mv"),
    ("err_max_mv = 2.54", "err_max_mv = 1.27", "not the largest"),
    ("err_max_mv", "err_last_mv", "no line 'err_max_mv"),
    ("d 0 vres", "d 2 vres", "out of range"),
])
def test_residue_inconsistent_log_fails(tmp_path, old, new, message):
    with pytest.raises(BuildError, match=message):
        plots.residue_points(edited(tmp_path, old, new))


# Loop gain
def bode(path, t_of_f):
    f = np.logspace(1, np.log10(2e9), 417)
    t = t_of_f(f)
    np.savetxt(path, np.column_stack([f, t.real, t.imag]))


def test_crossover_one_pole():
    f = np.logspace(1, 9, 401)
    fc, margin = plots.crossover(f, 10e6 / (1j * f))
    assert fc == pytest.approx(10e6, rel=1e-6)
    assert margin == pytest.approx(90.0, abs=1e-6)


def test_crossover_two_poles():
    # |T| = 1 where u^2 (1 + u^2) = 1, u = f/fc0; the margin is 90 - atan(u).
    f = np.logspace(1, 9, 401)
    u = np.sqrt((np.sqrt(5) - 1) / 2)
    fc, margin = plots.crossover(f, 10e6 / (1j * f) / (1 + 1j * f / 10e6))
    assert fc == pytest.approx(u * 10e6, rel=2e-3)
    assert margin == pytest.approx(90 - np.degrees(np.arctan(u)), abs=0.2)


def test_loop_gain_file(tmp_path):
    folder = tmp_path / "mdac" / "spec" / "doublet" / "tt"
    folder.mkdir(parents=True)
    bode(folder / "doublet_t1.txt", lambda f: 47.8e6 / (1j * f))
    (folder / "cells.spice").write_text("* The cells of bench doublet\n* ota, extracted by Magic\n")
    data = plots.loop_gain(str(tmp_path / "mdac" / "spec"))
    assert data["fc"] == pytest.approx(47.8e6, rel=1e-6)
    assert data["tag"] == "extracted"


@pytest.mark.parametrize("columns, t_of_f, message", [
    (2, lambda f: 1e7 / (1j * f), "expected at least 100 rows of 3"),
    (3, lambda f: 0.5 / (1 + 0 * f), "does not cross unity"),
])
def test_loop_gain_garbled_fails(tmp_path, columns, t_of_f, message):
    path = tmp_path / "doublet_t1.txt"
    bode(path, t_of_f)
    if columns == 2:
        np.savetxt(path, np.loadtxt(path)[:, :2])
    with pytest.raises(BuildError, match=message):
        data = plots.table_file(str(path), 3, 100)
        plots.crossover(data[:, 0], data[:, 1] + 1j * data[:, 2])


# Settling
def settle_folder(tmp_path, last_ns):
    folder = tmp_path / "mdac" / "spec" / "settle" / "tt"
    folder.mkdir(parents=True)
    t = plots.P2_START + np.linspace(0, last_ns, 300) * 1e-9
    np.savetxt(folder / "settle_step.txt", np.column_stack([t, 0.84 - 0.59 * np.exp(-t / 5e-9)]))
    (folder / "run.sp").write_text("* run at tt\nBvk vk 0 V=0.84\n")
    (folder / "cells.spice").write_text("* The cells of bench settle\n* ota, extracted by Magic\n")
    return str(tmp_path / "mdac" / "spec")


def test_settle_step_known(tmp_path):
    data = plots.settle_step(settle_folder(tmp_path, 100))
    assert data["vin"] == 0.84
    assert data["ideal"] == pytest.approx(0.84)
    assert len(data["t"]) == 300


@pytest.mark.parametrize("last_ns, message", [(40, "sampling instant"),
                                              (40000, "outside the first 100 ns")])
def test_settle_step_of_another_span_fails(tmp_path, last_ns, message):
    with pytest.raises(BuildError, match=message):
        plots.settle_step(settle_folder(tmp_path, last_ns))


# Mismatch
def test_mismatch_known():
    data = plots.mismatch(SPEC)
    assert data["corner"] == "ss_cold"
    assert list(data["samples"]) == [1, 2]
    assert data["samples"][1]["offset_hi_mv"] == pytest.approx(-7.5)
    assert data["samples"][1]["offset_lo_mv"] == pytest.approx(6.5)
    assert data["samples"][2]["offset_hi_mv"] == pytest.approx(13.5)
    assert data["samples"][2]["gain_err_pct"] == pytest.approx(0.061)


def test_mismatch_sample_without_a_figure_fails(tmp_path):
    folder = tmp_path / "mc" / "ss_cold_sample_1"
    folder.mkdir(parents=True)
    with open(os.path.join(SPEC, "mc", "ss_cold_sample_1", "command.log")) as f:
        text = f.read()
    (folder / "command.log").write_text(text.replace("thr_lo_v = 0.471500\n", ""))
    with pytest.raises(BuildError, match="thr_lo_v"):
        plots.mismatch(str(tmp_path))


# Whole plots
def test_missing_spectrum_fails_and_names_the_option(tmp_path):
    with pytest.raises(BuildError, match="--plots"):
        plots.make(BUILD, str(tmp_path), "the test run", ["residue_error", "model_spectrum"])
    assert not list(tmp_path.glob("*.png"))


def test_plots_drawn_and_named(tmp_path):
    written = plots.make(BUILD, str(tmp_path), "the test run",
                         ["residue_transfer", "residue_error", "mismatch"])
    for path in written.values():
        assert png_size(path) == (640, 400)
    with open(tmp_path / "plots.json") as f:
        listing = json.load(f)
    assert listing["run"] == "the test run"
    assert listing["plots"]["mismatch"] == {"file": "mismatch.png", "source": "the test run"}


def test_command_line_fails_with_a_message(tmp_path):
    with pytest.raises(SystemExit) as stop:
        plots.main([BUILD, str(tmp_path), "--run", "the test run", "--plots", "loop_gain"])
    assert "doublet_t1.txt is missing" in str(stop.value.code)
    assert not list(tmp_path.glob("*.png"))
