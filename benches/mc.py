"""mc bench: one mismatch sample of the whole stage at the corner signoff sets.

Architecture, section 7 (mc). signoff runs this command once for each sample, with the sample's
seed in $SIGNOFF_HEADER; every deck below includes that header and the same netlist, and differs
from the others only in .param values, so each run draws the same mismatch (the sample).

  gain: one run, a dummy cycle then VIN = 0.25, 0.39 V (segment D = -1) and 0.69, 0.83 V
        (D = +1); the two-point gain of each segment, offset removed; the worse error printed
        as gain_err_pct. RELTOL 1e-5 (design review DR10).
  thresholds: each comparator by bisection to 0.5 mV over +-80 mV around its ideal level
        (0.615 and 0.465 V), one single-cycle run per decision; D's bit read from DH or DL in
        the middle of P2. Printed as |threshold - ideal| in mV.

Any failed simulation, missing figure or unexpected segment stops the bench with a non-zero exit.
"""
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from bugle.fit import gain_error_pct, two_point_gain  # noqa: E402
from bugle.search import find_threshold  # noqa: E402
from bugle.spice import SpiceError, parse_figures, run, write_spiceinit  # noqa: E402
from bugle.worst import worst  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
VTH_HI, VTH_LO = 0.615, 0.465
SPAN, RESOLUTION = 0.080, 0.0005
GAIN_POINTS = [0.25, 0.39, 0.69, 0.83]


# The whole stage's operating point at ss_cold with mismatch can fail in Newton (the kit's rppd
# model returns NaN far from the solution). So each sample's operating point is found once, by
# an op run, and its node voltages become the first guess (.nodeset) of every later run of the
# sample. Newton still sits on an edge there: a run whose operating point fails is run again
# with, in turn, a looser Newton voltage tolerance, the KLU solver, or a tighter pivot tolerance
# (none changes the circuit or the transient's reltol); and last, with a first guess found by an
# op run at the run's own VIN. An op run, which gives only a guess, may also loosen reltol. The
# bench counts the runs that needed any of this (op_fallback_runs).
FALLBACKS = ["", ".option vntol=1e-5", ".option klu", ".option pivtol=1e-15 pivrel=1e-5"]
GUESS_FALLBACKS = [".option reltol=1e-3 vntol=1e-4", ".option klu reltol=1e-3",
                   ".option itl1=10 itl2=10", ".option reltol=1e-2 vntol=1e-3 abstol=1e-10"]
fallbacks = 0


def op_failed(name):
    with open(os.path.join(os.environ["SIGNOFF_DIR"], name + ".log")) as f:
        log = f.read()
    return "operating point could not be simulated" in log or re.search(r"\bnan\b", log)


def attempt(levels, main, name, want, guess, options):
    """The first of the options with which the run finds its operating point."""
    folder = os.environ["SIGNOFF_DIR"]
    extra = f".include {os.path.join(folder, guess)}" if guess else ""
    for option in options:
        try:
            return run(deck(levels, main, extra + "\n" + option), folder, name, want)
        except SpiceError:
            if not op_failed(name):
                raise
    return None


def simulate(levels, main, name, want):
    global fallbacks
    result = attempt(levels, main, name, want, "nodeset.sp", FALLBACKS[:1])
    if result is None:
        fallbacks += 1
        result = attempt(levels, main, name, want, "nodeset.sp", FALLBACKS[1:])
    if result is None:
        write_nodeset(levels[0], "nodeset_here.sp")
        result = attempt(levels, main, name, want, "nodeset_here.sp", FALLBACKS)
    if result is None:
        raise SpiceError(f"{name}: no operating point, with or without the fallbacks")
    return result


