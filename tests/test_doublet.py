# ------------------------------------------------------------------------------------------
# test_doublet.py
# Doublet bench figures on known loop gains
# ------------------------------------------------------------------------------------------
"""Known answer for one doublet in an integrator-like loop gain

    T(s) = A0 (1 + s/wz) / ((1 + s/w0) (1 + s/wp) (1 + s/w3)),   w0 << wz, wp << wu << w3

Between the doublet and w3, T is close to wu/s with wu = A0 w0 wp/wz, so the loop crosses unity
near fu = wu/(2 pi). Leaving w0 and w3 aside, the closed loop is

    H = T/(1 + T) = wu (s + wz) / (s^2 + (wu + wp) s + wu wz)

with one fast pole near -wu and one slow pole s2 = -wu wz/(wu + wp - wz), close to -wz. The
residue of a unit step's H(s)/s at s2 is wu (s2 + wz) / (s2 (s2 - s1)), and with
s2 + wz = wz (wp - wz)/wu and s2 (s2 - s1) = -wz wu to first order it is (wz - wp)/wu. The slow
term at t, relative to the final value H(0) = 1, is then

    (fz - fp)/fu * exp(-2 pi fz t)

negative for a zero below its pole (the output creeps up to its final value from below) and
positive for a zero above it. The bench prints it in mV of an output step of |VRES - VSUM|.
"""
import os
import sys

import numpy as np
import pytest

from conftest import CASES, ROOT
from bugle.vfit import FitError

sys.path.insert(0, os.path.join(ROOT, "benches"))
import doublet as bench  # noqa: E402

W = 2 * np.pi

# Sampled as the deck's AC run: 50 points a decade from 10 Hz, the last under 2 GHz
FREQ = 10 * 10 ** (np.arange(416) / 50)

# Known loop gains
# Crossover near 47.3 MHz, about a third of a grid step above the sample below it, so an
# interpolation that runs the wrong way misses by more than 1 %.
A0 = 1e5
F3 = 400e6
FU = 47.3e6
ZERO_BELOW = dict(fz=20e3, fp=23e3)
ZERO_ABOVE = dict(fz=23e3, fp=20e3)


def loop_gain(fz, fp, fu=FU, f=FREQ):
    f0 = fu * fz / (A0 * fp)
    s = 1j * f
    return A0 * (1 + s / fz) / ((1 + s / f0) * (1 + s / fp) * (1 + s / F3))


def crossover_reference(fz, fp):
    """|T| = 1 by bisection in log frequency, with no sampling."""
    lo, hi = np.log(1e6), np.log(1e9)
    for _ in range(200):
        mid = 0.5 * (lo + hi)
        if abs(loop_gain(fz, fp, f=np.exp(mid))) > 1:
            lo = mid
        else:
            hi = mid
    return float(np.exp(lo))


def slow_formula(fz, fp):
    return (fz - fp) / crossover_reference(fz, fp) * np.exp(-W * fz * bench.T_SAMPLE)


def write_table(path, f, t):
    """The deck's wrdata layout: frequency, Re T, Im T."""
    np.savetxt(path, np.column_stack([f, t.real, t.imag]), fmt="%.10e")


def figures(lines):
    out = {}
    for line in lines:
        name, value = line.split(" = ")
        out[name] = float(value)
    return out


def level(tmp_path, case, vres):
    path = tmp_path / "doublet_t0.txt"
    write_table(path, FREQ, loop_gain(**case))
    f, t = bench.read_loop_gain(str(path))
    tail, formula, lines = bench.level_figures(0, f, t, bench.step_v(vres))
    return tail, formula, figures(lines)


# Steps
def test_step_from_vsum():
    assert bench.step_v(0.24) == pytest.approx(0.01)
    assert bench.step_v(0.54) == pytest.approx(0.29)
    assert bench.step_v(0.84) == pytest.approx(0.59)
    assert bench.LEVELS[0] == 0.24 and bench.LEVELS[-1] == 0.84 and len(bench.LEVELS) >= 5


# Crossover
@pytest.mark.parametrize("case", [ZERO_BELOW, ZERO_ABOVE], ids=["zero_below", "zero_above"])
def test_crossover(case):
    fc = bench.crossover_hz(FREQ, loop_gain(**case))
    assert fc == pytest.approx(crossover_reference(**case), rel=2e-3)
    assert fc == pytest.approx(FU, rel=0.02)


def test_crossover_missing_fails():
    with pytest.raises(FitError):
        bench.crossover_hz(FREQ, loop_gain(**ZERO_BELOW) * 1e-9)


# Tail and slow term
@pytest.mark.parametrize("case, sign", [(ZERO_BELOW, -1), (ZERO_ABOVE, 1)],
                         ids=["zero_below", "zero_above"])
