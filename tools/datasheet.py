#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------
# datasheet.py
# Datasheet tables filled from a sign-off build folder
# ------------------------------------------------------------------------------------------
"""Usage: tools/datasheet.py BUILD_DIR TEMPLATE OUT --run "RUN NAME"

BUILD_DIR holds the sign-off folders mdac/ and ota/ (build/signoff). The template's marker lines
are replaced: <!-- table:NAME --> by a table, <!-- figure:NAME Caption --> by the plot that
tools/plots.py made for the same run in OUT's folder, and <!-- run --> by the run's name.
A figure that the run does not hold shows as a dash with a numbered note giving the reason.
"""
import argparse
import csv
import json
import math
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from signoff_build import (ROOT, TAG_LETTER, BuildError, load_config,  # noqa: E402
                           netlist_tag, read_text, run_folder)
from bugle.spice import parse_figures  # noqa: E402

STAGE_CONFIG = os.path.join(ROOT, "signoff", "mdac.toml")
CORE_CONFIG = os.path.join(ROOT, "signoff", "ota.toml")
PENDING = os.path.join(ROOT, "signoff", "pending")
DASH = "–"
LEVELS = {"wcs": "worst case", "bcs": "best case"}

# Reference pins: (pin, bench, printed figure, what the figure is)
SETTLED = "settled, last 2 ns of each P2, largest over the held inputs"
REFERENCE_PINS = [
    ("VREFP", "residue", "ifeed_refp_ua", SETTLED),
    ("VCM", "residue", "ifeed_cm_ua", SETTLED),
    ("VREFN", "residue", "ifeed_refn_ua", SETTLED),
    ("VSUM", "residue", "ifeed_sum_ua", SETTLED),
    ("VRLP", "supply", "irlp_ua", "mean over three whole cycles, into the pin"),
    ("VRLN", "supply", "irln_ua", "mean over three whole cycles, into the pin"),
]
BIAS_UA = 10


class Notes:
    """Numbered reasons for the dashes of one table, each text once."""

    def __init__(self):
        self.texts = []

    def mark(self, text):
        if text not in self.texts:
            self.texts.append(text)
        return f"[{self.texts.index(text) + 1}]"

    def dash(self, text):
        return f"{DASH} {self.mark(text)}"

    def lines(self):
        if not self.texts:
            return []
        return [""] + [f"[{i}] {text}  " for i, text in enumerate(self.texts, 1)]


# ------------------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------------------

def number(value):
    text = f"{value:.4g}"
    return "0" if text == "-0" else text


def cell_text(text):
    return str(text).replace("|", "\\|")


def read_values(spec_dir):
    """{row: {where: value}} from a run's spec/values.csv."""
    path = os.path.join(spec_dir, "values.csv")
    lines = read_text(path).splitlines()
    reader = csv.DictReader(lines)
    if not reader.fieldnames or not {"row", "where", "value"} <= set(reader.fieldnames):
        raise BuildError(f"{path}: no row, where and value columns")
    values = {}
    for n, r in enumerate(reader, 2):
        try:
            value = float(r["value"])
        except (TypeError, ValueError):
            raise BuildError(f"{path}, line {n}: value {r['value']!r} is not a number") from None
        if not math.isfinite(value) or not r["row"] or not r["where"]:
            raise BuildError(f"{path}, line {n}: incomplete or not finite")
        if r["where"] in values.get(r["row"], {}):
            raise BuildError(f"{path}, line {n}: {r['row']} at {r['where']} a second time")
        values.setdefault(r["row"], {})[r["where"]] = value
    return values


def read_report(config_dir):
    """The verdict, figures and check items of a sign-off run's report.json."""
    path = os.path.join(config_dir, "report.json")
    try:
        report = json.loads(read_text(path))
        checks = report["checks"]
        items = {i["name"]: i for i in checks.get("spec", {}).get("items", [])}
    except (ValueError, KeyError, TypeError) as error:
        raise BuildError(f"{path}: not a sign-off report ({error})") from None
    stretch = {}
    for note in checks.get("spec", {}).get("notes", []):
        m = re.match(r"stretch row (\S+), ([^:]+): (.*)$", note)
        if m:
            stretch[m.group(1)] = (m.group(2), m.group(3))
    return {"verdict": report.get("verdict"), "figures": report.get("figures", {}),
            "checks": checks, "items": items, "stretch": stretch}


def limit_text(spec):
    parts = [f"{op} {spec[key]:g}" for key, op in (("min", ">="), ("max", "<=")) if key in spec]
    return " and ".join(parts) + f" {spec.get('unit', '')}" + (" (stretch)" if spec.get("stretch")
                                                               else "")


