# ------------------------------------------------------------------------------------------
# mc.py
# One mismatch sample of the whole stage
# ------------------------------------------------------------------------------------------
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from bugle.fit import gain_error_pct, two_point_gain  # noqa: E402
from bugle.search import find_threshold  # noqa: E402
from bugle.spice import run, write_spiceinit  # noqa: E402
from bugle.worst import worst  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
VTH_HI, VTH_LO = 0.615, 0.465
SPAN, RESOLUTION = 0.080, 0.0005
GAIN_POINTS = [0.25, 0.39, 0.69, 0.83]


# Every run starts from 0 V with supply and bias ramped, as the stage powers up: ngspice's
# operating-point search fails on the whole stage at several corners (DR12). The gain run holds
# P1 for the 150 us that the op-amp's keeper needs, a decision run for 15 us.
T0_GAIN, T0_DECIDE = 150e-6, 15e-6


# A deck stops with exit code 1, and prints no figure, unless its analysis ran to the end.


def stop_unless(condition, message):
    return ["let ran = 0", f"if {condition}", "let ran = 1", "end",
            "if ran eq 0", f'echo "{message}, no figure"', "quit 1", "end"]


def simulate(levels, main, name, want, t0):
    return run(deck(levels, main, t0), os.environ["SIGNOFF_DIR"], name, want)


def deck(levels, main, t0):
    """A deck of len(levels) cycles, cycle k holding VIN = levels[k]; main is its control part."""
    params = " ".join(f"lv{k}={v:.6f}" for k, v in enumerate(levels))
    # The held level of the cycle: lv0 in cycle 0, lv1 in cycle 1, ...
    expr = f"lv{len(levels) - 1}"
    for k in reversed(range(len(levels) - 1)):
        expr = f"(floor((time - t0)/tper) < {k + 1} ? lv{k} : {expr})"
    return "\n".join([
        "bugle-mdac mc run",
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        f".include {ROOT}/cells/mdac.sp",
        f".include {ROOT}/benches/fixtures/stage.sp", f".param t0={t0:g}",
        f".param {params}",
        f"Bvk vk 0 V={{{expr}}}",
        ".control",
        main,
        ".endc",
        ".end",
        ""])


def gain_main(cycles):
    t0, t1 = T0_GAIN * 1e6, T0_GAIN * 1e6 + cycles * 0.1
    lines = ["option reltol=1e-5", "save v(vres) v(dh) v(dl) v(vdd)",
             f"tran 0.1n {t1:.4f}u {t0:.4f}u 5n uic"]
    lines += stop_unless(f"time[length(time) - 1] ge {t1 - 0.0001:.4f}u",
                         "mc: the transient stopped early")
    lines += ["linearize v(vres) v(dh) v(dl) v(vdd)", "let vh = v(vdd)[10]/2"]
    for k in range(1, cycles):
        lines += [f"let vres{k} = v(vres)[{(k + 1) * 1000 - 3}]",
                  f"let d{k} = (v(dh)[{k * 1000 + 800}] gt vh) + (v(dl)[{k * 1000 + 800}] gt vh) - 1",
                  f"print vres{k} d{k}"]
    return "\n".join(lines)


def decide_main(node):
    t0 = T0_DECIDE * 1e6
    return "\n".join(["save v(dh) v(dl) v(vdd)", f"tran 0.1n {t0 + 0.085:.4f}u {t0:.4f}u 5n uic"]
                     + stop_unless(f"time[length(time) - 1] ge {t0 + 0.0849:.4f}u",
                                   "mc: the transient stopped early")
                     + ["linearize v(dh) v(dl) v(vdd)",
                      f"let bit = v({node})[800] gt v(vdd)[10]/2",
                      f"let margin = abs(v({node})[800] - v(vdd)[10]/2)/v(vdd)[10]",
                      "print bit margin"])


def main():
    folder = os.environ["SIGNOFF_DIR"]
    write_spiceinit(folder, os.environ["SIGNOFF_HEADER"])

    # Gain: dummy cycle, then the four points.
    levels = [GAIN_POINTS[0]] + GAIN_POINTS
    want = [f"vres{k}" for k in range(1, 5)] + [f"d{k}" for k in range(1, 5)]
    fig = simulate(levels, gain_main(len(levels)), "gain", want, T0_GAIN)
    errors = {}
    for name, (a, b), d in (("d_minus", (1, 2), -1), ("d_plus", (3, 4), 1)):
        if fig[f"d{a}"] != d or fig[f"d{b}"] != d:
            sys.exit(f"mc: gain points {GAIN_POINTS[a - 1]}, {GAIN_POINTS[b - 1]} V decided "
                     f"D = {fig[f'd{a}']:g}, {fig[f'd{b}']:g}, not {d}: no segment to fit")
        g, _ = two_point_gain(GAIN_POINTS[a - 1], fig[f"vres{a}"], GAIN_POINTS[b - 1], fig[f"vres{b}"])
        errors[name] = gain_error_pct(g)
        print(f"gain_{name} = {g:.8f}")
    _, gerr = worst(errors)
    print(f"gain_err_pct = {gerr:.6f}")

    # Thresholds, each by bisection.
    for label, node, ideal in (("hi", "dh", VTH_HI), ("lo", "dl", VTH_LO)):
        def decide(v, node=node):
            f = simulate([v], decide_main(node), f"thr_{label}", ["bit", "margin"], T0_DECIDE)
            if f["margin"] < 0.3:
                sys.exit(f"mc: {node} at VIN = {v:.5f} V is not a valid logic level "
                         f"({f['margin']:.2f} of VDD from mid-rail)")
            return f["bit"] > 0.5
        est, bracket, decisions = find_threshold(decide, ideal - SPAN, ideal + SPAN, RESOLUTION)
        print(f"thr_{label}_v = {est:.6f}")
        print(f"thr_{label}_err_mv = {abs(est - ideal) * 1e3:.4f}")
        print(f"thr_{label}_runs = {len(decisions)}")


if __name__ == "__main__":
    main()