@pytest.mark.parametrize("vres", [0.84, 0.39])
def test_tail_and_slow_term(tmp_path, case, sign, vres):
    tail, formula, got = level(tmp_path, case, vres)
    want_mv = slow_formula(**case) * abs(vres - 0.25) * 1e3
    assert np.sign(want_mv) == sign
    assert tail == pytest.approx(abs(want_mv), rel=0.03)
    assert got["tail_mv_0"] == pytest.approx(tail, rel=1e-4)
    assert got["crossover_mhz_0"] == pytest.approx(crossover_reference(**case) / 1e6, rel=2e-3)
    assert got["step_v_0"] == pytest.approx(abs(vres - 0.25))

    # One slow mode at the zero, signed as the known answer
    slow = [(got[f"slow_pole_khz_0_{j}"], got[f"slow_term_mv_0_{j}"])
            for j in range(10) if f"slow_pole_khz_0_{j}" in got]
    assert len(slow) == 1
    assert slow[0][0] == pytest.approx(case["fz"] / 1e3, rel=0.01)
    assert slow[0][1] == pytest.approx(want_mv, rel=0.03)

    # The pair and the formula from its spacing
    assert got["pair_fz_khz_0_0"] == pytest.approx(case["fz"] / 1e3, rel=1e-3)
    assert got["pair_fp_khz_0_0"] == pytest.approx(case["fp"] / 1e3, rel=1e-3)
    spacing = abs(case["fz"] - case["fp"]) / crossover_reference(**case)
    assert formula == pytest.approx(spacing * abs(vres - 0.25) * 1e3, rel=0.01)


def test_tail_scales_with_the_step(tmp_path):
    low, _, _ = level(tmp_path, ZERO_BELOW, 0.24)
    high, _, _ = level(tmp_path, ZERO_BELOW, 0.84)
    assert high / low == pytest.approx(59, rel=1e-3)


# Whole bench on written tables
def fake_bench(monkeypatch, tmp_path, cases, held=None, spoil=None):
    """Run the bench's main with the deck's run replaced by tables of known loop gains."""
    held = list(bench.LEVELS) if held is None else held

    def run(deck_text, folder, name, want):
        for k, case in enumerate(cases):
            write_table(os.path.join(folder, f"doublet_t{k}.txt"), FREQ, loop_gain(**case))
        if spoil:
            spoil(folder)
        figures = {"loop_levels": float(len(cases))}
        figures.update({f"held_{k}": v for k, v in enumerate(held)})
        return {w: figures[w] for w in want}

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    monkeypatch.setattr(bench, "run", run)
    monkeypatch.setattr(bench, "write_spiceinit", lambda folder, header: None)
    bench.main()


WIDE = dict(fz=20e3, fp=40e3)
NARROW = dict(fz=20e3, fp=20.5e3)


@pytest.mark.parametrize("worst", [1, 4])
def test_main_prints_the_worst_level(monkeypatch, tmp_path, capsys, worst):
    # A wide doublet at 0.39 V outweighs narrow ones at larger steps; at 0.84 V it leads too.
    cases = [NARROW] * len(bench.LEVELS)
    cases[worst] = WIDE
    fake_bench(monkeypatch, tmp_path, cases)
    got = figures(capsys.readouterr().out.splitlines())
    tails = [got[f"tail_mv_{k}"] for k in range(len(bench.LEVELS))]
    assert max(tails) == tails[worst]
    assert got["tail_mv"] == max(tails)
    assert got["tail_level_v"] == bench.LEVELS[worst]
    want = abs(slow_formula(**WIDE)) * bench.step_v(bench.LEVELS[worst]) * 1e3
    assert got["tail_mv"] == pytest.approx(want, rel=0.03)


# Bad input
def test_garbled_table_fails(monkeypatch, tmp_path, capsys):
    def spoil(folder):
        with open(os.path.join(CASES, "doublet_garbled.txt")) as f:
            text = f.read()
        with open(os.path.join(folder, "doublet_t2.txt"), "w") as f:
            f.write(text)
    with pytest.raises(SystemExit) as stop:
        fake_bench(monkeypatch, tmp_path, [NARROW] * len(bench.LEVELS), spoil=spoil)
    assert "no figure" in str(stop.value.code)
    assert "tail_mv" not in capsys.readouterr().out


def test_missing_table_fails(monkeypatch, tmp_path, capsys):
    with pytest.raises(SystemExit):
        fake_bench(monkeypatch, tmp_path, [NARROW] * len(bench.LEVELS),
                   spoil=lambda folder: os.remove(os.path.join(folder, "doublet_t3.txt")))
    assert "tail_mv" not in capsys.readouterr().out


def test_missing_level_fails(monkeypatch, tmp_path, capsys):
    with pytest.raises(SystemExit):
        fake_bench(monkeypatch, tmp_path, [NARROW] * (len(bench.LEVELS) - 1))
    assert "tail_mv" not in capsys.readouterr().out


def test_level_not_held_fails(monkeypatch, tmp_path, capsys):
    held = list(bench.LEVELS)
    held[3] += 0.02
    with pytest.raises(SystemExit):
        fake_bench(monkeypatch, tmp_path, [NARROW] * len(bench.LEVELS), held=held)
    assert "tail_mv" not in capsys.readouterr().out


def test_short_table_fails(tmp_path):
    path = tmp_path / "short.txt"
    write_table(path, FREQ[:40], loop_gain(**NARROW, f=FREQ[:40]))
    with pytest.raises(FitError):
        bench.read_loop_gain(str(path))