def worst(values, spec):
    """The value nearest its limit, or furthest beyond it."""
    def margin(value):
        margins = []
        if "min" in spec:
            margins.append(value - spec["min"])
        if "max" in spec:
            margins.append(spec["max"] - value)
        return min(margins)
    if "min" not in spec and "max" not in spec:
        raise BuildError(f"row {spec['name']} has no limit")
    return min(values, key=margin)


def status_text(name, report, measured):
    item = report["items"].get(name)
    if item:
        if item.get("status") == "pass":
            text = "met"
        else:
            text = "not met" if measured else "not measured"
        return text + (", pending" if item.get("pending") else "")
    if name in report["stretch"]:
        state = report["stretch"][name][0]
        word = next((w for w in ("not measured", "met", "missed") if state.startswith(w)), state)
        word = "not met" if word == "missed" else word
        return f"{word} (stretch)"
    return "not judged in this run"


def missing_reason(name, report):
    item = report["items"].get(name)
    if item:
        text = f"Not measured in this run: {item.get('text', 'no text')}."
        return text + (f" Pending: {item['pending']}." if item.get("pending") else "")
    if name in report["stretch"]:
        return f"Not measured in this run: {report['stretch'][name][1]}."
    return "Not in this run's report."


# ------------------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------------------

def rows_table(config, config_dir):
    """Every row of a configuration: limit, figure and netlist tag at each corner, status."""
    spec_dir = os.path.join(config_dir, "spec")
    values = read_values(spec_dir)
    report = read_report(config_dir)
    corners = [c["name"] for c in config.get("corner", [])]
    notes = Notes()
    lines = ["| Row | Parameter | Limit | " + " | ".join(corners) + " | Sign-off |",
             "|---|---|---|" + "---|" * len(corners) + "---|"]
    for spec in config.get("spec", []):
        name, bench = spec["name"], spec["figure"].split(".")[0]
        per = values.get(name, {})
        cells = []
        for corner in corners:
            found = {w: v for w, v in per.items() if w.split()[0] == corner}
            if found:
                tags = {netlist_tag(spec_dir, bench, w) for w in found}
                if len(tags) != 1:
                    raise BuildError(f"{name} at {corner}: samples ran on different netlists")
                text = f"{number(worst(list(found.values()), spec))} {TAG_LETTER[tags.pop()]}"
                cells.append(text + (f", worst of {len(found)}" if len(found) > 1 else ""))
            elif "corners" in spec and corner not in spec["corners"]:
                reason = f"The row is set at {', '.join(spec['corners'])} only"
                cells.append(notes.dash(reason + (f": {spec['reason']}." if "reason" in spec
                                                  else ".")))
            else:
                cells.append(notes.dash(missing_reason(name, report)))
        about = cell_text(spec.get("about", ""))
        lines.append(f"| {name} | {about} (`{spec['figure']}`) | {limit_text(spec)} | "
                     + " | ".join(cells) + f" | {status_text(name, report, bool(per))} |")
    return lines + notes.lines()


def corners_table(config):
    lines = ["| Corner | Process | VDD | Temperature | Resistors and capacitors |",
             "|---|---|---|---|---|"]
    for c in config.get("corner", []):
        passives = LEVELS.get(c.get("res", "typ"), "typical")
        lines.append(f"| {c['name']} | {c['process']} | {c['vdd']:g} V | {c['temp']:g} C | "
                     f"{passives} |")
    return lines


def currents_table(config, config_dir):
    """Current at every reference pin, and the supply current, from the runs' logs."""
    spec_dir = os.path.join(config_dir, "spec")
    corners = [c["name"] for c in config.get("corner", [])]
    notes = Notes()
    lines = ["| Pin | " + " | ".join(corners) + " | Unit | Figure |",
             "|---|" + "---|" * len(corners) + "---|---|"]
    rows = REFERENCE_PINS + [("VDD", "supply", "idd_ma", "mean over three whole cycles")]
    for pin, bench, name, what in rows:
        cells = []
        for corner in corners:
            folder = run_folder(spec_dir, bench, corner)
            if not os.path.isdir(folder):
                cells.append(notes.dash(f"The {bench} bench did not run at this corner in "
                                        "this run."))
                continue
            found = parse_figures(read_text(os.path.join(folder, "run.log")))
            if name not in found:
                cells.append(notes.dash(f"This run's {bench} log holds no {name} line."))
            elif not math.isfinite(found[name]):
                raise BuildError(f"{folder}/run.log: {name} is {found[name]}")
            else:
                tag = TAG_LETTER[netlist_tag(spec_dir, bench, corner)]
                cells.append(f"{number(found[name])} {tag}")
        unit = "mA" if name.endswith("_ma") else "uA"
        lines.append(f"| {pin} | " + " | ".join(cells) + f" | {unit} | `{bench}.{name}`, {what} |")
    mark = notes.mark(f"Set by the testbench's {BIAS_UA} uA source into the pin at every corner, "
                      "not a simulated figure.")
    lines.append("| IBIAS | " + " | ".join([f"{BIAS_UA}"] * len(corners))
                 + f" | uA | into the pin {mark} |")
    return lines + notes.lines()


