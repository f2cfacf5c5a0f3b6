# ------------------------------------------------------------------------------------------
# test_spice.py
# ngspice runner and parser
# ------------------------------------------------------------------------------------------
import os

import pytest

from bugle.spice import SpiceError, parse_figures, run
from conftest import CASES


def test_parse_figures():
    with open(os.path.join(CASES, "ngspice_output.txt")) as f:
        figures = parse_figures(f.read())
    assert figures["err_max_mv"] == pytest.approx(0.3123)
    assert figures["i_refp_na"] == pytest.approx(-42.0)
    assert figures["gain_err_pct"] == pytest.approx(0.01)
    assert "note: this line" not in figures


def test_run_divider(tmp_path):
    with open(os.path.join(CASES, "divider.sp")) as f:
        deck = f.read()
    assert run(deck, str(tmp_path), "divider", ["vb"])["vb"] == pytest.approx(0.3, abs=1e-9)


def test_run_errors_raise(tmp_path):
    with open(os.path.join(CASES, "broken.sp")) as f:
        deck = f.read()
    with pytest.raises(SpiceError):
        run(deck, str(tmp_path), "broken", ["x"])
    with open(os.path.join(CASES, "divider.sp")) as f:
        deck = f.read()
    with pytest.raises(SpiceError):
        run(deck, str(tmp_path), "divider", ["not_printed"])