def write_nodeset(level, filename):
    """Find the sample's operating point with VIN at level, and keep it as a .nodeset file."""
    found = attempt([level], "op\nprint all > op_nodes.txt\nlet op_done = 1\nprint op_done", "op",
                    ["op_done"], None, FALLBACKS + GUESS_FALLBACKS)
    if found is None:
        raise SpiceError(f"no operating point at VIN = {level} V, with or without the fallbacks")
    folder = os.environ["SIGNOFF_DIR"]
    with open(os.path.join(folder, "op_nodes.txt")) as f:
        nodes = parse_figures(f.read())
    lines = [f".nodeset v({n})={v:.9g}" for n, v in nodes.items() if "#" not in n and n != "op_done"]
    if len(lines) < 50:
        raise SpiceError(f"the operating point gave only {len(lines)} node voltages")
    with open(os.path.join(folder, filename), "w") as f:
        f.write("* the sample's operating point at VIN = %g V, a first guess for its runs\n" % level)
        f.write("\n".join(lines) + "\n")


def deck(levels, main, options=""):
    """A deck of len(levels) cycles, cycle k holding VIN = levels[k]; main is its control part."""
    params = " ".join(f"lv{k}={v:.6f}" for k, v in enumerate(levels))
    # The held level of the cycle: lv0 in cycle 0, lv1 in cycle 1, ...
    expr = f"lv{len(levels) - 1}"
    for k in reversed(range(len(levels) - 1)):
        expr = f"(floor(time/tper) < {k + 1} ? lv{k} : {expr})"
    return "\n".join([
        "bugle-mdac mc run",
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        f".include {ROOT}/cells/mdac.sp",
        f".include {ROOT}/benches/fixtures/stage.sp",
        f".param {params}",
        f"Bvk vk 0 V={{{expr}}}",
        options,
        ".control",
        main,
        ".endc",
        ".end",
        ""])


def gain_main(cycles):
    lines = ["option reltol=1e-5", "save v(vres) v(dh) v(dl) v(vdd)",
             f"tran 0.1n {cycles * 100}n", "linearize v(vres) v(dh) v(dl) v(vdd)",
             "let vh = v(vdd)[10]/2"]
    for k in range(1, cycles):
        lines += [f"let vres{k} = v(vres)[{(k + 1) * 1000 - 3}]",
                  f"let d{k} = (v(dh)[{k * 1000 + 800}] gt vh) + (v(dl)[{k * 1000 + 800}] gt vh) - 1",
                  f"print vres{k} d{k}"]
    return "\n".join(lines)


def decide_main(node):
    return "\n".join(["save v(dh) v(dl) v(vdd)", "tran 0.1n 85n", "linearize v(dh) v(dl) v(vdd)",
                      f"let bit = v({node})[800] gt v(vdd)[10]/2",
                      f"let margin = abs(v({node})[800] - v(vdd)[10]/2)/v(vdd)[10]",
                      "print bit margin"])


def main():
    folder = os.environ["SIGNOFF_DIR"]
    write_spiceinit(folder, os.environ["SIGNOFF_HEADER"])

    write_nodeset(GAIN_POINTS[0], "nodeset.sp")
    # Gain: dummy cycle, then the four points.
    levels = [GAIN_POINTS[0]] + GAIN_POINTS
    want = [f"vres{k}" for k in range(1, 5)] + [f"d{k}" for k in range(1, 5)]
    fig = simulate(levels, gain_main(len(levels)), "gain", want)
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
            f = simulate([v], decide_main(node), f"thr_{label}", ["bit", "margin"])
            if f["margin"] < 0.3:
                sys.exit(f"mc: {node} at VIN = {v:.5f} V is not a valid logic level "
                         f"({f['margin']:.2f} of VDD from mid-rail)")
            return f["bit"] > 0.5
        est, bracket, decisions = find_threshold(decide, ideal - SPAN, ideal + SPAN, RESOLUTION)
        print(f"thr_{label}_v = {est:.6f}")
        print(f"thr_{label}_err_mv = {abs(est - ideal) * 1e3:.4f}")
        print(f"thr_{label}_runs = {len(decisions)}")
    print(f"op_fallback_runs = {fallbacks}")


if __name__ == "__main__":
    main()
