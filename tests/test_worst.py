# ------------------------------------------------------------------------------------------
# test_worst.py
# Worst-case picker
# ------------------------------------------------------------------------------------------
import json
import os

import pytest

from bugle.worst import worst
from conftest import CASES

with open(os.path.join(CASES, "worst.json")) as f:
    CASE_LIST = json.load(f)["cases"]


@pytest.mark.parametrize("case", CASE_LIST)
def test_known_worst(case):
    name, value = worst(case["figures"])
    assert name == case["name"]
    assert value == pytest.approx(case["value"])


@pytest.mark.parametrize("bad", [{}, {"a": float("nan")}, {"a": 1.0, "b": None}])
def test_missing_is_never_a_pass(bad):
    with pytest.raises(ValueError):
        worst(bad)
