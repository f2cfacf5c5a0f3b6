# ------------------------------------------------------------------------------------------
# vfit.py
# Rational fit of a frequency response, and slow step terms
# ------------------------------------------------------------------------------------------
"""Vector fitting (Gustavsen and Semlyen, 1999) of sampled H(j w) by

    H(s) = d + sum_k r_k / (s - p_k)

with relative weighting, so that a loop gain spanning many decades is fitted evenly.
"""
import numpy as np

TOLERANCE = 0.02


class FitError(ValueError):
    """The data cannot be fitted, or the fit does not describe it."""


def _start_poles(w, order):
    pairs = order // 2
    beta = np.logspace(np.log10(w[0]), np.log10(w[-1]), pairs)
    poles = []
    for b in beta:
        poles += [-b / 100 + 1j * b, -b / 100 - 1j * b]
    if order % 2:
        poles.append(-np.sqrt(w[0] * w[-1]))
    return np.array(poles, dtype=complex)


def _basis(s, poles):
    """Real-valued partial-fraction basis: complex pairs as (1/(s-p) + 1/(s-p*)) and
    j(1/(s-p) - 1/(s-p*)), real poles as 1/(s-p)."""
    cols, kinds = [], []
    k = 0
    while k < len(poles):
        p = poles[k]
        if abs(p.imag) > 1e-12 * abs(p):
            a = 1 / (s - p) + 1 / (s - np.conj(p))
            b = 1j / (s - p) - 1j / (s - np.conj(p))
            cols += [a, b]
            kinds += ["re", "im"]
            k += 2
        else:
            cols.append(1 / (s - p.real))
            kinds.append("real")
            k += 1
    return np.array(cols).T, kinds


def _pairs(poles):
    """Poles ordered as conjugate pairs (positive imaginary part first), then real ones."""
    cplx = sorted([p for p in poles if p.imag > 1e-12 * abs(p)], key=abs)
    real = sorted([p.real for p in poles if abs(p.imag) <= 1e-12 * abs(p)], key=abs)
    out = []
    for p in cplx:
        out += [p, np.conj(p)]
    return np.array(out + [complex(r) for r in real], dtype=complex)


def _solve_real(a, b):
    ar = np.vstack([a.real, a.imag])
    br = np.concatenate([b.real, b.imag])
    # Columns scaled to unit norm: the basis spans many decades.
    scale = np.linalg.norm(ar, axis=0)
    scale[scale == 0] = 1
    x, *_ = np.linalg.lstsq(ar / scale, br, rcond=None)
    return x / scale


def _residues_from(x, poles, kinds):
    res = []
    i = 0
    for kind in kinds:
        if kind == "re":
            res += [x[i] + 1j * x[i + 1], x[i] - 1j * x[i + 1]]
            i += 2
        elif kind == "real":
            res.append(complex(x[i]))
            i += 1
    return np.array(res)


