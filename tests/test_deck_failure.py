# ------------------------------------------------------------------------------------------
# test_deck_failure.py
# Benches print no figure when their analysis fails
# ------------------------------------------------------------------------------------------
import os
import subprocess

import pytest

from bugle.spice import parse_figures
from conftest import CASES, ROOT

BENCHES = os.path.join(ROOT, "benches")
STAGE_STUB = os.path.join(CASES, "stage_stub.sp")
CELLS_STUB = os.path.join(CASES, "cells_stub.sp")
MDAC = os.path.join(ROOT, "cells", "mdac.sp")


def on_stub(bench, includes, tbreak):
    """The bench's own deck with its includes replaced by stand-ins that break at tbreak."""
    with open(os.path.join(BENCHES, bench)) as f:
        lines = f.read().splitlines()
    body = [line for line in lines[1:] if not line.lower().startswith(".include")]
    head = [lines[0]] + [f".include {path}" for path in includes] + [f".param tbreak={tbreak}"]
    return "\n".join(head + body) + "\n"


def run(deck, tmp_path):
    (tmp_path / "deck.sp").write_text(deck)
    proc = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True,
                          text=True, timeout=60)
    return proc.returncode, proc.stdout + proc.stderr


# Transient benches on the stage, stopped 150 ns in or at the operating point.
@pytest.mark.parametrize("bench", ["residue.sp", "threshold_edge.sp", "settle.sp", "supply.sp"])
@pytest.mark.parametrize("tbreak", ["150n", "0"])
def test_failed_transient_prints_no_figure(bench, tbreak, tmp_path):
    code, log = run(on_stub(bench, [STAGE_STUB], tbreak), tmp_path)
    assert parse_figures(log) == {}, log
    assert code != 0
    assert "no figure" in log


def test_stub_run_to_the_end_prints_figures(tmp_path):
    code, log = run(on_stub("residue.sp", [STAGE_STUB], "1"), tmp_path)
    assert code == 0, log
    figures = parse_figures(log)
    assert figures["ifeed_refp_ua"] == pytest.approx(0.84)
    assert figures["ifeed_sum_ua"] == pytest.approx(0.25)


def test_startup_stopped_early_prints_no_figure(tmp_path):
    code, log = run(on_stub("startup.sp", [CELLS_STUB], "200u"), tmp_path)
    assert parse_figures(log) == {}, log
    assert code != 0
    assert "stopped before 1500 us" in log


# An AC run whose operating point fails adds no plot, so the one before it would still be read.
@pytest.mark.parametrize("bench", ["loop.sp", "p1_loop.sp"])
def test_failed_ac_prints_no_figure(bench, tmp_path):
    code, log = run(on_stub(bench, [CELLS_STUB, MDAC], "0"), tmp_path)
    assert parse_figures(log) == {}, log
    assert code != 0
    assert "AC run" in log and "no figure" in log


# A noise run reads nodes by name, and ngspice takes an unknown name for a new, unconnected node.
def noise_deck(node=None):
    deck = on_stub(os.path.join("model", "noise_p1.sp"), [CELLS_STUB, MDAC], "1")
    if node:
        assert "set plus = sum\n" in deck
        deck = deck.replace("set plus = sum\n", f"set plus = {node}\n")
    return deck


def test_noise_run_on_nodes_of_the_netlist_prints_its_figure(tmp_path):
    code, log = run(noise_deck(), tmp_path)
    assert code == 0, log
    assert parse_figures(log) == {"ran": 1.0}
    assert (tmp_path / "noise_p1.raw").stat().st_size > 0


def test_noise_run_on_a_port_name_prints_no_figure(tmp_path):
    code, log = run(noise_deck("xdac.sum"), tmp_path)
    assert parse_figures(log) == {}, log
    assert code != 0
    assert "not in the netlist, no figure" in log
    assert not (tmp_path / "noise_p1.raw").exists()
