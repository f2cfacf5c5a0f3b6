#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------
# plots.py
# Datasheet plots from a sign-off build folder
# ------------------------------------------------------------------------------------------
"""Usage: tools/plots.py BUILD_DIR OUT_DIR --run "RUN NAME" [--plots NAME,NAME,...]

BUILD_DIR is the folder that holds mdac/ (build/signoff). Every input is read before anything
is drawn, so a missing or garbled input stops the script with no plot written.
"""
import argparse
import glob
import json
import math
import os
import re
import shutil
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from signoff_build import (ROOT, TAG_TEXT, BuildError, figures, load_config,  # noqa: E402
                           netlist_tag, read_text)

from bugle.model import VCM, VREF  # noqa: E402

CONFIG = os.path.join(ROOT, "signoff", "mdac.toml")
LAYOUT_PNG = os.path.join(ROOT, "doc", "ota_layout.png")
WIDTH_IN, HEIGHT_IN, DPI = 6.4, 4.0, 100
POINT = re.compile(r"^point (\d+) vin (\S+) d (\S+) vres (\S+) err_mv (\S+)\s*$")
# echo prints VRES to 1 uV, so a signed error rebuilt from it matches err_mv to about 1 uV.
SIGNED_TOLERANCE_MV = 0.002
# CLK falls at 150.05 us in the settle bench's held cycle. The residue bench reads VRES 0.3 ns
# before CLK rises, 99.7 ns into its cycle.
P2_START = 150.05e-6
SAMPLE_AT = 150.0997e-6
STEP_SPAN = 100e-9
ZOOM = 10e-9


# ------------------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------------------

def limits():
    """Each row's limit by name, from the sign-off configuration."""
    return {spec["name"]: spec for spec in load_config(CONFIG).get("spec", [])}


def corners():
    return [c["name"] for c in load_config(CONFIG).get("corner", [])]


def residue_points(log_path):
    """(vin, d, vres, err_mv, signed error in mV) of each point line, in order."""
    text = read_text(log_path)
    rows = []
    for line in text.splitlines():
        if not line.startswith("point"):
            continue
        m = POINT.match(line)
        if not m:
            raise BuildError(f"{log_path}: garbled point line: {line.strip()}")
        try:
            k, vin, d, vres, err = int(m.group(1)), *(float(x) for x in m.group(2, 3, 4, 5))
        except ValueError:
            raise BuildError(f"{log_path}: garbled point line: {line.strip()}") from None
        if not all(math.isfinite(x) for x in (vin, d, vres, err)) or d not in (-1, 0, 1):
            raise BuildError(f"{log_path}: point {k} holds a value out of range")
        if k != len(rows) + 1:
            raise BuildError(f"{log_path}: point {k} where point {len(rows) + 1} was due")
        signed = (vres - (VCM + 2 * (vin - VCM) - d * VREF)) * 1e3
        if abs(abs(signed) - err) > SIGNED_TOLERANCE_MV:
            raise BuildError(f"{log_path}: point {k} gives {abs(signed):.4f} mV from its VIN, D "
                             f"and VRES, but prints err_mv {err}")
        rows.append((vin, d, vres, err, signed))
    if len(rows) < 2:
        raise BuildError(f"{log_path}: fewer than two point lines")
    largest = figures(log_path, ["err_max_mv"])["err_max_mv"]
    if abs(largest - max(r[3] for r in rows)) > 1e-5 * largest + 1e-6:
        raise BuildError(f"{log_path}: err_max_mv {largest} is not the largest point's error")
    return np.array(rows)


def residue_runs(spec_dir):
    """Points of every corner that has a residue run, tt first; tt must be there."""
    runs = {}
    for corner in corners():
        folder = os.path.join(spec_dir, "residue", corner)
        if corner == "tt" or os.path.isdir(folder):
            runs[corner] = (residue_points(os.path.join(folder, "run.log")),
                            netlist_tag(spec_dir, "residue", corner))
    return runs