# Area estimate of the blocks not drawn
# Each block's device area (MOS gate and diffusion, MIM plates, poly resistors) times the ratio of
# the drawn core's area to its own device area. A finger's source and drain are taken as 0.3 um
# each, shared between neighbouring fingers.
DIFFUSION_UM = 0.3


def device_area(path):
    """Device area in um2 of one SPICE subcircuit file: MOS, cap_cmim and rppd instances."""
    total = 0.0
    for line in read_text(path).splitlines():
        words = line.split(";")[0].split()
        if not words or not words[0][0] in "Xx":
            continue
        params = dict(w.split("=", 1) for w in words if "=" in w)
        model = next((w for w in words if "=" not in w and w.startswith(("sg13_", "cap_cmim",
                                                                           "rppd"))), None)
        if model is None:
            continue
        try:
            width, length = (float(params[k].rstrip("u")) for k in ("w", "l"))
            fingers = int(params.get("ng", "1"))
        except (KeyError, ValueError):
            raise BuildError(f"{path}: no w and l in {line.strip()!r}") from None
        if model.startswith("sg13_"):
            total += width / fingers * (fingers * length + (fingers + 1) * DIFFUSION_UM)
        else:
            total += width * length
    return total


BLOCK_NAMES = {"ota": "Op-amp core", "capdac": "Capacitor array", "cmp_n": "Upper comparator",
               "cmp_p": "Lower comparator", "ladder": "Threshold ladder"}


def block_area_rows(block, block_dir, notes):
    """Area, DRC, LVS, extraction and verdict of one drawn block, from its own sign-off."""
    report = read_report(block_dir)
    label = BLOCK_NAMES.get(block, block)
    area = report["figures"].get(f"{block}.area_um2")
    if isinstance(area, (int, float)) and math.isfinite(area):
        area_text = f"{area:.0f} um2 ({area * 1e-6:.4f} mm2)"
    else:
        area, area_text = None, notes.dash(f"The {block} sign-off report holds no {block}.area_um2.")
    lines = [f"| {label} area | {area_text} | drawn layout, `{block}.area_um2` |"]
    for check, what in (("drc", "DRC, the kit's deck in full"), ("lvs", f"LVS against cells/{block}.sp"),
                        ("pex", "Extraction (capacitance only)")):
        items = report["checks"].get(check, {}).get("items", [])
        if items:
            text = "; ".join(f"{cell_text(i.get('text', ''))} ({i.get('status', '?')})"
                             for i in items)
        else:
            text = notes.dash(f"The {block} sign-off report holds no {check} result.")
        lines.append(f"| {label}: {what} | {text} | sign-off of {block} |")
    verdict = report["verdict"] or notes.dash(f"The {block} sign-off report holds no verdict.")
    lines.append(f"| {label}: sign-off | {verdict} | report of signoff/{block}.toml |")
    return area, lines


def area_table(stage_config, build_dir):
    """Each drawn block's area and checks from its own sign-off, and an estimate for the rest
    from the op-amp core's ratio of drawn area to device area."""
    notes = Notes()
    library = stage_config.get("library", {}).get("cells", [])
    drawn = [c["name"] for c in stage_config.get("cell", []) if c.get("layout")]
    undrawn = [c for c in library if c not in drawn]
    lines = ["| Item | Result | Source |", "|---|---|---|"]
    areas = {}
    for block in drawn:
        area, rows = block_area_rows(block, os.path.join(build_dir, block), notes)
        areas[block] = area
        lines += rows
    lines.append(f"| Blocks not drawn | {', '.join(undrawn) or 'none'} | schematics with "
                 "estimated wire loads |")
    core = areas.get("ota")
    if core is not None and all(a is not None for a in areas.values()):
        core_devices = device_area(os.path.join(ROOT, "cells", "ota.sp"))
        factor = core / core_devices
        blocks = {c: device_area(os.path.join(ROOT, "cells", f"{c}.sp")) for c in undrawn}
        rest = factor * sum(blocks.values())
        total = sum(areas.values())
        lines.append(f"| Core's area over its device area | {factor:.2f} | drawn layout against "
                     f"cells/ota.sp ({core_devices:.0f} um2 of devices) |")
        lines.append(f"| Blocks not drawn, estimate | {rest:.0f} um2: "
                     + ", ".join(f"{c} {factor * a:.0f}" for c, a in blocks.items())
                     + " | device area of each schematic times the core's ratio, an estimate |")
        lines.append(f"| Stage, estimate | {total + rest:.0f} um2 ({(total + rest) * 1e-6:.3f} mm2) "
                     f"| {', '.join(drawn)} drawn, the rest estimated |")
    else:
        lines.append("| Blocks not drawn, estimate | " + notes.dash(
            "No estimate: it needs the drawn op-amp core's area and every drawn block's.") + " | |")
    return lines + notes.lines()


