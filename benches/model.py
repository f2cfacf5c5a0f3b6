# ------------------------------------------------------------------------------------------
# model.py
# Stage model from block runs, against the whole stage
# ------------------------------------------------------------------------------------------
import json
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, replace

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))

from bugle.model import (VCM, VREF, VSUM, ModelError, Pipeline, Stage,  # noqa: E402
                         coherent_sine, sndr_db)
from bugle.raw import RawError, read_raw  # noqa: E402
from bugle.spice import SpiceError, bench_deck, run, write_spiceinit  # noqa: E402
from bugle.vfit import FitError, closed_loop_slow_term  # noqa: E402
import doublet as loop  # noqa: E402

BOLTZMANN = 1.380649e-23
T_AMP = 48e-9
SINE_SAMPLES, SINE_CYCLES = 4096, 1021
SEED = 7


def deck(*path, extra=()):
    return bench_deck(os.path.join(ROOT, "benches", *path), os.environ["SIGNOFF_HEADER"],
                      os.environ["SIGNOFF_NETLIST"], extra)


def table(path, columns, rows_min):
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] < columns or len(data) < rows_min or not np.all(np.isfinite(data)):
        raise ModelError(f"{path}: not a table of {columns} columns and {rows_min} rows")
    return data


# ------------------------------------------------------------------------------------------
# Block runs
# ------------------------------------------------------------------------------------------
def vd_curve(out, vd):
    """Vd(OUT) in rising OUT, and the gain as the inverse slope of Vd within 50 mV of VCM."""
    order = np.argsort(out)
    out, vd = np.asarray(out)[order], np.asarray(vd)[order]
    near = np.abs(out - VCM) < 0.05
    if np.count_nonzero(near) < 3:
        raise ModelError(f"{np.count_nonzero(near)} points of the Vd curve within 50 mV of VCM")
    slope = np.polyfit(out[near], vd[near], 1)[0]
    return tuple(out), tuple(vd), 1.0 / slope


def opamp_curve(folder):
    """Vd(OUT) over the swing, from the op-amp's open-loop bench, and the gain at VCM."""
    run(deck("opamp_ol.sp"), folder, "opamp", ["dc_gain_db"])
    data = table(os.path.join(folder, "opamp_vd.txt"), 3, 100)
    return vd_curve(data[:, 1], data[:, 2])


def loop_terms(folder):
    """Closed-loop time constant and the slow share at T_AMP at each output level."""
    done = run(loop.deck(), folder, "loop", ["loop_levels"])
    if done["loop_levels"] != len(loop.LEVELS):
        raise SpiceError(f"the loop deck ran {done['loop_levels']:g} levels")
    taus, shares = [], []
    for k in range(len(loop.LEVELS)):
        f, t = loop.read_loop_gain(os.path.join(folder, f"doublet_t{k}.txt"))
        fc = loop.crossover_hz(f, t)
        band = f >= loop.FLOOR_HZ
        poles, residues, d = loop.fit(f[band], t[band], fc)
        shares.append(closed_loop_slow_term(poles, residues, d, T_AMP, fc / 10, loop.FLOOR_HZ))
        taus.append(1 / (2 * np.pi * fc))
    return max(taus), tuple(loop.LEVELS), tuple(shares)


def array_caps(folder):
    got = run(deck("model", "array.sp"), folder, "array", ["cs_ff", "cf_ff", "csum_ff"])
    return got["cs_ff"] * 1e-15, got["cf_ff"] * 1e-15, got["csum_ff"] * 1e-15


def thresholds(folder):
    """Comparator trip points on the ladder, signed distance from VCM +- VREF/4."""
    got = run(deck("cmp_t.sp", extra=[".param thr_only=1"]), folder, "cmp",
              ["thr_hi_err_mv", "thr_lo_err_mv"])
    return got["thr_hi_err_mv"] * 1e-3, got["thr_lo_err_mv"] * 1e-3


def zero_step_offset(folder):
    got = run(deck("model", "offset.sp"), folder, "offset", ["vres_end"])
    return got["vres_end"]


def offset_of(stage, vres_zero):
    """VRES of the zero-step input (VIN = 0.245 V at D = -1, so OUT stays at VSUM) less what
    the stage's equations give there: positive when the stage ends above the model."""
    return vres_zero - stage.residue(np.array([0.245]), d=np.array([-1]))[1][0]


