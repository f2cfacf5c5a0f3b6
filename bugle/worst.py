# ------------------------------------------------------------------------------------------
# worst.py
# Worst figure of a set
# ------------------------------------------------------------------------------------------
"""Worst-case picker: of named figures, the one farthest from its ideal (largest magnitude).

Figures bounded from above are printed as magnitudes, so the worst is the largest |value|. A
missing or non-finite value is never a pass: it raises.
"""
import math


def worst(figures):
    """figures: a dict name -> number. Return (name, |value|) of the largest magnitude."""
    if not figures:
        raise ValueError("worst() of no figures")
    for name, value in figures.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"figure {name} is not a finite number: {value!r}")
    name = max(figures, key=lambda k: abs(figures[k]))
    return name, abs(figures[name])
