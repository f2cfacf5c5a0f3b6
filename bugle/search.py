# ------------------------------------------------------------------------------------------
# search.py
# Threshold search by bisection
# ------------------------------------------------------------------------------------------
"""Threshold finder: bisection on a comparator's decision.

decide(v) runs the circuit with the input held at v and returns True where the comparator
decides high (v above its threshold). The threshold is bracketed by [lo, hi] with decide(lo)
False and decide(hi) True; each step halves the bracket, and the search stops after a fixed
count of steps, the least that brings the bracket under the resolution. The estimate is the
bracket's midpoint, so it lies within resolution / 2 of every threshold consistent with the
decisions seen.
"""
import math


class BracketError(ValueError):
    """The decisions at the ends of the bracket do not straddle a threshold."""


def steps_for(lo, hi, resolution):
    """The count of halvings that takes the bracket hi - lo under resolution."""
    if not (resolution > 0 and hi > lo):
        raise ValueError(f"need hi > lo and resolution > 0, got {lo}, {hi}, {resolution}")
    # 1e-9 keeps a ratio that is a power of two in decimal (0.128 / 0.001) from one more step
    return max(0, math.ceil(math.log2((hi - lo) / resolution) - 1e-9))


def find_thresholds(decide_all, brackets, resolution):
    """Several bisections in lock-step, one call of decide_all per step: decide_all(vs) returns
    the decision at each vs[k], so one circuit run may decide every comparator at once. Returns
    one (threshold, bracket, decisions) per bracket, as find_threshold does."""
    los = [lo for lo, _ in brackets]
    his = [hi for _, hi in brackets]
    decisions = [[] for _ in brackets]

    def ask(vs):
        ds = decide_all(list(vs))
        if len(ds) != len(vs):
            raise TypeError(f"decide_all gave {len(ds)} decisions for {len(vs)} inputs")
        for k, (v, d) in enumerate(zip(vs, ds)):
            if not isinstance(d, bool):
                raise TypeError(f"decision {k} at {v} is {d!r}, not a bool")
            decisions[k].append((v, d))
        return ds

    for k, d in enumerate(ask(los)):
        if d:
            raise BracketError(f"bracket {k} decides high already at the low end {los[k]}")
    for k, d in enumerate(ask(his)):
        if not d:
            raise BracketError(f"bracket {k} decides low still at the high end {his[k]}")
    steps = max(steps_for(lo, hi, resolution) for lo, hi in brackets)
    for _ in range(steps):
        mids = [0.5 * (lo + hi) for lo, hi in zip(los, his)]
        for k, d in enumerate(ask(mids)):
            if d:
                his[k] = mids[k]
            else:
                los[k] = mids[k]
    return [(0.5 * (lo + hi), (lo, hi), d) for lo, hi, d in zip(los, his, decisions)]


def find_threshold(decide, lo, hi, resolution):
    """Return (threshold, bracket, decisions): the midpoint of the final bracket, the bracket
    (lo, hi), and the list of (v, decision) pairs in the order they were simulated."""
    return find_thresholds(lambda vs: [decide(v) for v in vs], [(lo, hi)], resolution)[0]