# ------------------------------------------------------------------------------------------
# Noise estimate
# ------------------------------------------------------------------------------------------
OPAMP_PATHS = (".xota.", ".xbias.")
RPPD_THERMAL = re.compile(r"^onoise_n\.(.+\.nr1)_body thermal noise$")


def integrate(frequency, density_sq):
    return float(np.trapezoid(density_sq, frequency))


def noise_run(folder, name):
    run(deck("model", name + ".sp"), folder, name, ["ran"])
    vectors = read_raw(os.path.join(folder, name + ".raw"))
    frequency = vectors["frequency"].real
    if len(frequency) < 100 or frequency[-1] < 1e10:
        raise ModelError(f"{name}: the noise sweep does not reach 10 GHz")
    return frequency, vectors


def device_vectors(vectors):
    """Each device's own output-noise density (not its parts)."""
    names = [k for k in vectors if k.startswith("onoise_") and k != "onoise_spectrum"]
    return [k for k in names if not any(k.startswith(other + "_") for other in names)]


def rppd_check(vectors, frequency):
    """The op-amp's poly resistors, each with body thermal noise above zero at 1 MHz."""
    at = np.searchsorted(frequency, 1e6)
    found = {m.group(1): abs(vectors[k][at]) for k in vectors
             if (m := RPPD_THERMAL.match(k)) and ".xota." in k}
    if not found:
        raise ModelError("no rppd device of the op-amp in the noise run")
    silent = [name for name, v in found.items() if not v > 0]
    if silent:
        raise ModelError(f"rppd devices {silent} make no noise, so the estimate misses them")
    return len(found)


def noise_figures(f1, v1, f2, v2, c_sample, temp_c, gain):
    """kT/C of sampling, the op-amp's share of the sampled voltage in P1, and every device's
    noise on the next stage's capacitor in P2 referred back through the stage's gain."""
    opamp = [k for k in device_vectors(v1) if any(p in k for p in OPAMP_PATHS)]
    if not opamp:
        raise ModelError("no device of the op-amp or its bias in the P1 noise run")
    p1 = np.sqrt(integrate(f1, sum(np.abs(v1[k]) ** 2 for k in opamp)))
    p2 = np.sqrt(integrate(f2, np.abs(v2["onoise_spectrum"]) ** 2)) / gain
    ktc = np.sqrt(BOLTZMANN * (temp_c + 273.15) / c_sample)
    return ktc, p1, p2


def noise_terms(folder, c_sample, temp_c, gain):
    f1, v1 = noise_run(folder, "noise_p1")
    f2, v2 = noise_run(folder, "noise_p2")
    ktc, p1, p2 = noise_figures(f1, v1, f2, v2, c_sample, temp_c, gain)
    rppd = [rppd_check(v, f) for f, v in ((f1, v1), (f2, v2))]
    return ktc, p1, p2, rppd


# ------------------------------------------------------------------------------------------
# Whole stage
# ------------------------------------------------------------------------------------------
POINT = re.compile(r"^point\s+(\d+)\s+vin\s+(\S+)\s+d\s+(\S+)\s+vres\s+(\S+)\s+err_mv\s+(\S+)")


def parse_points(text, count=26):
    """VIN, D and VRES of each "point" line of the residue deck's log."""
    points = [[float(m.group(g)) for g in (2, 3, 4)]
              for line in text.splitlines() if (m := POINT.match(line))]
    if len(points) != count:
        raise ModelError(f"the whole-stage run gave {len(points)} points, not {count}")
    return np.array(points)


def stage_points(folder):
    """The whole stage on the residue bench's held inputs."""
    run(deck("residue.sp"), folder, "stage", ["err_max_mv"])
    with open(os.path.join(folder, "stage.log")) as f:
        return parse_points(f.read())


# ------------------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------------------
def spectrum_file(path, words, cycles):
    y = np.asarray(words, dtype=float)
    power = np.abs(np.fft.rfft((y - y.mean()) * 2 / len(y))) ** 2 / 2
    full_scale = (2 ** 10 / 2) ** 2 / 2
    freq_mhz = np.arange(len(power)) * 10.0 / len(y)
    with open(path, "w") as f:
        f.write(f"# model spectrum, {len(y)} samples, signal in bin {cycles}: MHz dBFS\n")
        for x, p in zip(freq_mhz[1:], power[1:]):
            f.write(f"{x:.6f} {10 * np.log10(max(p, 1e-30) / full_scale):.3f}\n")


