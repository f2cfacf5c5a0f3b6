# ------------------------------------------------------------------------------------------
# fit.py
# Two-point gain fit and gain error
# ------------------------------------------------------------------------------------------
"""Two-point gain fit of the residue transfer, with the offset removed.

Within one segment of the 1.5-bit transfer (D fixed) the residue is a straight line,
    VRES = G * VIN + c,
so two held inputs x1 != x2 give G = (y2 - y1) / (x2 - x1); the offset c drops out. The stage's
ideal gain is 2 (Cs = Cf, flip-around), and the gain error is |G / 2 - 1| in percent.
"""
import math

IDEAL_GAIN = 2.0


def two_point_gain(x1, y1, x2, y2):
    """Return (gain, offset) of the line through (x1, y1) and (x2, y2)."""
    values = (x1, y1, x2, y2)
    if not all(isinstance(v, (int, float)) and math.isfinite(v) for v in values):
        raise ValueError(f"two_point_gain needs four finite numbers, got {values}")
    if x1 == x2:
        raise ValueError("two_point_gain needs two different inputs")
    gain = (y2 - y1) / (x2 - x1)
    return gain, y1 - gain * x1


def gain_error_pct(gain, ideal=IDEAL_GAIN):
    """|gain / ideal - 1| in percent (a magnitude: the figure is bounded from above)."""
    if not math.isfinite(gain):
        raise ValueError(f"gain is not finite: {gain}")
    return abs(gain / ideal - 1.0) * 100.0
