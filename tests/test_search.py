# ------------------------------------------------------------------------------------------
# test_search.py
# Threshold search against known answers
# ------------------------------------------------------------------------------------------
import pytest

from bugle.search import BracketError, find_threshold, find_thresholds, steps_for
from conftest import rows


@pytest.mark.parametrize("row", list(rows("thresholds.csv")))
def test_ideal_comparator(row):
    t, lo, hi, res = row
    est, (blo, bhi), decisions = find_threshold(lambda v: v > t, lo, hi, res)
    assert bhi - blo <= res
    assert blo <= t <= bhi
    assert abs(est - t) <= res / 2
    # the count of runs is fixed by the bracket and resolution, not by the circuit
    assert len(decisions) == 2 + steps_for(lo, hi, res)


def test_offset_comparator_is_found_at_its_own_threshold():
    offset = 0.0123
    est, _, _ = find_threshold(lambda v: v - offset > 0.465, 0.385, 0.545, 0.0005)
    assert abs(est - (0.465 + offset)) <= 0.00025


def test_two_comparators_in_lock_step():
    calls = []

    def decide_all(vs):
        calls.append(vs)
        return [vs[0] > 0.6271, vs[1] > 0.4588]
    (hi, _, dh), (lo, _, dl) = find_thresholds(decide_all, [(0.535, 0.695), (0.385, 0.545)],
                                               0.0005)
    assert abs(hi - 0.6271) <= 0.00025 and abs(lo - 0.4588) <= 0.00025
    assert len(calls) == len(dh) == len(dl) == 2 + steps_for(0.535, 0.695, 0.0005)


def test_lock_step_bracket_must_straddle():
    with pytest.raises(BracketError):
        find_thresholds(lambda vs: [vs[0] > 0.6, vs[1] > 0.3], [(0.535, 0.695), (0.385, 0.545)],
                        0.0005)


def test_bracket_must_straddle():
    with pytest.raises(BracketError):
        find_threshold(lambda v: v > 0.7, 0.535, 0.695, 0.0005)
    with pytest.raises(BracketError):
        find_threshold(lambda v: v > 0.5, 0.535, 0.695, 0.0005)


def test_decide_must_return_a_bool():
    with pytest.raises(TypeError):
        find_threshold(lambda v: 1.0, 0.5, 0.7, 0.001)


def test_steps_for():
    assert steps_for(0.535, 0.695, 0.0005) == 9
    assert steps_for(0.615 - 0.064, 0.615 + 0.064, 0.001) == 7
    with pytest.raises(ValueError):
        steps_for(0.5, 0.5, 0.001)