def main():
    folder = os.environ["SIGNOFF_DIR"]
    temp_c = float(os.environ["SIGNOFF_TEMP"])
    # The whole stage's run and the comparators' run are the longest; each runs in an ngspice of
    # its own beside the others, so that the bench's time is about that of the stage's run.
    pool = ThreadPoolExecutor(max_workers=2)
    try:
        write_spiceinit(folder, os.environ["SIGNOFF_HEADER"])
        stage_run = pool.submit(stage_points, folder)
        cmp_run = pool.submit(thresholds, folder)
        vd_levels, vd_volts, gain = opamp_curve(folder)
        tau, slow_levels, slow_share = loop_terms(folder)
        cs, cf, csum = array_caps(folder)
        vres_zero = zero_step_offset(folder)
        off_hi, off_lo = cmp_run.result()
        points = stage_run.result()

        stage = Stage(cs_over_cf=cs / cf, beta=cf / csum, gain=gain,
                      vd_levels=vd_levels, vd_volts=vd_volts, tau=tau, t_amp=T_AMP,
                      slow_levels=slow_levels, slow_share=slow_share,
                      off_hi=off_hi, off_lo=off_lo)
        offset = offset_of(stage, vres_zero)
        stage = replace(stage, offset=offset)

        ktc, p1, p2, rppd = noise_terms(folder, cs + cf, temp_c, 1 + cs / cf)
        noise_in = float(np.sqrt(ktc ** 2 + p1 ** 2 + p2 ** 2))
        stage = replace(stage, noise_in=noise_in)

        d_model, vres_model = stage.residue(points[:, 0])
        wrong = int(np.sum(d_model != points[:, 1]))
        match = np.abs(vres_model - points[:, 2])

        pipeline = Pipeline(stages=[stage] * 8, seed=SEED)
        vin = coherent_sine(SINE_SAMPLES, SINE_CYCLES)
        _, _, words = pipeline.convert(vin)
        sndr = sndr_db(words, SINE_CYCLES)
        spectrum_file(os.path.join(folder, "model_spectrum.txt"), words, SINE_CYCLES)
    except (SpiceError, FitError, ModelError, RawError, OSError, ValueError, KeyError) as error:
        pool.shutdown(cancel_futures=True)
        sys.exit(f"model: {error}, no figure")
    pool.shutdown()

    for k, (vin_k, d_k, vres_k) in enumerate(points):
        print(f"match {k + 1} vin {vin_k:.4f} d {d_k:g} vres {vres_k:.7f} "
              f"model {vres_model[k]:.7f} diff_mv {(vres_model[k] - vres_k) * 1e3:.4f}")
    with open(os.path.join(folder, "model_params.json"), "w") as f:
        json.dump(asdict(stage), f, indent=1)
    lines = [
        f"gain_db = {20 * np.log10(gain):.3f}",
        f"beta = {stage.beta:.5f}",
        f"tau_ns = {tau * 1e9:.4f}",
        f"cs_over_cf = {cs / cf:.7f}",
        f"c_sample_pf = {(cs + cf) * 1e12:.4f}",
        *[f"slow_share_ppm_{k} = {s * 1e6:.3f}" for k, s in enumerate(slow_share)],
        f"offset_mv = {offset * 1e3:.4f}",
        f"off_hi_mv = {off_hi * 1e3:.3f}",
        f"off_lo_mv = {off_lo * 1e3:.3f}",
        f"noise_ktc_uv = {ktc * 1e6:.2f}",
        f"noise_p1_opamp_uv = {p1 * 1e6:.2f}",
        f"noise_p2_uv = {p2 * 1e6:.2f}",
        f"rppd_devices = {min(rppd)}",
        f"decisions_wrong = {wrong}",
        f"noise_in_uv = {noise_in * 1e6:.2f}",
        f"match_err_mv = {match.max() * 1e3:.4f}",
        f"sndr_db = {sndr:.3f}",
    ]
    print("\n".join(lines))


if __name__ == "__main__":
    main()
