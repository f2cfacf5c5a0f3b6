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
    return max(0, math.ceil(math.log2((hi - lo) / resolution)))


def find_threshold(decide, lo, hi, resolution):
    """Return (threshold, bracket, decisions): the midpoint of the final bracket, the bracket
    (lo, hi), and the list of (v, decision) pairs in the order they were simulated."""
    decisions = []

    def ask(v):
        d = decide(v)
        if not isinstance(d, bool):
            raise TypeError(f"decide({v}) returned {d!r}, not a bool")
        decisions.append((v, d))
        return d

    if ask(lo):
        raise BracketError(f"decides high already at the low end {lo}")
    if not ask(hi):
        raise BracketError(f"decides low still at the high end {hi}")
    for _ in range(steps_for(lo, hi, resolution)):
        mid = 0.5 * (lo + hi)
        if ask(mid):
            hi = mid
        else:
            lo = mid
    return 0.5 * (lo + hi), (lo, hi), decisions
