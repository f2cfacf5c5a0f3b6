# ------------------------------------------------------------------------------------------
# model.py
# Behavioural model of the residue stage and pipeline
# ------------------------------------------------------------------------------------------
"""The 1.5-bit residue stage as equations, and a 10-bit pipeline built from it.

One stage, with x = VIN - VCM and r = Cs/Cf:

    D           = +1 above VCM + VREF/4 + off_hi, -1 below VCM - VREF/4 + off_lo, else 0
    target      = VCM + (1 + r) x - r D VREF
    final       = target - (Vd(final) - Vd(VSUM)) / beta        (finite gain, from VSUM)
    VRES        = final + (final - VSUM) (slow(final) - exp(-t_amp / tau)) + offset

Vd(OUT) is the op-amp's differential input that holds OUT; with a plain gain A it is
(OUT - VSUM) / A, and final - VSUM = (target - VSUM) / (1 + 1/(beta A)). OUT starts each
amplify phase at VSUM, so the step is final - VSUM; tau is the closed loop's time constant and
slow(OUT) the doublet's slow term at t_amp as a share of the step. The offset is the charge the
top-plate switch leaves on SUM, referred to OUT. Noise is input-referred, one draw a sample.

The pipeline has eight such stages and a two-bit flash; digital correction adds each stage's
code D + 1 with one bit of overlap: word = sum_k (D_k + 1) 2^(9 - k) + flash.
"""
from dataclasses import dataclass, field, replace

import numpy as np

VCM, VREF, VSUM = 0.54, 0.3, 0.25
STAGES, BITS = 8, 10


class ModelError(ValueError):
    """A parameter is missing, not finite, or out of its range."""


@dataclass
class Stage:
    cs_over_cf: float = 1.0
    beta: float = 0.5
    gain: float = np.inf
    vd_levels: tuple = ()
    vd_volts: tuple = ()
    tau: float = 0.0
    t_amp: float = 48e-9
    slow_levels: tuple = ()
    slow_share: tuple = ()
    offset: float = 0.0
    off_hi: float = 0.0
    off_lo: float = 0.0
    noise_in: float = 0.0
    vcm: float = VCM
    vref: float = VREF
    vsum: float = VSUM

    def __post_init__(self):
        for name in ("cs_over_cf", "beta", "gain", "tau", "t_amp", "offset", "off_hi", "off_lo",
                     "noise_in"):
            value = getattr(self, name)
            if not isinstance(value, (int, float)) or np.isnan(value):
                raise ModelError(f"stage parameter {name} is {value!r}")
        if not (self.cs_over_cf > 0 and 0 < self.beta <= 1 and self.gain > 0):
            raise ModelError("need cs_over_cf > 0, 0 < beta <= 1 and gain > 0")
        if self.tau < 0 or self.noise_in < 0 or self.t_amp <= 0:
            raise ModelError("need tau >= 0, noise_in >= 0 and t_amp > 0")
        for levels, values in ((self.vd_levels, self.vd_volts),
                               (self.slow_levels, self.slow_share)):
            if len(levels) != len(values):
                raise ModelError("a curve needs as many values as levels")
            if len(levels) and not (np.all(np.isfinite(levels)) and np.all(np.isfinite(values))):
                raise ModelError("a curve holds a value that is not finite")
            if len(levels) > 1 and np.any(np.diff(levels) <= 0):
                raise ModelError("a curve's levels must rise")

    # Decision
    def decide(self, vin):
        vin = np.asarray(vin, dtype=float)
        hi = vin > self.vcm + self.vref / 4 + self.off_hi
        lo = vin < self.vcm - self.vref / 4 + self.off_lo
        return np.where(hi, 1, np.where(lo, -1, 0))

    # Static error of the op-amp
    def vd(self, out):
        """Vd(OUT) - Vd(VSUM): the measured curve where there is one, else (OUT - VSUM) / A."""
        out = np.asarray(out, dtype=float)
        if len(self.vd_levels):
            curve = np.interp(out, self.vd_levels, self.vd_volts)
            return curve - np.interp(self.vsum, self.vd_levels, self.vd_volts)
        return (out - self.vsum) / self.gain

    def final(self, target):
        """Solve final = target - vd(final) / beta (a contraction: |dVd/dOUT| / beta << 1)."""
        out = np.asarray(target, dtype=float).copy()
        for _ in range(50):
            step = target - self.vd(out) / self.beta - out
            out = out + step
            if np.all(np.abs(step) < 1e-12):
                return out
        raise ModelError("the finite-gain solution does not converge")

    def slow(self, out):
        if not len(self.slow_levels):
            return np.zeros_like(np.asarray(out, dtype=float))
        return np.interp(out, self.slow_levels, self.slow_share)

    # Residue
    def residue(self, vin, d=None, noise=None):
        """(D, VRES) for held inputs vin; noise is an input-referred draw per sample or None."""
        vin = np.asarray(vin, dtype=float)
        if d is None:
            d = self.decide(vin)
        x = vin - self.vcm + (0.0 if noise is None else noise)
        r = self.cs_over_cf
        target = self.vcm + (1 + r) * x - r * d * self.vref
        final = self.final(target)
        left = np.exp(-self.t_amp / self.tau) if self.tau > 0 else 0.0
        vres = final + (final - self.vsum) * (self.slow(final) - left) + self.offset
        return d, vres


