# ------------------------------------------------------------------------------------------
# flow.py
# Error correction through the stock OpenROAD flow
# ------------------------------------------------------------------------------------------
import math
import os
import re
import shutil
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = os.path.join(ROOT, "flow", "config.mk")
SDC = os.path.join(ROOT, "flow", "dec.sdc")
REPORT_TCL = os.path.join(ROOT, "flow", "report.tcl")
MAX_CORES = 4


class ReportError(Exception):
    pass


# Report parsing

def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise ReportError(f"{what}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise ReportError(f"{what}: '{text}' is not a finite number")
    return value


# OpenSTA and OpenROAD flag a lost constraint or a bad file only by a warning, so a corner's
# report that holds one is not read.
TROUBLE = re.compile(r"^\s*(warning|error|\[warning|\[error)", re.IGNORECASE)
CORNER_LINES = {
    "setup": re.compile(r"^worst slack max (\S+)$"),
    "hold": re.compile(r"^worst slack min (\S+)$"),
    "area": re.compile(r"^Design area (\S+) um\^2 \S+% utilization\.$"),
    "cells": re.compile(r"^cells (\S+)$"),
    "markers": re.compile(r"^route markers (\S+)$"),
}


def read_corner(text):
    """Figures of one corner's report: setup, hold, area (ns, um2), cells and route markers."""
    figures = {}
    for line in text.splitlines():
        if TROUBLE.match(line):
            raise ReportError(f"the report has '{line.strip()}'")
        for name, pattern in CORNER_LINES.items():
            match = pattern.match(line.strip())
            if not match:
                continue
            if name in figures:
                raise ReportError(f"the report has two '{name}' lines")
            figures[name] = number(match.group(1), name)
    missing = [name for name in CORNER_LINES if name not in figures]
    if missing:
        raise ReportError(f"the report has no {', '.join(missing)} line")
    for name in ("cells", "markers"):
        if figures[name] != int(figures[name]) or figures[name] < 0:
            raise ReportError(f"{name}: {figures[name]} is not a count")
        figures[name] = int(figures[name])
    return figures


def worst(corners):
    """Worst setup and hold slack over corners, a list of (name, figures) pairs."""
    if not corners:
        raise ReportError("no corner was reported")
    setup = min(figures["setup"] for _, figures in corners)
    hold = min(figures["hold"] for _, figures in corners)
    return setup, hold


DRC_FIELD = re.compile(r"^\s+(srcs:|bbox = \(.*\) - \(.*\) on Layer \S+$)")


def route_violations(text):
    """Violations in the detailed router's DRC report (an empty report holds none)."""
    count, bboxes = 0, 0
    for line in text.splitlines():
        if not line.strip():
            continue
        if line.startswith("violation type:"):
            count += 1
        elif DRC_FIELD.match(line):
            bboxes += line.strip().startswith("bbox")
        else:
            raise ReportError(f"unread line in the DRC report: '{line.strip()}'")
    if bboxes != count:
        raise ReportError(f"the DRC report has {count} violations and {bboxes} boxes")
    return count


def make_variables(text, names):
    """Values that the flow's print-NAME targets gave."""
    values = {}
    for line in text.splitlines():
        name, colon, value = line.partition(": ")
        if colon and name in names:
            values[name] = value.split()
    missing = [name for name in names if not values.get(name)]
    if missing:
        raise ReportError(f"the flow gave no {', '.join(missing)}")
    return values


# Flow

def cores():
    wanted = os.environ.get("NUM_CORES") or str(len(os.sched_getaffinity(0)))
    if not wanted.isdigit() or int(wanted) < 1:
        raise ReportError(f"NUM_CORES '{wanted}' is not a count")
    return min(int(wanted), MAX_CORES)


def run(command, log, cwd, env=None):
    with open(log, "w") as out:
        status = subprocess.run(command, cwd=cwd, env=env, stdout=out, stderr=subprocess.STDOUT)
    if status.returncode:
        raise ReportError(f"'{' '.join(command[:2])} ...' exited {status.returncode} ({log})")
    with open(log) as f:
        return f.read()


def need(path):
    if not os.path.isfile(path):
        raise ReportError(f"{path} is missing")
    return path


def read(path):
    with open(need(path)) as f:
        return f.read()


def main():
    for tool in ("make", "yosys", "openroad"):
        if not shutil.which(tool):
            raise ReportError(f"{tool} is not on PATH")
    flow_home = os.environ.get("FLOW_HOME", "")
    if not flow_home or not os.path.isfile(os.path.join(flow_home, "scripts", "variables.mk")):
        raise ReportError(f"FLOW_HOME '{flow_home}' is not an OpenROAD flow folder")
    if "SIGNOFF_DIR" not in os.environ:
        raise ReportError("SIGNOFF_DIR is not set")

    # Fresh work folder
    # The flow's make skips every step whose results are newer than its inputs, so a run
    # always starts from an empty folder.
    work = os.path.join(os.path.abspath(os.environ["SIGNOFF_DIR"]), "orfs")
    shutil.rmtree(work, ignore_errors=True)
    os.makedirs(work)
    make = ["make", "-f", os.path.join(flow_home, "Makefile"), f"DESIGN_CONFIG={CONFIG}",
            f"WORK_HOME={work}", f"NUM_CORES={cores()}"]

    # Synthesis to final report
    start = time.monotonic()
    run(make, os.path.join(work, "flow.log"), work)
    seconds = time.monotonic() - start

    # Results and libraries as the flow had them
    names = ["CORNERS", "RESULTS_DIR", "REPORTS_DIR"]
    text = run(make + ["-s"] + [f"print-{name}" for name in names],
               os.path.join(work, "vars.log"), work)
    values = make_variables(text, names)
    corner_names = values["CORNERS"]
    library_names = [f"{name.upper()}_LIB_FILES" for name in corner_names]
    text = run(make + ["-s"] + [f"print-{name}" for name in library_names],
               os.path.join(work, "libs.log"), work)
    libraries = make_variables(text, library_names)
    results, reports = values["RESULTS_DIR"][0], values["REPORTS_DIR"][0]
    for name in ("6_final.odb", "6_final.spef"):
        need(os.path.join(results, name))

    # One corner a session
    corners = []
    for name in corner_names:
        env = dict(os.environ, REPORT_ODB=os.path.join(results, "6_final.odb"),
                   REPORT_SPEF=os.path.join(results, "6_final.spef"), REPORT_SDC=SDC,
                   REPORT_LIBERTY=" ".join(libraries[f"{name.upper()}_LIB_FILES"]))
        log = os.path.join(work, f"report_{name}.log")
        text = run(["openroad", "-no_init", "-exit", REPORT_TCL], log, work, env)
        corners.append((name, read_corner(text)))

    # Route violations, from the final design and the router's report
    markers = {figures["markers"] for _, figures in corners}
    violations = route_violations(read(os.path.join(reports, "5_route_drc.rpt")))
    if markers != {violations}:
        raise ReportError(f"the final design holds {sorted(markers)} route markers and the "
                          f"DRC report {violations} violations")

    setup, hold = worst(corners)
    print(f"flow: ORFS run in {seconds:.0f} s, reports in {work}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {violations}")
    for name, figures in corners:
        print(f"setup_slack_{name}_ns = {figures['setup']:.4f}")
        print(f"hold_slack_{name}_ns = {figures['hold']:.4f}")
    print(f"cell_count = {corners[0][1]['cells']}")
    print(f"area_um2 = {corners[0][1]['area']:.0f}")


if __name__ == "__main__":
    try:
        main()
    except ReportError as error:
        print(f"flow: {error}, no figure", file=sys.stderr)
        sys.exit(1)
