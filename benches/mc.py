# ------------------------------------------------------------------------------------------
# mc.py
# One mismatch sample of the whole stage
# ------------------------------------------------------------------------------------------
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from bugle.fit import gain_error_pct, two_point_gain  # noqa: E402
from bugle.search import BracketError, decisions_for, replay, threshold_from  # noqa: E402
from bugle.spice import run, write_spiceinit  # noqa: E402
from bugle.worst import worst  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
VTH_HI, VTH_LO = 0.615, 0.465
# The bracket reaches 4 mV past the 60 mV limit: a threshold outside it fails the sample. Six
# decisions a threshold find it to 2 mV, a thirtieth of the limit.
SPAN, RESOLUTION = 0.064, 0.002
GAIN_POINTS = [0.25, 0.39, 0.69, 0.83]


# Every run starts from 0 V with supply and bias ramped, as the stage powers up: ngspice's
# operating-point search fails on the whole stage at several corners (DR12). The gain run holds
# P1 for 500 us: with mismatch the keeper's E slews 0.2 V off its preset at about 1 mV/us, and a
# shorter hold left samples at up to 0.34 % gain error. The search run needs only 15 us.
T0_GAIN, T0_SEARCH = 500e-6, 15e-6

# Search run timing
# Decisions are read and held 80 to 90 ns into each cycle, 30 ns into P2 with DH and DL settled,
# and the held level read 40 ns into P1.
READ_NS, HOLD_NS, LEVEL_NS = 80, 10, 40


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


def simulate(source, main, name, want, t0):
    return run(deck(source, main, t0), os.environ["SIGNOFF_DIR"], name, want)


def deck(source, main, t0):
    """A deck whose lines source drive node vk, the held level; main is its control part."""
    return "\n".join([
        "bugle-mdac mc run",
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        f".include {ROOT}/cells/mdac.sp",
        f".include {ROOT}/benches/fixtures/stage.sp", f".param t0={t0:g}"]
        + source
        + [".control",
           main,
           ".endc",
           ".end",
           ""])


def cycle_select(levels):
    """An expression that is levels[0] in cycle 0, levels[1] in cycle 1, ..."""
    expr = levels[-1]
    for k in reversed(range(len(levels) - 1)):
        expr = f"(floor((time - t0)/tper) < {k + 1} ? {levels[k]} : {expr})"
    return expr


def held_levels(levels):
    """Cycle k holds VIN = levels[k]."""
    params = " ".join(f"lv{k}={v:.6f}" for k, v in enumerate(levels))
    return [f".param {params}",
            f"Bvk vk 0 V={{{cycle_select([f'lv{k}' for k in range(len(levels))])}}}"]


def search_levels(centres, span, resolution):
    """Bisections of centre +- span, one for each centre, taking cycles by turns: cycle
    len(centres) k + j holds the level of bisection j after its own k decisions. Bisection j
    reads its decision from DH (j = 0) or DL (j = 1)."""
    count = decisions_for(span, resolution)
    lines = [f"Vhold hold 0 pulse(0 1 {{t0+{READ_NS}n}} 100p 100p {HOLD_NS - 0.2:g}n {{tper}})",
             "Rhold hold 0 1k"]

    # Decisions held
    # Each is pulled by 1 mS onto 1 pF (1 ns) inside its own cycle's hold pulse, from the
    # comparator's output against half the supply, and kept on its capacitor after it.
    for j, (_, node) in enumerate(zip(centres, ("dh", "dl"))):
        for k in range(count - 1):
            cycle = len(centres) * k + j
            bit = f"b{node}{k}"
            lines += [f"B{bit} 0 {bit} I={{1m*v(hold)*(floor((time - t0)/tper) == {cycle} ? 1 : 0)"
                      f"*((v({node}) > vdd/2 ? 1 : 0) - v({bit}))}}",
                      f"C{bit} {bit} 0 1p",
                      f"R{bit} {bit} 0 1T"]

    # Levels from the decisions held
    levels = []
    for k in range(count):
        for j, (centre, node) in enumerate(zip(centres, ("dh", "dl"))):
            terms = [f"{centre:.6f}"]
            for i in range(k):
                step = span / 2 ** (i + 1)
                terms.append(f"(v(b{node}{i}) > 0.5 ? {-step:.6f} : {step:.6f})")
            levels.append("(" + " + ".join(terms) + ")")
    return lines + [f"Bvk vk 0 V={{{cycle_select(levels)}}}"]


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


