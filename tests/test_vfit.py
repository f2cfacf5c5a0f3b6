# ------------------------------------------------------------------------------------------
# test_vfit.py
# Vector fit and slow terms on known loop gains
# ------------------------------------------------------------------------------------------
import numpy as np
import pytest

from bugle.vfit import (FitError, closed_loop, closed_loop_slow_term, evaluate, vector_fit,
                        zeros)

W = 2 * np.pi
FREQ = np.logspace(1, np.log10(2e9), 400)
T_SAMPLE = 48e-9


# Known loop gains
# Gain, zeros and poles in Hz. The second has a complex zero pair between two poles, as the
# stage's cascade-zero doublet shows on the fitted loop.
REAL_DOUBLET = dict(gain=1e6, zeros=[20e3], poles=[50, 24e3, 300e6])
COMPLEX_DOUBLET = dict(gain=1e4, zeros=[-19.5e3 + 14.3e3j, -19.5e3 - 14.3e3j],
                       poles=[2e3, 32.5e3, 49.4e3, 300e6])


def roots(values):
    """Left-half-plane roots in rad/s: a real entry f stands for -2 pi f."""
    return np.array([W * v if np.iscomplex(v) else -W * v for v in values], dtype=complex)


def polynomials(case):
    """Numerator and denominator of T(s), unity gain at DC scaled to case['gain']."""
    z, p = roots(case["zeros"]), roots(case["poles"])
    num = np.real(np.poly(z))
    den = np.real(np.poly(p))
    k = case["gain"] * den[-1] / num[-1]
    return k * num, den


def response(case, f=FREQ):
    num, den = polynomials(case)
    s = 1j * W * f
    return np.polyval(num, s) / np.polyval(den, s)


def slow_reference(case, slow_hz, t=T_SAMPLE):
    """Step response of T/(1 + T) from its polynomials: the part from poles under slow_hz,
    relative to the final value."""
    num, den = polynomials(case)
    closed = np.polyadd(den, num)
    h0 = num[-1] / closed[-1]
    total = 0
    for lam in np.roots(closed):
        if abs(lam) < W * slow_hz:
            residue = np.polyval(num, lam) / np.polyval(np.polyder(closed), lam)
            total += residue / lam * np.exp(lam * t)
    return (total / h0).real


def test_real_doublet_poles_and_residues():
    h = response(REAL_DOUBLET)
    poles, residues, d = vector_fit(FREQ, h, order=3)
    want = np.sort(roots(REAL_DOUBLET["poles"]).real)
    assert np.sort(poles.real) == pytest.approx(want, rel=1e-6)
    assert np.max(np.abs(poles.imag)) < 1e-6 * np.min(np.abs(poles))

    # Residues against the partial fractions of the known polynomials
    num, den = polynomials(REAL_DOUBLET)
    for p, r in zip(poles, residues):
        exact = np.polyval(num, p) / np.polyval(np.polyder(den), p)
        assert r == pytest.approx(exact, rel=1e-5)
    assert abs(d) < 1e-6

    # The zero, sought from the closed-loop poles
    found = zeros(poles, residues, d, closed_loop(poles, residues, d)[0])
    assert found == pytest.approx(roots(REAL_DOUBLET["zeros"]), rel=1e-6)


@pytest.mark.parametrize("case", [REAL_DOUBLET, COMPLEX_DOUBLET], ids=["real", "complex"])
@pytest.mark.parametrize("order", [4, 8])
def test_slow_term_recovered(case, order):
    h = response(case)
    poles, residues, d = vector_fit(FREQ, h, order=order)
    fc = 1e4 * 5e3
    got = closed_loop_slow_term(poles, residues, d, T_SAMPLE, fc / 10, 20)
    want = slow_reference(case, fc / 10)
    assert abs(want) > 1e-5
    assert got == pytest.approx(want, rel=0.01)


def test_complex_zeros_recovered_from_a_loose_order():
    h = response(COMPLEX_DOUBLET)
    poles, residues, d = vector_fit(FREQ, h, order=8)
    found = zeros(poles, residues, d, closed_loop(poles, residues, d)[0])
    for want in roots(COMPLEX_DOUBLET["zeros"]):
        assert np.min(np.abs(found - want)) < 1e-6 * abs(want)


def test_real_doublet_against_formula():
    # Slow term about (f_p - f_z) / f_c for a small doublet far under the crossover
    h = response(REAL_DOUBLET)
    poles, residues, d = vector_fit(FREQ, h, order=3)
    fc = 1e6 * 50 * 24e3 / 20e3
    got = closed_loop_slow_term(poles, residues, d, T_SAMPLE, fc / 10, 20)
    assert abs(got) == pytest.approx((24e3 - 20e3) / fc, rel=0.05)


def test_floor_leaves_out_low_modes():
    h = response(REAL_DOUBLET)
    poles, residues, d = vector_fit(FREQ, h, order=3)
    assert closed_loop_slow_term(poles, residues, d, T_SAMPLE, 5e6, 1e5) == 0


def test_fit_reproduces_data():
    h = response(COMPLEX_DOUBLET)
    poles, residues, d = vector_fit(FREQ, h, order=6)
    assert np.max(np.abs(evaluate(poles, residues, d, FREQ) / h - 1)) < 1e-6


# Bad data
def test_garbled_response_raises():
    rng = np.random.default_rng(1)
    h = response(COMPLEX_DOUBLET) * (1 + 0.2 * rng.standard_normal(len(FREQ)))
    with pytest.raises(FitError):
        vector_fit(FREQ, h, order=8)


def test_too_short_response_raises():
    f = FREQ[::40]
    with pytest.raises(FitError):
        vector_fit(f, response(COMPLEX_DOUBLET, f), order=8)


@pytest.mark.parametrize("spoil", ["nan", "reversed", "zero"])
def test_unfit_samples_raise(spoil):
    f = FREQ.copy()
    h = response(REAL_DOUBLET)
    if spoil == "nan":
        h[100] = np.nan
    elif spoil == "reversed":
        f = f[::-1]
    else:
        h[100] = 0
    with pytest.raises(FitError):
        vector_fit(f, h, order=4)