# The doublet bench's output levels, in the order of its figures
DOUBLET_LEVELS = (0.24, 0.39, 0.54, 0.69, 0.84)

MODEL_PARAMETERS = [
    ("gain_db", "op-amp DC gain at VCM", "dB", "opamp_ol, Vd(OUT) sweep"),
    ("beta", "feedback factor Cf / C(SUM)", "", "model/array.sp"),
    ("tau_ns", "closed-loop time constant 1 / (2 pi f_c)", "ns", "doublet.sp loop gain"),
    ("cs_over_cf", "capacitor ratio r", "", "model/array.sp"),
    ("c_sample_pf", "sampling capacitance Cs + Cf", "pF", "model/array.sp"),
    *[(f"slow_share_ppm_{k}", f"slow share at 48 ns, OUT = {level:.2f} V", "ppm", "doublet.sp, fitted")
      for k, level in enumerate(DOUBLET_LEVELS)],
    ("offset_mv", "offset at OUT, zero step", "mV", "model/offset.sp"),
    ("off_hi_mv", "upper threshold from VCM + 75 mV", "mV", "cmp_t.sp bisection"),
    ("off_lo_mv", "lower threshold from VCM - 75 mV", "mV", "cmp_t.sp bisection"),
    ("noise_ktc_uv", "kT/(Cs + Cf)", "uV rms", "from c_sample_pf"),
    ("noise_p1_opamp_uv", "op-amp noise sampled in P1", "uV rms", "model/noise_p1.sp"),
    ("noise_p2_uv", "noise in P2, input-referred", "uV rms", "model/noise_p2.sp"),
    ("noise_in_uv", "input-referred noise estimate", "uV rms", "sum of the three above"),
    ("match_err_mv", "largest model - stage difference", "mV", "residue.sp, 26 points"),
    ("sndr_db", "SNDR, 8 stages and a 2-bit flash", "dB", "model, 4096 samples"),
]


def model_table(config, config_dir):
    """The model's parameters and figures at every corner that its bench ran."""
    spec_dir = os.path.join(config_dir, "spec")
    corners = [c["name"] for c in config.get("corner", [])
               if os.path.isdir(run_folder(spec_dir, "model", c["name"]))]
    if not corners:
        raise BuildError(f"{spec_dir}/model holds no run of the model bench")
    found = {c: parse_figures(read_text(os.path.join(run_folder(spec_dir, "model", c),
                                                     "command.log"))) for c in corners}
    lines = ["| Parameter | " + " | ".join(corners) + " | Unit | From |",
             "|---|" + "---|" * len(corners) + "---|---|"]
    for name, what, unit, source in MODEL_PARAMETERS:
        cells = []
        for c in corners:
            if name not in found[c] or not math.isfinite(found[c][name]):
                raise BuildError(f"the model bench's log at {c} holds no {name}")
            cells.append(number(found[c][name]))
        lines.append(f"| {what} (`{name}`) | " + " | ".join(cells) + f" | {unit} | {source} |")
    return lines


REVIEW = os.path.join(ROOT, "doc", "design_review.rst")


def review_table(path=REVIEW):
    """The findings table of the design review, from its list-table."""
    text = read_text(path)
    start = text.find(".. list-table::")
    if start < 0:
        raise BuildError(f"{path}: no list-table")
    rows, row = [], None
    for line in text[start:].splitlines()[1:]:
        if line.startswith("   * - "):
            row = [line[7:].strip()]
            rows.append(row)
        elif line.startswith("     - ") and row is not None:
            row.append(line[7:].strip())
        elif line.startswith("       ") and row is not None:
            row[-1] += " " + line.strip()
        elif line.strip() and not line.startswith("   "):
            break
    if len(rows) < 2 or any(len(r) != len(rows[0]) for r in rows):
        raise BuildError(f"{path}: the findings table does not read as rows of equal length")
    clean = [[cell_text(c.replace("``", "`")) for c in r] for r in rows]
    return (["| " + " | ".join(clean[0]) + " |", "|" + "---|" * len(clean[0])]
            + ["| " + " | ".join(r) + " |" for r in clean[1:]])


