# ------------------------------------------------------------------------------------------
# doublet.py
# Slow closed-loop terms from a fitted loop gain
# ------------------------------------------------------------------------------------------
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from bugle.spice import SpiceError, run, write_spiceinit  # noqa: E402
from bugle.vfit import (FitError, closed_loop, closed_loop_slow_term, fit_error,  # noqa: E402
                        vector_fit, zeros)

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LEVELS = [0.24, 0.39, 0.54, 0.69, 0.84]
VSUM = 0.25
HELD_V = 0.005
T_SAMPLE = 48e-9
# Closed-loop modes under 20 Hz hold still through a phase: the loop gain itself falls below
# about 300 Hz, whatever the servo's choke or the nodes' shunts.
FLOOR_HZ = 20.0
ORDERS = [10, 12, 14, 16, 18, 20, 22, 24]
AGREE = 0.05
AGREE_V = 1e-6
# The orders must agree on the slow share to 5 % or to 1 uV of the largest step, at every level.
# A floor of 1 uV of each level's own step would accept at 0.24 V (a 10 mV step) two fits 1e-4
# apart, coarser than the shares themselves, and those slow terms are read for the pair's balance.
AGREE_STEP_V = max(abs(level - VSUM) for level in LEVELS)


def deck():
    """The bench deck with its own includes replaced by the run's header, netlist and wiring."""
    with open(os.path.join(ROOT, "benches", "doublet.sp")) as f:
        lines = f.read().splitlines()
    body = [line for line in lines[1:] if not line.lower().startswith(".include")]
    head = [lines[0],
            f".include {os.environ['SIGNOFF_HEADER']}",
            f".include {os.environ['SIGNOFF_NETLIST']}",
            f".include {os.path.join(ROOT, 'cells', 'mdac.sp')}"]
    return "\n".join(head + body) + "\n"


def read_loop_gain(path):
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] < 3 or len(data) < 100:
        raise FitError(f"{path}: not a loop-gain table")
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def crossover_hz(f, t):
    """First frequency where |T| falls through 1, interpolated in log-log."""
    mag = np.log(np.abs(t))
    below = np.nonzero((mag[:-1] > 0) & (mag[1:] <= 0))[0]
    if len(below) == 0:
        raise FitError("the loop gain does not cross unity in the band")
    i = below[0]
    x0, x1 = np.log(f[i]), np.log(f[i + 1])
    return float(np.exp(x0 + (x1 - x0) * mag[i] / (mag[i] - mag[i + 1])))


def upper(x):
    """One root of each conjugate pair, and every real root."""
    return x.imag >= -1e-9 * abs(x)


def step_v(level):
    """P2 starts with OUT at VSUM, so a level's step is its distance from VSUM."""
    return abs(level - VSUM)


def slow_terms(poles, residues, d, fc, step):
    """Closed-loop modes between FLOOR_HZ and fc/10: (frequency in Hz, mV at T_SAMPLE) each, for
    an output step of step volts. A mode's sign is that of its share of the step: negative
    where the output approaches its final value from the side it started on. A conjugate pair
    counts once, and modes that cancel to under 0.1 uV are left out."""
    lam, gains, h0 = closed_loop(poles, residues, d)
    terms = {}
    for x, g in zip(lam, gains):
        f = abs(x) / (2 * np.pi)
        if FLOOR_HZ <= f < fc / 10 and upper(x):
            share = g / x * np.exp(x * T_SAMPLE) / h0
            mv = (2 if x.imag > 1e-9 * abs(x) else 1) * share.real * step * 1e3
            key = round(float(np.log(f)), 6)
            terms[key] = (f, terms.get(key, (f, 0.0))[1] + mv)
    return sorted(v for v in terms.values() if abs(v[1]) >= 1e-4)


def fit(f, t, fc):
    """The first order whose slow share agrees with the order below it."""
    last, before = None, None
    for order in ORDERS:
        try:
            poles, residues, d = vector_fit(f, t, order=order)
        except FitError as error:
            last, before = error, None
            continue
        tail = closed_loop_slow_term(poles, residues, d, T_SAMPLE, fc / 10, FLOOR_HZ)
        if before is not None and abs(tail - before) <= AGREE * abs(tail) + AGREE_V / AGREE_STEP_V:
            return poles, residues, d
        before = tail
    raise FitError(f"no fit up to order {ORDERS[-1]} settles on its slow terms"
                   + (f" ({last})" if last else ""))