def vector_fit(f, h, order=8, iterations=20, tolerance=TOLERANCE):
    """Fit h sampled at frequencies f (Hz). Returns (poles, residues, d) in rad/s. Raises
    FitError when the data are unfit or the fit misses any sample by more than tolerance
    (relative)."""
    f = np.asarray(f, dtype=float)
    h = np.asarray(h, dtype=complex)
    if f.ndim != 1 or f.shape != h.shape or len(f) < 3 * order:
        raise FitError("need one complex sample per frequency, at least three per pole")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(h))) or np.any(np.diff(f) <= 0):
        raise FitError("frequencies must rise and every sample must be finite")
    if f[0] <= 0 or np.any(h == 0):
        raise FitError("frequencies must be positive and no sample may be zero")
    w = 2 * np.pi * f
    s = 1j * w
    weight = 1 / np.abs(h)
    poles = _start_poles(w, order)
    for _ in range(iterations):
        phi, kinds = _basis(s, poles)
        n = phi.shape[1]
        a = np.hstack([phi, np.ones((len(s), 1)), -h[:, None] * phi]) * weight[:, None]
        x = _solve_real(a, h * weight)
        c_sigma = x[n + 1:]

        # New poles: eigenvalues of A - b c^T in real form
        amat = np.zeros((n, n))
        bvec = np.zeros(n)
        i = 0
        k = 0
        while i < n:
            p = poles[k]
            if kinds[i] == "re":
                amat[i:i + 2, i:i + 2] = [[p.real, p.imag], [-p.imag, p.real]]
                bvec[i:i + 2] = [2, 0]
                i += 2
                k += 2
            else:
                amat[i, i] = p.real
                bvec[i] = 1
                i += 1
                k += 1
        new = np.linalg.eigvals(amat - np.outer(bvec, c_sigma))
        if not np.all(np.isfinite(new)):
            raise FitError("the pole iteration diverged")
        new = np.where(new.real > 0, -np.conj(new), new)
        poles = _pairs(new)

    phi, kinds = _basis(s, poles)
    a = np.hstack([phi, np.ones((len(s), 1))]) * weight[:, None]
    x = _solve_real(a, h * weight)
    residues = _residues_from(x[:-1], poles, kinds)
    d = x[-1]
    err = fit_error(poles, residues, d, f, h)
    if not np.isfinite(err) or err > tolerance:
        raise FitError(f"the fit misses the data by {err:.3g} (relative)")
    return poles, residues, d


def fit_error(poles, residues, d, f, h):
    """Largest relative error of the fit over the samples."""
    model = evaluate(poles, residues, d, f)
    return float(np.max(np.abs(model - h) / np.abs(h)))


def evaluate(poles, residues, d, f):
    s = 2j * np.pi * np.asarray(f, dtype=float)
    return d + np.sum(residues[None, :] / (s[:, None] - poles[None, :]), axis=1)


def zeros(poles, residues, d, near):
    """Zeros (rad/s) of d + sum r_k / (s - p_k), by Newton's method from each point of near.
    The eigenvalue form loses them when the poles span many decades, so start from the
    closed-loop poles: where the loop gain is well above one, a zero lies beside each."""
    found = []
    for s in np.asarray(near, dtype=complex):
        for _ in range(60):
            with np.errstate(all="ignore"):
                step = (d + np.sum(residues / (s - poles))) / -np.sum(residues / (s - poles) ** 2)
            if not np.isfinite(step):
                break
            s = s - step
            if abs(step) <= 1e-12 * abs(s):
                if not any(abs(s - z) <= 1e-9 * abs(s) for z in found):
                    found.append(s)
                break
    return np.array(found, dtype=complex)


def closed_loop(poles, residues, d):
    """Modes of the unity-feedback closed loop H = T / (1 + T) of a fitted loop gain T.
    Returns (lam, gains, h0): H(s) = d/(1 + d) + sum gains / (s - lam), H(0) = h0."""
    n = len(poles)
    a = np.diag(poles) - np.outer(np.ones(n), residues) / (1 + d)
    b = np.ones(n) / (1 + d)
    c = residues / (1 + d)
    lam, vec = np.linalg.eig(a)
    left = np.linalg.solve(vec, b)
    gains = (c @ vec) * left
    h0 = d / (1 + d) + np.sum(gains / (-lam))
    return lam, gains, h0


def closed_loop_slow_term(poles, residues, d, t, slow_hz, floor_hz=0.0):
    """The part of the closed loop's unit-step response at time t that comes from
    closed-loop poles between floor_hz and slow_hz, relative to the final value H(0)."""
    lam, gains, h0 = closed_loop(poles, residues, d)
    band = (np.abs(lam) < 2 * np.pi * slow_hz) & (np.abs(lam) >= 2 * np.pi * floor_hz)
    slow = np.sum(gains[band] / lam[band] * np.exp(lam[band] * t))
    return complex(slow / h0).real
