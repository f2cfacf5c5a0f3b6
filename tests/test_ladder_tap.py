# ------------------------------------------------------------------------------------------
# test_ladder_tap.py
# Ladder tap bench on ideal ladders
# ------------------------------------------------------------------------------------------
import os
import subprocess

import pytest

from bugle.spice import parse_figures
from conftest import CASES, ROOT

DECK = os.path.join(ROOT, "benches", "ladder_tap.sp")


def run(stub, params, tmp_path):
    with open(DECK) as f:
        lines = f.read().splitlines()
    head = [lines[0], f".include {os.path.join(CASES, stub)}"] + [f".param {p}" for p in params]
    (tmp_path / "deck.sp").write_text("\n".join(head + lines[1:]) + "\n")
    proc = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True,
                          text=True, timeout=60)
    return proc.returncode, proc.stdout + proc.stderr


def taps(rtop, rbottom):
    current = 0.6 / (rtop + 2e3 + rbottom)
    return 0.84 - rtop * current, 0.24 + rbottom * current


def test_even_ladder_has_no_error(tmp_path):
    code, log = run("ladder_stub.sp", [], tmp_path)
    assert code == 0, log
    figures = parse_figures(log)
    assert figures["tap_err_mv"] == pytest.approx(0, abs=1e-6)


# A long top unit pulls both taps down, by more at the upper one; a long bottom unit the
# mirror image. The figure is the worse tap in either order.
@pytest.mark.parametrize("rtop, rbottom, worse", [(3.1e3, 3e3, "hi"), (3e3, 3.1e3, "lo")])
def test_worse_tap_is_the_figure(rtop, rbottom, worse, tmp_path):
    code, log = run("ladder_stub.sp", [f"rtop={rtop}", f"rbottom={rbottom}"], tmp_path)
    assert code == 0, log
    figures = parse_figures(log)
    hi, lo = taps(rtop, rbottom)
    hi_err = 1e3 * abs(hi - 0.615)
    lo_err = 1e3 * abs(lo - 0.465)
    assert figures["vth_hi_err_mv"] == pytest.approx(hi_err, rel=1e-4)
    assert figures["vth_lo_err_mv"] == pytest.approx(lo_err, rel=1e-4)
    assert figures["tap_err_mv"] == pytest.approx(max(hi_err, lo_err), rel=1e-4)
    assert (hi_err > lo_err) == (worse == "hi")


def test_garbled_ladder_prints_no_figure(tmp_path):
    code, log = run("ladder_garbled.sp", [], tmp_path)
    assert parse_figures(log) == {}, log
    assert code != 0
