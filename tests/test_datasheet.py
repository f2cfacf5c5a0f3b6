# ------------------------------------------------------------------------------------------
# test_datasheet.py
# Datasheet tables: figures, tags, missing figures, template
# ------------------------------------------------------------------------------------------
import json
import os
import shutil
import sys

import pytest

from conftest import CASES, ROOT

sys.path.insert(0, os.path.join(ROOT, "tools"))

import datasheet  # noqa: E402
from signoff_build import BuildError, load_config, netlist_tag, run_folder  # noqa: E402

BUILD = os.path.join(CASES, "sheet")
STAGE = os.path.join(BUILD, "mdac")
CONFIG = load_config(os.path.join(CASES, "sheet_mdac.toml"))


def row(lines, name):
    found = [line for line in lines if line.startswith(f"| {name} |")]
    assert len(found) == 1
    return [cell.strip() for cell in found[0].strip("|").split(" | ")]


def note(lines, cell):
    mark = cell.split()[-1]
    found = [line for line in lines if line.startswith(mark + " ")]
    assert len(found) == 1
    return found[0]


# Run folders, named as signoff names them
@pytest.mark.parametrize("where, folder", [
    ("tt", "tt"),
    ("ss_cold sample 3", "ss_cold_sample_3"),
    ("ss_bcs temp=85.0", "ss_bcs_temp_85.0"),
    ("ss_bcs temp=-40.0", "ss_bcs_temp_-40.0"),
    ("ff_hot vdd=1.08", "ff_hot_vdd_1.08"),
])
def test_run_folder_of_a_point(where, folder):
    assert run_folder("spec", "p1_loop", where) == os.path.join("spec", "p1_loop", folder)


# Rows
def test_rows_known():
    lines = datasheet.rows_table(CONFIG, STAGE)
    assert lines[0] == "| Row | Parameter | Limit | tt | ss_cold | Sign-off |"
    assert row(lines, "residue_error") == [
        "residue_error", "largest \\|VRES - ideal\\| at the end of amplify (`residue.err_max_mv`)",
        "<= 0.55 mV", "0.254 E", "0.3 E", "met"]
    assert row(lines, "gain_error_mc")[4] == "0.061 E, worst of 2"
    assert row(lines, "dc_gain_stretch")[2] == ">= 85 dB (stretch)"
    assert row(lines, "dc_gain_stretch")[-1] == "not measured (stretch)"


def test_missing_figure_is_a_dash_with_its_reason_never_zero():
    lines = datasheet.rows_table(CONFIG, STAGE)
    cells = row(lines, "cmp_valid")
    assert cells[3] == "0 S"
    assert cells[4].startswith("– [")
    assert "cmp_t printed no q_invalid at ss_cold" in note(lines, cells[4])
    assert cells[-1] == "not met"
    noise = row(lines, "input_noise")
    assert noise[3].startswith("– [") and noise[-1] == "not measured, pending"
    assert "Pending: the model bench is not built yet." in note(lines, noise[3])
    assert "set at tt only: noise at typical" in note(lines, noise[4])


def test_worst_follows_the_limit():
    assert datasheet.worst([0.02, 0.061, 0.03], {"name": "a", "max": 0.1}) == 0.061
    assert datasheet.worst([0.061, 0.02, 0.03], {"name": "a", "max": 0.1}) == 0.061
    assert datasheet.worst([100.7, 94.6, 97.9], {"name": "b", "min": 75}) == 94.6
    assert datasheet.worst([94.6, 100.7], {"name": "b", "min": 75}) == 94.6
    with pytest.raises(BuildError):
        datasheet.worst([1.0], {"name": "c"})


@pytest.mark.parametrize("old, new, message", [
    ("0.254", "0.2x4", "not a number"),
    ("residue_error,tt,", "residue_error,ss_cold,", "a second time"),
    ("row,where,value", "row,corner,value", "no row, where and value columns"),
])
def test_garbled_values_fail(tmp_path, old, new, message):
    shutil.copytree(STAGE, tmp_path / "mdac")
    path = tmp_path / "mdac" / "spec" / "values.csv"
    path.write_text(path.read_text().replace(old, new))
    with pytest.raises(BuildError, match=message):
        datasheet.rows_table(CONFIG, str(tmp_path / "mdac"))


@pytest.mark.parametrize("missing", ["report.json", "spec/values.csv",
                                     "spec/residue/tt/cells.spice"])
def test_missing_input_fails(tmp_path, missing):
    shutil.copytree(STAGE, tmp_path / "mdac")
    os.remove(tmp_path / "mdac" / missing)
    with pytest.raises(BuildError, match="missing"):
        datasheet.rows_table(CONFIG, str(tmp_path / "mdac"))


# Netlist tags
def test_netlist_tags():
    spec = os.path.join(STAGE, "spec")
    assert netlist_tag(spec, "residue", "tt") == "extracted"
    assert netlist_tag(spec, "mc", "ss_cold sample 2") == "extracted"
    assert netlist_tag(spec, "cmp_t", "tt") == "schematic"
    assert netlist_tag(spec, "model", "tt") == "model"


def test_foreign_netlist_fails(tmp_path):
    folder = tmp_path / "residue" / "tt"
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text(".subckt ota a b\n.ends\n")
    with pytest.raises(BuildError, match="not a run's cell netlist"):
        netlist_tag(str(tmp_path), "residue", "tt")


