# ------------------------------------------------------------------------------------------
# test_review_case1.py
# Second review case 1 on linear models
# ------------------------------------------------------------------------------------------
"""Second review, case 1, on linear small-signal models of stage 2 (ideal transconductors).

The plan landed Cc1 from A on stage 2's cascode node: the path A -> B then has its only zero in
the right half-plane, at +gm2/Cc1 (1e9 rad/s here), and no cascade zero. Closing Cc1 around a
second branch gated by A gives the left-half-plane zero -1/(r21 Cc1) that cancels p2.
"""
import os
import re
import subprocess

import pytest

from conftest import CASES


def zeros(deck, tmp_path):
    with open(os.path.join(CASES, deck)) as f:
        (tmp_path / deck).write_text(f.read())
    out = subprocess.run(["ngspice", "-b", deck], cwd=tmp_path, capture_output=True, text=True, check=True).stdout
    found = [complex(float(re_), float(im)) for re_, im in
             re.findall(r"^zero\(\d+\) = (\S+),(\S+)$", out, re.M)]
    assert found, out
    return found


def test_cascode_node_gives_only_a_rhp_zero(tmp_path):
    z = zeros("case1_cascode_node.sp", tmp_path)
    assert len(z) == 1
    assert z[0].real == pytest.approx(1e9, rel=0.01)  # +gm2/Cc1


def test_split_stage2_gives_the_lhp_cascade_zero(tmp_path):
    z = zeros("case1_split_stage2.sp", tmp_path)
    assert all(x.real < 0 for x in z)
    assert min(z, key=lambda x: abs(x)).real == pytest.approx(-1 / (2e6 * 1e-12), rel=0.05)