def unmet_table(path=PENDING):
    lines = ["| Item | Reason |", "|---|---|"]
    for line in read_text(path).splitlines():
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) != 2:
            raise BuildError(f"{path}: no reason given for {parts[0]}")
        lines.append(f"| {parts[0]} | {cell_text(parts[1].strip())} |")
    if len(lines) == 2:
        return ["None: the pending list was empty."]
    return lines


# ------------------------------------------------------------------------------------------
# Template
# ------------------------------------------------------------------------------------------

def figure_lines(name, caption, plots):
    if name in plots["plots"]:
        made = plots["plots"][name]
        return [f"![{caption}]({made['file']})", "", f"*{caption}. From {made['source']}.*"]
    return [f"*{caption}: not shown, because tools/plots.py made no {name} plot for this run.*"]


def fill(template_text, template_name, run, tables, plots):
    body = re.sub(r"\A<!--[ \t]*\n.*?-->[ \t]*\n+", "", template_text, flags=re.S)
    rule = "-" * 90
    out = ["<!--", rule, "datasheet.md",
           f"Generated by tools/datasheet.py from {template_name} and {run}", rule, "-->"]
    for line in body.splitlines():
        table = re.fullmatch(r"<!-- table:(\w+) -->", line.strip())
        picture = re.fullmatch(r"<!-- figure:(\w+)\s+(.+?)\s*-->", line.strip())
        if table:
            if table.group(1) not in tables:
                raise BuildError(f"{template_name}: unknown table {table.group(1)}")
            out += tables[table.group(1)]()
        elif picture:
            out += figure_lines(picture.group(1), picture.group(2), plots)
        elif re.search(r"<!-- (table|figure):", line):
            raise BuildError(f"{template_name}: a marker that is not alone on its line: {line}")
        else:
            out.append(line.replace("<!-- run -->", run))
    return "\n".join(out) + "\n"


def read_plots(out_dir, run):
    path = os.path.join(out_dir, "plots.json")
    if not os.path.isfile(path):
        raise BuildError(f"{path} is missing: run tools/plots.py into {out_dir} first")
    try:
        plots = json.loads(read_text(path))
        made_for, listing = plots["run"], plots["plots"].values()
        complete = all(isinstance(m["file"], str) and isinstance(m["source"], str)
                       for m in listing)
    except (ValueError, KeyError, TypeError, AttributeError):
        complete = False
    if not complete:
        raise BuildError(f"{path}: not a list of plots")
    if made_for != run:
        raise BuildError(f"{path}: the plots are from {made_for!r}, not {run!r}")
    for made in listing:
        if not os.path.isfile(os.path.join(out_dir, made["file"])):
            raise BuildError(f"{path} lists {made['file']}, which is missing")
    return plots


def build(build_dir, template, out, run):
    stage, core = load_config(STAGE_CONFIG), load_config(CORE_CONFIG)
    stage_dir = os.path.join(build_dir, stage.get("name", "mdac"))
    core_dir = os.path.join(build_dir, core.get("name", "ota"))
    tables = {"rows": lambda: rows_table(stage, stage_dir),
              "core_rows": lambda: rows_table(core, core_dir),
              "corners": lambda: corners_table(stage),
              "currents": lambda: currents_table(stage, stage_dir),
              "area": lambda: area_table(stage, build_dir),
              "model": lambda: model_table(stage, stage_dir),
              "review": review_table,
              "unmet": unmet_table}
    plots = read_plots(os.path.dirname(os.path.abspath(out)), run)
    name = os.path.relpath(os.path.abspath(template), ROOT)
    if name.startswith(".."):
        name = os.path.basename(template)
    text = fill(read_text(template), name, run, tables, plots)
    with open(out, "w") as f:
        f.write(text)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet tables from a sign-off build folder")
    parser.add_argument("build_dir")
    parser.add_argument("template")
    parser.add_argument("out")
    parser.add_argument("--run", required=True, help='the run that made the build, e.g. "the CI '
                        'run of commit abc1234"')
    args = parser.parse_args(argv)
    if not args.run.strip():
        parser.error("--run needs the name of the run")
    try:
        build(args.build_dir, args.template, args.out, args.run.strip())
    except BuildError as error:
        sys.exit(f"datasheet.py: {error}; no datasheet written")
    print(args.out)


if __name__ == "__main__":
    main()