def table_file(path, columns, least_rows):
    """A whitespace table of numbers with rising first column."""
    read_text(path)
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise BuildError(f"{path}: {error}") from None
    if data.shape[1] != columns or len(data) < least_rows:
        raise BuildError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns, expected "
                         f"at least {least_rows} rows of {columns}")
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) <= 0):
        raise BuildError(f"{path}: a value is not finite, or the first column does not rise")
    return data


def crossover(f, t):
    """First frequency where |T| falls through 1 (log-log), and the phase margin there."""
    mag = np.log(np.abs(t))
    below = np.nonzero((mag[:-1] > 0) & (mag[1:] <= 0))[0]
    if len(below) == 0:
        raise BuildError("the loop gain does not cross unity in the band")
    i = below[0]
    share = mag[i] / (mag[i] - mag[i + 1])
    fc = float(np.exp(np.log(f[i]) + share * (np.log(f[i + 1]) - np.log(f[i]))))
    phase = np.unwrap(np.angle(t[i:i + 2]))
    at_fc = math.degrees(math.remainder(phase[0] + share * (phase[1] - phase[0]), 2 * math.pi))
    return fc, 180.0 + at_fc


def loop_gain(spec_dir):
    path = os.path.join(spec_dir, "doublet", "tt", "doublet_t1.txt")
    data = table_file(path, 3, 100)
    f, t = data[:, 0], data[:, 1] + 1j * data[:, 2]
    if f[0] <= 0:
        raise BuildError(f"{path}: frequencies must be positive")
    try:
        fc, margin = crossover(f, t)
    except BuildError as error:
        raise BuildError(f"{path}: {error}") from None
    return {"f": f, "t": t, "fc": fc, "margin": margin,
            "tag": netlist_tag(spec_dir, "doublet", "tt")}


def settle_step(spec_dir):
    folder = os.path.join(spec_dir, "settle", "tt")
    path = os.path.join(folder, "settle_step.txt")
    if not os.path.isfile(path):
        raise BuildError(f"{path} is missing: the settle bench writes it (wrdata), so this "
                         "run's deck predates it or stopped")
    data = table_file(path, 2, 50)
    if data[0, 0] < P2_START - 1e-9 or data[-1, 0] > P2_START + STEP_SPAN + 1e-9:
        raise BuildError(f"{path}: holds points outside the first 100 ns of P2")
    if data[0, 0] > P2_START + 1e-9 or data[-1, 0] < SAMPLE_AT:
        raise BuildError(f"{path}: covers {data[0, 0]:.6g} to {data[-1, 0]:.6g} s, not CLK "
                         "falling to the sampling instant")
    deck = read_text(os.path.join(folder, "run.sp"))
    m = re.search(r"^Bvk\s+vk\s+0\s+V=([0-9.]+)\s*$", deck, re.M)
    if not m:
        raise BuildError(f"{folder}/run.sp: no held VIN (Bvk) line")
    vin = float(m.group(1))
    d = 1 if vin > VCM + VREF / 4 else (-1 if vin < VCM - VREF / 4 else 0)
    return {"t": data[:, 0], "v": data[:, 1], "vin": vin, "ideal": VCM + 2 * (vin - VCM) - d * VREF,
            "tag": netlist_tag(spec_dir, "settle", "tt")}


