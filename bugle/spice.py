# ------------------------------------------------------------------------------------------
# spice.py
# ngspice runner and figure parser
# ------------------------------------------------------------------------------------------
"""Run one ngspice deck in batch mode and read the figures it prints.

A deck prints figures as "name = number" lines. Any failure is an exception, never a value: a
non-zero exit, an "Error" line, a missing figure or one that does not parse.
"""
import os
import re
import subprocess

_FIGURE = re.compile(r"^\s*([A-Za-z_][\w().\[\]#:]*)\s*=\s*(\S+)\s*$")


class SpiceError(RuntimeError):
    """An ngspice run failed, or did not print what was asked of it."""


def osdi_lines(header_path):
    """The kit's compiled device models, found beside the model library that the signoff
    header loads (models/ and osdi/ are siblings in the kit's ngspice folder)."""
    with open(header_path) as f:
        text = f.read()
    m = re.search(r"^\.lib\s+(\S+)/models/cornerMOSlv\.lib", text, re.M)
    if not m:
        raise SpiceError(f"{header_path}: no cornerMOSlv.lib line, so no kit folder")
    osdi = os.path.join(m.group(1), "osdi")
    names = ["mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi"]
    missing = [n for n in names if not os.path.exists(os.path.join(osdi, n))]
    if missing:
        raise SpiceError(f"kit models missing in {osdi}: {missing}")
    return [f"osdi {os.path.join(osdi, n)}" for n in names]


def write_spiceinit(folder, header_path):
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += osdi_lines(header_path)
    with open(os.path.join(folder, ".spiceinit"), "w") as f:
        f.write("\n".join(lines) + "\n")


def parse_figures(text):
    """All "name = number" lines of ngspice's output, the last value of each name."""
    figures = {}
    for line in text.splitlines():
        m = _FIGURE.match(line)
        if not m:
            continue
        try:
            figures[m.group(1)] = float(m.group(2))
        except ValueError:
            continue
    return figures


def run(deck_text, folder, name, want):
    """Write deck_text to folder/name.sp, run it there, and return the figures named in want."""
    path = os.path.join(folder, name + ".sp")
    with open(path, "w") as f:
        f.write(deck_text)
    proc = subprocess.run(["ngspice", "-b", name + ".sp"], cwd=folder,
                          capture_output=True, text=True)
    log = proc.stdout + proc.stderr
    with open(os.path.join(folder, name + ".log"), "w") as f:
        f.write(log)
    if proc.returncode != 0:
        raise SpiceError(f"{path}: ngspice exited {proc.returncode}")
    errors = [l for l in log.splitlines() if re.match(r"^\s*Error", l, re.I)]
    if errors:
        raise SpiceError(f"{path}: {errors[0]}")
    figures = parse_figures(proc.stdout)
    missing = [w for w in want if w not in figures]
    if missing:
        raise SpiceError(f"{path}: no figure {missing} in the output")
    return {w: figures[w] for w in want}


def bench_deck(path, header, netlist, extra=()):
    """The deck at path, ready to run in another folder: the run's header (models, corner,
    options) and netlist (the blocks) after the title line, each .include made absolute, and the
    lines of extra (such as .param overrides) before the control section."""
    folder = os.path.dirname(os.path.abspath(path))
    with open(path) as f:
        lines = f.read().splitlines()
    if not lines:
        raise SpiceError(f"{path}: empty deck")
    out = [lines[0], f".include {header}", f".include {netlist}"]
    for line in lines[1:]:
        m = re.match(r"^\.include\s+(\S+)\s*$", line, re.I)
        if m and not os.path.isabs(m.group(1)):
            line = f".include {os.path.normpath(os.path.join(folder, m.group(1)))}"
        if line.strip().lower() == ".control":
            out += list(extra)
            extra = ()
        out.append(line)
    if extra:
        raise SpiceError(f"{path}: no control section for {list(extra)}")
    return "\n".join(out) + "\n"