def search_main(cycles, t0=T0_SEARCH * 1e6):
    """Cycle n's held level, and its decision (DH in even cycles, DL in odd ones) with its
    distance from mid-rail, for a run whose clock starts at t0 (us)."""
    lines = ["save v(dh) v(dl) v(vdd) v(vk)"]
    lines += tran_to(t0, t0 + (cycles - 1) * 0.1 + (READ_NS + 5) * 1e-3,
                     "mc: the transient stopped early")
    lines += ["linearize v(dh) v(dl) v(vdd) v(vk)", "let vh = v(vdd)[10]/2"]
    for n in range(cycles):
        node, read = ("dh", "dl")[n % 2], n * 1000 + READ_NS * 10
        lines += [f"let level{n} = v(vk)[{n * 1000 + LEVEL_NS * 10}]",
                  f"let bit{n} = v({node})[{read}] gt vh",
                  f"let margin{n} = abs(v({node})[{read}] - vh)/v(vdd)[10]",
                  f"print level{n} bit{n} margin{n}"]
    return "\n".join(lines)


class SearchError(ValueError):
    """The search run's decisions or levels cannot be trusted."""


def thresholds(fig, centres):
    """Each bisection's threshold from the search run's figures, in the order of centres."""
    count = decisions_for(SPAN, RESOLUTION)
    found = []
    for j, (node, centre) in enumerate(zip(("dh", "dl"), centres)):
        cycles = [len(centres) * k + j for k in range(count)]
        for n in cycles:
            if not fig[f"margin{n}"] >= 0.3:
                raise SearchError(f"{node} at VIN = {fig[f'level{n}']:.5f} V is not a valid logic "
                                  f"level ({fig[f'margin{n}']:.2f} of VDD from mid-rail)")
        highs = [fig[f"bit{n}"] > 0.5 for n in cycles]
        levels = replay(centre, SPAN, RESOLUTION, highs)
        held = [fig[f"level{n}"] for n in cycles]
        if not max(abs(a - b) for a, b in zip(levels, held)) <= 1e-6:
            raise SearchError(f"the {node} search held {held}, not the bisection's {levels}")
        try:
            found.append(threshold_from(list(zip(levels, highs)), RESOLUTION)[0])
        except BracketError as error:
            raise BracketError(f"{node} threshold not found in {centre} +- {SPAN} V: {error}")
    return found


def main():
    folder = os.environ["SIGNOFF_DIR"]
    write_spiceinit(folder, os.environ["SIGNOFF_HEADER"])

    # Gain: dummy cycle, then the four points.
    levels = [GAIN_POINTS[0]] + GAIN_POINTS
    want = [f"vres{k}" for k in range(1, 5)] + [f"d{k}" for k in range(1, 5)] + ["retries"]
    fig = simulate(held_levels(levels), gain_main(len(levels)), "gain", want, T0_GAIN)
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

    # Thresholds: both bisections in one run, driven by the stage's own decisions
    centres = (VTH_HI, VTH_LO)
    count = decisions_for(SPAN, RESOLUTION)
    want = [f"{name}{n}" for n in range(len(centres) * count) for name in ("level", "bit", "margin")]
    fig = simulate(search_levels(centres, SPAN, RESOLUTION), search_main(len(centres) * count),
                   "thr", want + ["retries"], T0_SEARCH)
    retries += fig["retries"]
    try:
        found = thresholds(fig, centres)
    except (BracketError, SearchError) as error:
        sys.exit(f"mc: {error}, no threshold figure")
    for label, ideal, est in zip(("hi", "lo"), centres, found):
        print(f"thr_{label}_v = {est:.6f}")
        print(f"thr_{label}_err_mv = {abs(est - ideal) * 1e3:.4f}")
        print(f"thr_{label}_decisions = {count}")
    print(f"power_up_retries = {retries:g}")


if __name__ == "__main__":
    main()