def mismatch(spec_dir):
    """The figures of every mismatch sample, by sample number."""
    folders = glob.glob(os.path.join(spec_dir, "mc", "*_sample_*"))
    if not folders:
        raise BuildError(f"{spec_dir}/mc holds no sample folder")
    names = ["gain_err_pct", "thr_hi_v", "thr_hi_err_mv", "thr_lo_v", "thr_lo_err_mv"]
    samples, where = {}, set()
    for folder in folders:
        m = re.match(r"(\w+?)_sample_(\d+)$", os.path.basename(folder))
        if not m:
            raise BuildError(f"{folder}: not a sample folder")
        where.add(m.group(1))
        row = figures(os.path.join(folder, "command.log"), names)
        for side, ideal in (("hi", VCM + VREF / 4), ("lo", VCM - VREF / 4)):
            offset = (row[f"thr_{side}_v"] - ideal) * 1e3
            if abs(abs(offset) - row[f"thr_{side}_err_mv"]) > 1e-3:
                raise BuildError(f"{folder}/command.log: thr_{side}_v and thr_{side}_err_mv "
                                 "disagree")
            row[f"offset_{side}_mv"] = offset
        row["tag"] = netlist_tag(spec_dir, "mc", os.path.basename(folder))
        samples[int(m.group(2))] = row
    if len(where) != 1:
        raise BuildError(f"{spec_dir}/mc holds samples of several corners: {sorted(where)}")
    tags = {row["tag"] for row in samples.values()}
    if len(tags) != 1:
        raise BuildError(f"{spec_dir}/mc: the samples ran on different netlists")
    return {"corner": where.pop(), "samples": dict(sorted(samples.items())), "tag": tags.pop()}


def model_spectrum(spec_dir):
    path = os.path.join(spec_dir, "model", "tt", "model_spectrum.txt")
    if not os.path.isfile(path):
        raise BuildError(f"{path} is missing: the model bench writes it. To make the other "
                         "plots without it, name them with --plots (for example --plots "
                         + ",".join(n for n in PLOTS if n != "model_spectrum") + ")")
    return {"data": table_file(path, 2, 8)}


def layout(_spec_dir):
    if not os.path.isfile(LAYOUT_PNG):
        raise BuildError(f"{LAYOUT_PNG} is missing (tools/layout_png.py makes it)")
    return {"path": LAYOUT_PNG}


# ------------------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------------------

def figure(rows=1, cols=1, **kw):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8, "axes.titlesize": 9})
    fig, axes = plt.subplots(rows, cols, figsize=(WIDTH_IN, HEIGHT_IN), dpi=DPI, **kw)
    return fig, axes


def save(fig, out_dir, name, run):
    fig.text(0.995, 0.005, f"From {run}", ha="right", va="bottom", fontsize=6, color="0.4")
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    path = os.path.join(out_dir, name + ".png")
    fig.savefig(path, dpi=DPI, metadata={"Software": None})
    import matplotlib.pyplot as plt
    plt.close(fig)
    return path


def limit_lines(ax, spec, both=False, named=True):
    label = f"limit {spec['max']:g} {spec['unit']}" + (f" ({spec['name']})" if named else "")
    ax.axhline(spec["max"], color="tab:red", linestyle="--", linewidth=0.8, label=label)
    if both:
        ax.axhline(-spec["max"], color="tab:red", linestyle="--", linewidth=0.8)


def draw_residue_transfer(data, specs, out_dir, run):
    points, tag = data["tt"]
    fig, ax = figure()
    edges = [VCM - VREF, VCM - VREF / 4, VCM + VREF / 4, VCM + VREF]
    for d, (low, high) in zip((-1, 0, 1), zip(edges, edges[1:])):
        vin = np.array([low, high])
        ax.plot(vin, VCM + 2 * (vin - VCM) - d * VREF, color="0.7", linewidth=1,
                label="ideal" if d == -1 else None)
    ax.plot(points[:, 0], points[:, 2], "o", markersize=3, label="VRES at the end of P2")
    for vth in (VCM - VREF / 4, VCM + VREF / 4):
        ax.axvline(vth, color="0.5", linestyle=":", linewidth=0.8)
    ax.set_xlabel("VIN (V)")
    ax.set_ylabel("VRES (V)")
    ax.set_title(f"Residue transfer: residue bench, tt, {TAG_TEXT[tag]}")
    ax.legend(loc="upper left")
    return save(fig, out_dir, "residue_transfer", run)


