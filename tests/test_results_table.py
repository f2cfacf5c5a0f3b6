# ------------------------------------------------------------------------------------------
# test_results_table.py
# README results table and its worst picker
# ------------------------------------------------------------------------------------------
import importlib.util
import os

import pytest

from conftest import ROOT

spec = importlib.util.spec_from_file_location("results_table",
                                              os.path.join(ROOT, "tools", "results_table.py"))
table = importlib.util.module_from_spec(spec)
spec.loader.exec_module(table)

HEADER = "row,where,value,unit,netlist\n"


# Worst picker
@pytest.mark.parametrize("values, cell", [
    ([0.0741, 0.03], "0.0741 (worst of 2)"),
    ([0.03, 0.0741], "0.0741 (worst of 2)"),
    ([0.05, -0.08], "-0.08 (worst of 2)"),
    ([-0.08, 0.05], "-0.08 (worst of 2)"),
    ([0.02, 0.061, -0.04], "0.061 (worst of 3)"),
    ([-0.04, 0.061, 0.02], "0.061 (worst of 3)"),
    ([13.5], "13.5"),
    ([], ""),
    (None, ""),
])
def test_corner_cell_known_worst(values, cell):
    assert table.corner_cell(values) == cell


# A row with only a lower bound (a phase margin at two temperatures) shows its lowest value.
@pytest.mark.parametrize("values, cell", [
    ([51.2, 54.2], "51.2 (worst of 2)"),
    ([54.2, 51.2], "51.2 (worst of 2)"),
    ([-3.0, 2.0], "-3 (worst of 2)"),
    ([2.0, -1.0, 0.5], "-1 (worst of 3)"),
])
def test_corner_cell_lower_bound_known_worst(values, cell):
    assert table.corner_cell(values, lower_bound=True) == cell


@pytest.mark.parametrize("values", [[float("nan"), 0.05], [0.05, float("nan")],
                                    [float("inf")]])
def test_corner_cell_refuses_a_figure_that_is_not_finite(values):
    with pytest.raises(ValueError):
        table.corner_cell(values)


# Whole table
def write_values(folder, lines):
    path = folder / "values.csv"
    path.write_text(HEADER + "".join(line + "\n" for line in lines))
    return str(path)


def row_cells(text, name):
    line = next(line for line in text.splitlines() if line.startswith(f"| {name} |"))
    return [cell.strip() for cell in line.strip("|").split("|")]


@pytest.mark.parametrize("order", [1, -1])
def test_table_shows_worst_sample_in_both_orders(tmp_path, monkeypatch, capsys, order):
    samples = [f"gain_error_mc,ss_cold sample {k + 1},{v},%,schematic"
               for k, v in enumerate([0.029, 0.0741, 0.05])]
    path = write_values(tmp_path, ["dc_gain,tt,100.7,dB,schematic"] + samples[::order])
    monkeypatch.chdir(ROOT)
    table.main(path, "a test run")
    text = capsys.readouterr().out
    cells = row_cells(text, "gain_error_mc")
    assert cells[2:9] == ["", "0.0741 (worst of 3)", "", "", "", "", "<= 0.1 %"]
    assert row_cells(text, "dc_gain")[2] == "100.7"
    assert row_cells(text, "phase_margin")[-1] == "not measured"


@pytest.mark.parametrize("order", [1, -1])
def test_table_shows_lowest_margin_of_a_sweep_in_both_orders(tmp_path, monkeypatch, capsys,
                                                             order):
    sweep = [f"reset_phase_margin_bcs,ss_bcs temp={t},{v},deg,schematic"
             for t, v in [(-40.0, 54.2), (85.0, 51.2)]]
    monkeypatch.chdir(ROOT)
    table.main(write_values(tmp_path, sweep[::order]), "a test run")
    cells = row_cells(capsys.readouterr().out, "reset_phase_margin_bcs")
    assert cells[2:9] == ["", "", "", "", "", "51.2 (worst of 2)", ">= 50 deg"]


def test_table_fails_on_missing_or_garbled_values(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    with pytest.raises(OSError):
        table.main(str(tmp_path / "none.csv"), "a test run")
    with pytest.raises(ValueError):
        table.main(write_values(tmp_path, ["dc_gain,tt,ten,dB,schematic"]), "a test run")
    with pytest.raises(ValueError):
        table.main(write_values(tmp_path, ["gain_error_mc,ss_cold sample 1,0.03,%,schematic",
                                           "gain_error_mc,ss_cold sample 2,nan,%,schematic"]),
                   "a test run")
