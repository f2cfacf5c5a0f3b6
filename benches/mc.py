# ------------------------------------------------------------------------------------------
# mc.py
# One mismatch sample of the whole stage
# ------------------------------------------------------------------------------------------
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from bugle.fit import gain_error_pct, two_point_gain  # noqa: E402
from bugle.search import find_thresholds  # noqa: E402
from bugle.spice import run, write_spiceinit  # noqa: E402
from bugle.worst import worst  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
VTH_HI, VTH_LO = 0.615, 0.465
# The bracket reaches 4 mV past the 60 mV limit: a threshold outside it fails the sample.
SPAN, RESOLUTION = 0.064, 0.001
GAIN_POINTS = [0.25, 0.39, 0.69, 0.83]


# Every run starts from 0 V with supply and bias ramped, as the stage powers up: ngspice's
# operating-point search fails on the whole stage at several corners (DR12). The gain run holds
# P1 for the 150 us that the op-amp's keeper needs, a decision run for 15 us.
T0_GAIN, T0_DECIDE = 150e-6, 15e-6


# The step is capped at 1 us, and a run that stops in the power-up runs once more at 5 ns and
# counts as a retry, as in the residue bench. A deck stops with exit code 1, and prints no figure,
# unless its analysis ran to the end.


def tran_to(t_start_us, t_stop_us, message):
    reached = f"time[length(time) - 1] ge {t_stop_us - 0.0001:.4f}u"
    run = f"tran 0.1n {t_stop_us:.4f}u {t_start_us:.4f}u"
    return [f"{run} 1u uic", "let ok = 0", f"if {reached}", "let ok = 1", "end",
            "if ok eq 0", "reset", f"{run} 5n uic", "let retries = 1", "else", "let retries = 0",
            "end", "let ran = 0", f"if {reached}", "let ran = 1", "end",
            "if ran eq 0", f'echo "{message}, no figure"', "quit 1", "end", "print retries"]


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
    lines = ["option reltol=1e-5", "save v(vres) v(dh) v(dl) v(vdd)"]
    lines += tran_to(t0, t1, "mc: the transient stopped early")
    lines += ["linearize v(vres) v(dh) v(dl) v(vdd)", "let vh = v(vdd)[10]/2"]
    for k in range(1, cycles):
        lines += [f"let vres{k} = v(vres)[{(k + 1) * 1000 - 3}]",
                  f"let d{k} = (v(dh)[{k * 1000 + 800}] gt vh) + (v(dl)[{k * 1000 + 800}] gt vh) - 1",
                  f"print vres{k} d{k}"]
    return "\n".join(lines)


def decide_main():
    """Cycle 0 decides DH, cycle 1 DL, each read 30 ns into its P2."""
    t0 = T0_DECIDE * 1e6
    return "\n".join(["save v(dh) v(dl) v(vdd)"]
                     + tran_to(t0, t0 + 0.185, "mc: the transient stopped early")
                     + ["linearize v(dh) v(dl) v(vdd)",
                        "let vh = v(vdd)[10]/2"]
                     + [line for k, node in enumerate(("dh", "dl"))
                        for line in (f"let bit{k} = v({node})[{k * 1000 + 800}] gt vh",
                                     f"let margin{k} = abs(v({node})[{k * 1000 + 800}] - vh)/v(vdd)[10]",
                                     f"print bit{k} margin{k}")])


def main():
    folder = os.environ["SIGNOFF_DIR"]
    write_spiceinit(folder, os.environ["SIGNOFF_HEADER"])

    # Gain: dummy cycle, then the four points.
    levels = [GAIN_POINTS[0]] + GAIN_POINTS
    want = [f"vres{k}" for k in range(1, 5)] + [f"d{k}" for k in range(1, 5)] + ["retries"]
    fig = simulate(levels, gain_main(len(levels)), "gain", want, T0_GAIN)
    retries = fig["retries"]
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

    # Thresholds: both bisections in lock-step, one run deciding DH and then DL.
    def decide(vs):
        nonlocal retries
        f = simulate(vs, decide_main(), "thr", ["bit0", "margin0", "bit1", "margin1", "retries"],
                     T0_DECIDE)
        retries += f["retries"]
        for k, node in enumerate(("dh", "dl")):
            if f[f"margin{k}"] < 0.3:
                sys.exit(f"mc: {node} at VIN = {vs[k]:.5f} V is not a valid logic level "
                         f"({f[f'margin{k}']:.2f} of VDD from mid-rail)")
        return [f["bit0"] > 0.5, f["bit1"] > 0.5]
    found = find_thresholds(decide, [(VTH_HI - SPAN, VTH_HI + SPAN), (VTH_LO - SPAN, VTH_LO + SPAN)],
                            RESOLUTION)
    for label, ideal, (est, _, decisions) in zip(("hi", "lo"), (VTH_HI, VTH_LO), found):
        print(f"thr_{label}_v = {est:.6f}")
        print(f"thr_{label}_err_mv = {abs(est - ideal) * 1e3:.4f}")
        print(f"thr_{label}_runs = {len(decisions)}")
    print(f"power_up_retries = {retries:g}")


if __name__ == "__main__":
    main()
