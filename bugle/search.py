# ------------------------------------------------------------------------------------------
# search.py
# Threshold search by bisection
# ------------------------------------------------------------------------------------------
"""Threshold finder: bisection on a comparator's decisions.

The search starts at the centre of centre +- span and steps by span/2, span/4, ... after each
decision, down by the step where the comparator decided high (the input above its threshold) and
up where it decided low, until the bracket is under the resolution. The circuit may run the
search itself (one decision a clock cycle, each level set by the decisions before it); replay
gives the levels that a correct search visits, to check the run against.

The threshold is bracketed by the highest level decided low and the lowest decided high, and the
estimate is the bracket's midpoint, within resolution / 2 of every threshold consistent with the
decisions. The ends of centre +- span are never decided, so a threshold within the last step of
either end counts as outside the span.
"""
import math


class BracketError(ValueError):
    """The decisions do not straddle a threshold, or contradict one another."""


def steps_for(lo, hi, resolution):
    """The count of halvings that takes the bracket hi - lo under resolution."""
    if not (resolution > 0 and hi > lo):
        raise ValueError(f"need hi > lo and resolution > 0, got {lo}, {hi}, {resolution}")
    # 1e-9 keeps a ratio that is a power of two in decimal (0.128 / 0.001) from one more step
    return max(0, math.ceil(math.log2((hi - lo) / resolution) - 1e-9))


def decisions_for(span, resolution):
    """The count of decisions that brings centre +- span under resolution."""
    return steps_for(-span, span, resolution)


def replay(centre, span, resolution, highs):
    """The levels at which a search of centre +- span made the decisions highs (True where the
    comparator decided high), in order: one level a decision."""
    if len(highs) > decisions_for(span, resolution):
        raise ValueError(f"{len(highs)} decisions, more than the search makes")
    for k, high in enumerate(highs):
        if not isinstance(high, bool):
            raise TypeError(f"decision {k} is {high!r}, not a bool")
    levels = [centre]
    for k, high in enumerate(highs[:-1]):
        step = span / 2 ** (k + 1)
        levels.append(levels[-1] - step if high else levels[-1] + step)
    return levels[:len(highs)]


def threshold_from(decisions, resolution):
    """(estimate, (lo, hi)) from (level, high) pairs: the midpoint of the bracket between the
    highest level decided low and the lowest decided high."""
    for k, (level, high) in enumerate(decisions):
        if not isinstance(high, bool):
            raise TypeError(f"decision {k} at {level} is {high!r}, not a bool")
        if not math.isfinite(level):
            raise ValueError(f"decision {k} has no finite level: {level}")
    lows = [level for level, high in decisions if not high]
    highs = [level for level, high in decisions if high]
    if not lows or not highs:
        side = "high" if highs else "low"
        raise BracketError(f"every decision of {len(decisions)} was {side}: no threshold in the span")
    lo, hi = max(lows), min(highs)
    if lo >= hi:
        raise BracketError(f"decided high at {hi} but low at {lo} above it")
    if hi - lo > resolution * (1 + 1e-9):
        raise BracketError(f"bracket {lo} to {hi} is wider than the resolution {resolution}")
    return 0.5 * (lo + hi), (lo, hi)