def ideal_stage(**changes):
    return replace(Stage(), **changes)


@dataclass
class Pipeline:
    """Eight stages in a row and a two-bit flash on the last residue."""
    stages: list = field(default_factory=lambda: [Stage() for _ in range(STAGES)])
    flash_offsets: tuple = (0.0, 0.0, 0.0)
    seed: int = 1

    def __post_init__(self):
        if len(self.stages) != STAGES:
            raise ModelError(f"a {BITS}-bit pipeline has {STAGES} stages, not {len(self.stages)}")

    def convert(self, vin):
        """Stage codes (n x 8, D = -1, 0, +1), flash codes (n) and corrected words (n)."""
        rng = np.random.default_rng(self.seed)
        v = np.asarray(vin, dtype=float)
        codes = np.zeros((len(v), STAGES), dtype=int)
        for k, stage in enumerate(self.stages):
            noise = rng.normal(0.0, stage.noise_in, len(v)) if stage.noise_in > 0 else None
            codes[:, k], v = stage.residue(v, noise=noise)
        flash = self.flash(v)
        return codes, flash, correct(codes, flash)

    def flash(self, v):
        """Two bits from three comparators at VCM - VREF/2, VCM, VCM + VREF/2."""
        levels = VCM + VREF * np.array([-0.5, 0.0, 0.5]) + np.asarray(self.flash_offsets)
        return np.sum(np.asarray(v)[:, None] > levels[None, :], axis=1)


def correct(codes, flash):
    """Digital error correction: word = sum_k (D_k + 1) 2^(9 - k) + flash, k = 1 ... 8."""
    codes = np.asarray(codes)
    weights = 2 ** (BITS - 1 - np.arange(1, STAGES + 1))
    return (codes + 1) @ weights + np.asarray(flash)


def ideal_word(vin):
    """The ideal 10-bit quantiser over VCM +- VREF: floor((x / VREF + 1) 2^9), clipped."""
    x = (np.asarray(vin, dtype=float) - VCM) / VREF
    return np.clip(np.floor((x + 1) * 2 ** (BITS - 1)), 0, 2 ** BITS - 1).astype(int)


# ------------------------------------------------------------------------------------------
# Spectrum
# ------------------------------------------------------------------------------------------
def coherent_sine(n, cycles, amplitude=VREF * (1 - 2.0 ** -BITS), phase=0.3):
    """n samples of a sine with an odd whole number of cycles (coherent, every code visited)."""
    if cycles % 2 == 0 or np.gcd(n, cycles) != 1:
        raise ModelError("cycles must be odd and prime to n")
    return VCM + amplitude * np.sin(2 * np.pi * cycles * np.arange(n) / n + phase)


def sndr_db(words, cycles):
    """SNDR of coherently sampled words: the signal bin against every other bin but DC."""
    y = np.asarray(words, dtype=float)
    if len(y) < 16 or not np.all(np.isfinite(y)):
        raise ModelError("sndr_db needs at least 16 finite samples")
    spectrum = np.abs(np.fft.rfft(y - y.mean())) ** 2
    signal = spectrum[cycles]
    rest = spectrum[1:].sum() - signal
    if signal <= 0 or rest <= 0:
        raise ModelError("no signal or no noise in the spectrum")
    return 10 * np.log10(signal / rest)
