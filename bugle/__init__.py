# ------------------------------------------------------------------------------------------
# __init__.py
# Helpers for the benches and their tests
# ------------------------------------------------------------------------------------------
"""bugle-mdac helpers: the two-point gain fit, the threshold finder, the worst-case picker and a
small ngspice runner, used by the command benches in benches/."""