# Currents, area, unmet rows
def test_currents_known():
    lines = datasheet.currents_table(CONFIG, STAGE)
    assert row(lines, "VREFP")[1:3] == ["0.0008 E", "0.01 E"]
    assert row(lines, "VDD")[1] == "0.9735 E"
    ladder = row(lines, "VRLP")
    assert ladder[1].startswith("– [") and "holds no irlp_ua line" in note(lines, ladder[1])
    assert "did not run at this corner" in note(lines, ladder[2])
    assert row(lines, "IBIAS")[1:3] == ["10", "10"]


def test_area_known():
    lines = datasheet.area_table(CONFIG, BUILD)
    assert row(lines, "Op-amp core area")[1] == "74945 um2 (0.0749 mm2)"
    assert row(lines, "Op-amp core: LVS against cells/ota.sp")[1] == "33 devices and 9 ports match (pass)"
    extraction = row(lines, "Op-amp core: Extraction (capacitance only)")[1]
    assert extraction.startswith("– [") and "no pex result" in note(lines, extraction)
    assert row(lines, "Blocks not drawn")[1] == "ladder"


def test_area_of_two_drawn_blocks():
    # The core's ratio, 74945 um2 over cells/ota.sp's device area, carries the undrawn blocks;
    # the stage is both drawn areas plus that estimate.
    config = dict(CONFIG, cell=CONFIG["cell"] + [{"name": "ladder", "layout": "x.gds"}],
                  library={"cells": ["ota", "ladder", "cmp_n"]})
    lines = datasheet.area_table(config, BUILD)
    assert row(lines, "Threshold ladder area")[1] == "1444 um2 (0.0014 mm2)"
    assert row(lines, "Threshold ladder: sign-off")[1] == "PASS"
    assert row(lines, "Blocks not drawn")[1] == "cmp_n"
    factor = 74945.12 / datasheet.device_area(os.path.join(ROOT, "cells", "ota.sp"))
    rest = factor * datasheet.device_area(os.path.join(ROOT, "cells", "cmp_n.sp"))
    stage = row(lines, "Stage, estimate")[1]
    assert stage.startswith(f"{74945.12 + 1444 + rest:.0f} um2")


def test_area_missing_is_a_dash(tmp_path):
    shutil.copytree(os.path.join(BUILD, "ota"), tmp_path / "ota")
    path = tmp_path / "ota" / "report.json"
    report = json.loads(path.read_text())
    del report["figures"]["ota.area_um2"]
    path.write_text(json.dumps(report))
    lines = datasheet.area_table(CONFIG, str(tmp_path))
    area = row(lines, "Op-amp core area")[1]
    assert area.startswith("– [") and "no ota.area_um2" in note(lines, area)
    estimate = row(lines, "Blocks not drawn, estimate")[1]
    assert estimate.startswith("– [") and "No estimate" in note(lines, estimate)


def test_unmet_empty(tmp_path):
    empty = tmp_path / "pending"
    empty.write_text("# nothing open\n\n")
    assert datasheet.unmet_table(str(empty)) == ["None: the pending list was empty."]


def test_unmet_known():
    lines = datasheet.unmet_table(os.path.join(CASES, "sheet_pending"))
    assert lines[2:] == ["| mdac:spec:cmp_valid | own row: no figure at ss_cold |",
                         "| model | the model bench is not built yet |"]


# Template
def plots_listing(folder, run):
    (folder / "residue_error.png").write_bytes(b"")
    (folder / "plots.json").write_text(json.dumps(
        {"run": run, "plots": {"residue_error": {"file": "residue_error.png", "source": run}}}))


def test_fill_names_the_run_and_the_template(tmp_path):
    plots_listing(tmp_path, "the test run")
    template = ("<!--\nbanner\n-->\n# Sheet\n\nFrom <!-- run -->.\n\n<!-- table:unmet -->\n\n"
                "<!-- figure:residue_error Residue error -->\n\n"
                "<!-- figure:loop_gain Loop gain -->\n")
    tables = {"unmet": lambda: datasheet.unmet_table(os.path.join(CASES, "sheet_pending"))}
    text = datasheet.fill(template, "doc/sheet.in.md", "the test run", tables,
                          datasheet.read_plots(str(tmp_path), "the test run"))
    head = text.splitlines()[:6]
    assert "Generated by tools/datasheet.py from doc/sheet.in.md and the test run" in head
    assert "banner" not in text
    assert "From the test run." in text
    assert "| model | the model bench is not built yet |" in text
    assert "![Residue error](residue_error.png)" in text
    assert "*Loop gain: not shown, because tools/plots.py made no loop_gain plot" in text


def test_unknown_table_fails():
    with pytest.raises(BuildError, match="unknown table"):
        datasheet.fill("<!-- table:nothing -->\n", "t.md", "run", {}, {"plots": {}})


def test_plots_of_another_run_fail(tmp_path):
    plots_listing(tmp_path, "another run")
    with pytest.raises(BuildError, match="not 'the test run'"):
        datasheet.read_plots(str(tmp_path), "the test run")


def test_device_area_of_known_block(tmp_path):
    assert datasheet.device_area(os.path.join(CASES, "area_block.sp")) == pytest.approx(105.9)
    broken = tmp_path / "broken.sp"
    broken.write_text("XM1 A B VSS VSS sg13_lv_nmos l=1u\n")
    with pytest.raises(datasheet.BuildError):
        datasheet.device_area(str(broken))