def draw_residue_error(data, specs, out_dir, run):
    fig, ax = figure()
    tags = {tag for _, tag in data.values()}
    for corner, (points, _) in data.items():
        ax.plot(points[:, 0], points[:, 4], "o-", markersize=2.5, linewidth=0.8, label=corner)
    limit_lines(ax, specs["residue_error"], both=True)
    ax.set_xlabel("VIN (V)")
    ax.set_ylabel("VRES - ideal (mV)")
    netlist = TAG_TEXT[tags.pop()] if len(tags) == 1 else "mixed netlists"
    ax.set_title(f"Residue error: residue bench, {', '.join(data)}, {netlist}")
    ax.legend(loc="lower left", ncol=3)
    return save(fig, out_dir, "residue_error", run)


def draw_loop_gain(data, specs, out_dir, run):
    fig, (top, bottom) = figure(2, 1, sharex=True)
    f, t, fc = data["f"], data["t"], data["fc"]
    top.semilogx(f, 20 * np.log10(np.abs(t)), linewidth=1)
    bottom.semilogx(f, np.degrees(np.unwrap(np.angle(t))), linewidth=1)
    for ax in (top, bottom):
        ax.axvline(fc, color="tab:red", linestyle="--", linewidth=0.8)
        ax.grid(True, which="major", linewidth=0.3)
    top.axhline(0, color="0.5", linewidth=0.6)
    top.annotate(f"crossover {fc / 1e6:.1f} MHz\nphase margin {data['margin']:.1f} deg",
                 xy=(fc, 0), xytext=(0.03, 0.12), textcoords="axes fraction")
    top.set_ylabel("|T| (dB)")
    bottom.set_ylabel("phase of T (deg)")
    bottom.set_xlabel("frequency (Hz)")
    top.set_title(f"Loop gain in P2, OUT = 0.54 V: doublet bench, tt, {TAG_TEXT[data['tag']]}")
    return save(fig, out_dir, "loop_gain", run)


def draw_settle_step(data, specs, out_dir, run):
    spec = specs["residue_error"]
    fig, (left, right) = figure(1, 2)
    t_ns = (data["t"] - P2_START) * 1e9
    sample_ns = (SAMPLE_AT - P2_START) * 1e9
    left.plot(t_ns, data["v"], linewidth=1)
    left.axhline(data["ideal"], color="0.6", linestyle=":", linewidth=0.8, label="ideal")
    left.axvline(sample_ns, color="tab:red", linestyle="--", linewidth=0.8,
                 label="residue bench's sampling instant")
    left.set_xlabel("time from CLK falling (ns)")
    left.set_ylabel("VRES (V)")
    left.legend(loc="lower right")
    left.set_title(f"Step, VIN = {data['vin']:g} V")
    right.plot(t_ns, (data["v"] - data["ideal"]) * 1e3, ".-", markersize=3, linewidth=0.8,
               label="simulator's time points")
    right.axvline(sample_ns, color="tab:red", linestyle="--", linewidth=0.8)
    limit_lines(right, spec, both=True)
    right.set_xlim(sample_ns - ZOOM * 1e9, sample_ns + 1)
    right.set_ylim(-1.5 * spec["max"], 1.5 * spec["max"])
    right.set_xlabel("time from CLK falling (ns)")
    right.set_ylabel("VRES - ideal (mV)")
    right.legend(loc="lower right")
    right.set_title("Last 10 ns before the sampling instant")
    fig.suptitle(f"Settling: settle bench, tt, {TAG_TEXT[data['tag']]}", fontsize=9)
    return save(fig, out_dir, "settle_step", run)