def pairs_below(poles, zeros_, top_hz):
    """Zeros of T between FLOOR_HZ and top_hz, each with its own pole, the nearest pairs (in
    log frequency) taken first. Pairs that cancel to 1e-4 are fitting artefacts."""
    fp = sorted({abs(p) / (2 * np.pi) for p in poles if upper(p)})
    fz = sorted({abs(z) / (2 * np.pi) for z in zeros_ if upper(z)})
    fz = [z for z in fz if FLOOR_HZ <= z < top_hz]
    options = sorted((abs(np.log(p / z)), z, p) for z in fz for p in fp)
    out, used = [], set()
    for _, z, p in options:
        if z in used or p in used:
            continue
        used |= {z, p}
        if p < top_hz and abs(z - p) > 1e-4 * p:
            out.append((z, p))
    return sorted(out)


def level_figures(k, f, t, step):
    """Figures of level k from its loop gain t at frequencies f, for an output step of step
    volts: (tail in mV, doublet formula in mV, lines to print)."""
    fc = crossover_hz(f, t)
    band = f >= FLOOR_HZ
    poles, residues, d = fit(f[band], t[band], fc)
    slow = closed_loop_slow_term(poles, residues, d, T_SAMPLE, fc / 10, FLOOR_HZ)
    tail_mv = abs(slow) * step * 1e3
    lam = closed_loop(poles, residues, d)[0]
    pairs = pairs_below(poles, zeros(poles, residues, d, lam), fc / 10)
    formula_mv = max([abs(z - p) / fc * step * 1e3 for z, p in pairs], default=0.0)

    lines = [f"step_v_{k} = {step:.4f}",
             f"fit_order_{k} = {len(poles)}",
             f"fit_err_pct_{k} = {100 * fit_error(poles, residues, d, f[band], t[band]):.4f}",
             f"crossover_mhz_{k} = {fc / 1e6:.5f}"]
    for j, (x, mv) in enumerate(slow_terms(poles, residues, d, fc, step)):
        lines += [f"slow_pole_khz_{k}_{j} = {x / 1e3:.5f}", f"slow_term_mv_{k}_{j} = {mv:.6f}"]
    for j, (z, p) in enumerate(pairs):
        lines += [f"pair_fz_khz_{k}_{j} = {z / 1e3:.5f}", f"pair_fp_khz_{k}_{j} = {p / 1e3:.5f}"]
    lines += [f"tail_mv_{k} = {tail_mv:.6f}", f"formula_mv_{k} = {formula_mv:.6f}"]
    return tail_mv, formula_mv, lines


def main():
    folder = os.environ["SIGNOFF_DIR"]
    for k in range(len(LEVELS)):
        path = os.path.join(folder, f"doublet_t{k}.txt")
        if os.path.exists(path):
            os.remove(path)
    try:
        write_spiceinit(folder, os.environ["SIGNOFF_HEADER"])
        held = [f"held_{k}" for k in range(len(LEVELS))]
        done = run(deck(), folder, "doublet", ["loop_levels"] + held)
        if done["loop_levels"] != len(LEVELS):
            raise SpiceError(f"the deck ran {done['loop_levels']:g} levels, not {len(LEVELS)}")
        tails, formulas, lines = [], [], []
        for k, level in enumerate(LEVELS):
            if abs(done[f"held_{k}"] - level) > HELD_V:
                raise SpiceError(f"level {k} held OUT at {done[f'held_{k}']:.4f} V, not {level} V")
            f, t = read_loop_gain(os.path.join(folder, f"doublet_t{k}.txt"))
            tail, formula, more = level_figures(k, f, t, step_v(level))
            tails.append(tail)
            formulas.append(formula)
            lines += more
    except (SpiceError, FitError, OSError, ValueError) as error:
        sys.exit(f"doublet: {error}, no figure")

    # Figures only once every level has run and fitted
    print("\n".join(lines))
    print(f"tail_mv = {max(tails):.6f}")
    print(f"tail_level_v = {LEVELS[tails.index(max(tails))]:.2f}")
    print(f"formula_mv = {max(formulas):.6f}")


if __name__ == "__main__":
    main()
