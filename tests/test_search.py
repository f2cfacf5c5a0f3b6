# ------------------------------------------------------------------------------------------
# test_search.py
# Threshold search against known answers
# ------------------------------------------------------------------------------------------
import os
import shutil
import sys

import pytest

from bugle.search import BracketError, decisions_for, replay, steps_for, threshold_from
from bugle.spice import run
from conftest import ROOT, rows

sys.path.insert(0, os.path.join(ROOT, "benches"))
import mc  # noqa: E402


def search(decide, centre, span, resolution):
    """The bench's bisection on a comparator decide(v), one decision at a time."""
    highs = []
    for _ in range(decisions_for(span, resolution)):
        level = replay(centre, span, resolution, highs + [False])[-1]
        highs.append(decide(level))
    levels = replay(centre, span, resolution, highs)
    return threshold_from(list(zip(levels, highs)), resolution), levels


# Ideal comparators
@pytest.mark.parametrize("row", list(rows("thresholds.csv")))
def test_ideal_comparator(row):
    t, lo, hi, res = row
    centre, span = 0.5 * (lo + hi), 0.5 * (hi - lo)
    (est, (blo, bhi)), levels = search(lambda v: v > t, centre, span, res)
    assert bhi - blo <= res * (1 + 1e-9)
    assert blo <= t <= bhi
    assert abs(est - t) <= res / 2
    # the count of decisions is fixed by the span and resolution, not by the circuit
    assert len(levels) == steps_for(lo, hi, res)


@pytest.mark.parametrize("offset", [0.0123, -0.0123, 0.0417, -0.0589])
def test_offset_found_on_either_side(offset):
    (est, _), _ = search(lambda v: v - offset > 0.465, 0.465, 0.064, 0.001)
    assert abs(est - (0.465 + offset)) <= 0.0005


def test_levels_of_a_known_search():
    # threshold 13.1 mV above the centre: low, high, high, low, low, high, low
    levels = replay(0.0, 0.064, 0.001, [False, True, True, False, False, True, False])
    assert levels == pytest.approx([0.0, 0.032, 0.016, 0.008, 0.012, 0.014, 0.013])
    (est, bracket), got = search(lambda v: v > 0.0131, 0.0, 0.064, 0.001)
    assert got == pytest.approx([0.0, 0.032, 0.016, 0.008, 0.012, 0.014, 0.013])
    assert bracket == pytest.approx((0.013, 0.014)) and est == pytest.approx(0.0135)


def test_decisions_for():
    assert decisions_for(0.064, 0.001) == 7
    assert decisions_for(0.064, 0.0005) == 8
    assert steps_for(0.535, 0.695, 0.0005) == 9
    with pytest.raises(ValueError):
        steps_for(0.5, 0.5, 0.001)


# Decisions that cannot give a threshold
@pytest.mark.parametrize("decide", [lambda v: v > 0.7, lambda v: v > 0.5],
                         ids=["above_span", "below_span"])
def test_threshold_outside_span_fails(decide):
    with pytest.raises(BracketError):
        search(decide, 0.615, 0.064, 0.001)


def test_threshold_in_the_last_step_counts_as_outside():
    # The ends are never decided: 0.5449 lies in the top step of 0.385 ... 0.545 V.
    with pytest.raises(BracketError):
        search(lambda v: v > 0.5449, 0.465, 0.08, 0.0005)


def test_contradicting_decisions_fail():
    with pytest.raises(BracketError):
        threshold_from([(0.60, True), (0.62, False)], 0.001)


def test_wide_bracket_fails():
    with pytest.raises(BracketError):
        threshold_from([(0.60, False), (0.62, True)], 0.001)


@pytest.mark.parametrize("decisions", [[], [(0.6, False)], [(0.6, 1.0), (0.6005, True)],
                                       [(float("nan"), False), (0.6005, True)]],
                         ids=["none", "one_side", "not_bool", "nan_level"])
def test_missing_or_garbled_decisions_fail(decisions):
    with pytest.raises((BracketError, TypeError, ValueError)):
        threshold_from(decisions, 0.001)


def test_replay_rejects_too_many_decisions():
    with pytest.raises(ValueError):
        replay(0.615, 0.064, 0.001, [True] * 8)


# The search run in ngspice, ideal comparators standing in for the stage
CLOCK = [".param t0=200n tper=100n vdd=1.08",
         "Vdd vdd 0 1.08"]


def search_run(tmp_path, hi, lo, dh=None):
    centres = (mc.VTH_HI, mc.VTH_LO)
    cycles = len(centres) * decisions_for(mc.SPAN, mc.RESOLUTION)
    comparators = [f"Bdh dh 0 V={{{dh or f'v(vk) > {hi} ? 1.08 : 0'}}}",
                   f"Bdl dl 0 V={{v(vk) > {lo} ? 1.08 : 0}}"]
    deck = "\n".join(["mc search run, ideal comparators"] + CLOCK + comparators
                     + mc.search_levels(centres, mc.SPAN, mc.RESOLUTION)
                     + [".control", mc.search_main(cycles, t0=0.2), ".endc", ".end", ""])
    want = [f"{name}{n}" for n in range(cycles) for name in ("level", "bit", "margin")]
    return mc.thresholds(run(deck, str(tmp_path), "search", want), centres)


needs_ngspice = pytest.mark.skipif(shutil.which("ngspice") is None, reason="no ngspice")


@needs_ngspice
@pytest.mark.parametrize("hi, lo", [(0.6271, 0.4588), (0.5812, 0.5043)],
                         ids=["hi_up_lo_down", "hi_down_lo_up"])
def test_search_run_finds_both(tmp_path, hi, lo):
    found = search_run(tmp_path, hi, lo)
    assert abs(found[0] - hi) <= mc.RESOLUTION / 2
    assert abs(found[1] - lo) <= mc.RESOLUTION / 2


@needs_ngspice
def test_search_run_outside_span_fails(tmp_path):
    with pytest.raises(BracketError):
        search_run(tmp_path, 0.6271, 0.39)


@needs_ngspice
def test_search_run_with_a_mid_rail_decision_fails(tmp_path):
    with pytest.raises(mc.SearchError):
        search_run(tmp_path, 0.6271, 0.4588, dh="0.5")


# The search run's figures
def figures(hi, lo):
    """What a search run prints for ideal comparators at hi and lo."""
    fig = {}
    for j, (centre, threshold) in enumerate(((mc.VTH_HI, hi), (mc.VTH_LO, lo))):
        _, levels = search(lambda v: v > threshold, centre, mc.SPAN, mc.RESOLUTION)
        for k, level in enumerate(levels):
            n = 2 * k + j
            fig.update({f"level{n}": level, f"bit{n}": float(level > threshold), f"margin{n}": 0.5})
    return fig


def test_figures_give_both_thresholds():
    # 2 mV brackets on the grid of the centres: 0.601 to 0.603 V and 0.479 to 0.481 V
    assert mc.RESOLUTION == 0.002
    found = mc.thresholds(figures(0.6013, 0.4791), (mc.VTH_HI, mc.VTH_LO))
    assert found == pytest.approx([0.602, 0.480], abs=1e-9)


def test_levels_off_the_bisection_fail():
    fig = figures(0.6013, 0.4791)
    fig["level6"] += 0.002
    with pytest.raises(mc.SearchError):
        mc.thresholds(fig, (mc.VTH_HI, mc.VTH_LO))


def test_missing_figure_fails():
    fig = figures(0.6013, 0.4791)
    del fig["bit5"]
    with pytest.raises(KeyError):
        mc.thresholds(fig, (mc.VTH_HI, mc.VTH_LO))