def draw_mismatch(data, specs, out_dir, run):
    fig, axes = figure(1, 3)
    samples = data["samples"]
    numbers = list(samples)
    panels = [("gain_err_pct", "gain error (%)", specs["gain_error_mc"], False),
              ("offset_hi_mv", "upper threshold - (VCM + 75 mV) (mV)", specs["threshold_hi_mc"],
               True),
              ("offset_lo_mv", "lower threshold - (VCM - 75 mV) (mV)", specs["threshold_lo_mc"],
               True)]
    for ax, (key, label, spec, both) in zip(axes, panels):
        ax.plot(numbers, [samples[n][key] for n in numbers], "o", markersize=3)
        limit_lines(ax, spec, both=both, named=False)
        ax.set_ylim(-1.3 * spec["max"] if both else 0, 1.3 * spec["max"])
        ax.legend(loc="lower right")
        ax.set_xlabel("sample")
        ax.set_ylabel(label)
        ax.set_title(spec["name"])
    fig.suptitle(f"Mismatch: mc bench, {data['corner']}, {len(numbers)} samples, "
                 f"{TAG_TEXT[data['tag']]}", fontsize=9)
    return save(fig, out_dir, "mismatch", run)


def draw_model_spectrum(data, specs, out_dir, run):
    fig, ax = figure()
    ax.plot(data["data"][:, 0], data["data"][:, 1], linewidth=0.8)
    ax.set_xlabel("frequency (MHz)")
    ax.set_ylabel("dBFS")
    ax.set_title("Output spectrum of the pipeline: model bench, tt, model")
    return save(fig, out_dir, "model_spectrum", run)


def copy_layout(data, specs, out_dir, run):
    path = os.path.join(out_dir, "ota_layout.png")
    shutil.copyfile(data["path"], path)
    return path


# Plots that do not come from the run
SOURCES = {"layout": "the picture kept with the layout (tools/layout_png.py), not redrawn from "
                     "this run"}

# Name: (reader, drawer, rows whose limits the drawer marks)
PLOTS = {
    "residue_transfer": (residue_runs, draw_residue_transfer, []),
    "residue_error": (residue_runs, draw_residue_error, ["residue_error"]),
    "loop_gain": (loop_gain, draw_loop_gain, []),
    "settle_step": (settle_step, draw_settle_step, ["residue_error"]),
    "mismatch": (mismatch, draw_mismatch, ["gain_error_mc", "threshold_hi_mc", "threshold_lo_mc"]),
    "model_spectrum": (model_spectrum, draw_model_spectrum, []),
    "layout": (layout, copy_layout, []),
}


def make(build_dir, out_dir, run, names):
    """Read every input of the plots named, then draw them; returns the files written."""
    spec_dir = os.path.join(build_dir, "mdac", "spec")
    specs = limits()
    inputs = {}
    for name in names:
        reader, _, rows = PLOTS[name]
        missing = [r for r in rows if r not in specs or "max" not in specs[r]]
        if missing:
            raise BuildError(f"{CONFIG}: no upper limit for {missing}")
        inputs[name] = reader(spec_dir)

    os.makedirs(out_dir, exist_ok=True)
    written = {}
    for name in names:
        written[name] = PLOTS[name][1](inputs[name], specs, out_dir, run)
    listing = {n: {"file": os.path.basename(p), "source": SOURCES.get(n, run)}
               for n, p in written.items()}
    with open(os.path.join(out_dir, "plots.json"), "w") as f:
        json.dump({"run": run, "plots": listing}, f, indent=1)
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet plots from a sign-off build folder")
    parser.add_argument("build_dir")
    parser.add_argument("out_dir")
    parser.add_argument("--run", required=True, help='the run that made the build, e.g. "the CI '
                        'run of commit abc1234"')
    parser.add_argument("--plots", default=",".join(PLOTS),
                        help="plots to make, with commas or spaces between them (default: all)")
    args = parser.parse_args(argv)
    if not args.run.strip():
        parser.error("--run needs the name of the run")
    names = [n for n in re.split(r"[,\s]+", args.plots) if n]
    unknown = [n for n in names if n not in PLOTS]
    if unknown or not names:
        parser.error(f"unknown plot {unknown}; known: {', '.join(PLOTS)}")
    try:
        written = make(args.build_dir, args.out_dir, args.run.strip(), names)
    except BuildError as error:
        sys.exit(f"plots.py: {error}; no plot written")
    for path in written.values():
        print(path)


if __name__ == "__main__":
    main()
