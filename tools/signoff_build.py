# ------------------------------------------------------------------------------------------
# signoff_build.py
# Readers of a sign-off build folder
# ------------------------------------------------------------------------------------------
import math
import os
import re
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from bugle.spice import parse_figures  # noqa: E402

TAG_TEXT = {"extracted": "drawn blocks extracted", "schematic": "schematic", "model": "model",
            "rtl": "RTL in Icarus", "routed": "routed logic, extracted"}
TAG_LETTER = {"extracted": "E", "schematic": "S", "model": "M", "rtl": "R", "routed": "L"}
# Benches whose figures are the model's own, whatever they simulate to fit it, and the logic's
FIXED_TAGS = {"model": "model", "logic": "rtl", "flow": "routed"}


class BuildError(Exception):
    """An input of the datasheet is missing or does not read as expected."""


def read_text(path):
    if not os.path.isfile(path):
        raise BuildError(f"{path} is missing")
    with open(path) as f:
        return f.read()


def load_config(path):
    """A sign-off configuration with its included files merged: lists add up, tables merge."""
    merged = {}
    with open(path, "rb") as f:
        try:
            top = tomllib.load(f)
        except tomllib.TOMLDecodeError as error:
            raise BuildError(f"{path}: {error}") from None
    parts = [top]
    if "include" in top:
        included = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(path))),
                                top["include"])
        parts.insert(0, load_config(included))
    for part in parts:
        for key, value in part.items():
            if isinstance(value, list) and isinstance(merged.get(key), list):
                merged[key] = merged[key] + value
            elif isinstance(value, dict) and isinstance(merged.get(key), dict):
                merged[key] = {**merged[key], **value}
            else:
                merged[key] = value
    merged.pop("include", None)
    return merged


def figures(path, names):
    """The named figures of one run's log, each finite, or BuildError."""
    found = parse_figures(read_text(path))
    out = {}
    for name in names:
        if name not in found:
            raise BuildError(f"{path}: no line '{name} = ...'")
        if not math.isfinite(found[name]):
            raise BuildError(f"{path}: {name} is {found[name]}")
        out[name] = found[name]
    return out


def run_folder(spec_dir, bench, where):
    """The folder of one run: spec/BENCH/CORNER, spec/mc/CORNER_sample_N for a sample, or
    spec/BENCH/CORNER_temp_85 for a row's changed condition (temp=85), as signoff names them."""
    return os.path.join(spec_dir, bench, re.sub(r"[^\w.+-]", "_", where))


def netlist_tag(spec_dir, bench, where):
    """model, extracted or schematic, from the netlist that the run itself simulated."""
    if bench in FIXED_TAGS:
        return FIXED_TAGS[bench]
    path = os.path.join(run_folder(spec_dir, bench, where), "cells.spice")
    text = read_text(path)
    if not re.match(r"\* The cells of bench ", text):
        raise BuildError(f"{path}: not a run's cell netlist")
    if re.search(r"^\* \S+, extracted by ", text, re.M):
        return "extracted"
    return "schematic"
