# ------------------------------------------------------------------------------------------
# test_make_targets.py
# Make targets in a clean tree draw the layout first
# ------------------------------------------------------------------------------------------
import os
import shutil
import subprocess
import tomllib

import pytest

from conftest import ROOT

# Every README target that runs signoff, with its arguments
TARGETS = [["typ"], ["corners"], ["mc", "VDD=1.08", "CORNER=slow"], ["pex"], ["model"],
           ["test"], ["datasheet", "RUN=a clean tree"]]


def layout_path():
    with open(os.path.join(ROOT, "signoff", "mdac.toml"), "rb") as f:
        cells = tomllib.load(f)["cell"]
    return next(c["layout"] for c in cells if c["name"] == "ota")


@pytest.fixture(scope="module")
def tree(tmp_path_factory):
    """The sources alone, as a fresh clone has them."""
    copy = tmp_path_factory.mktemp("clone") / "bugle-mdac"
    shutil.copytree(ROOT, copy, ignore=shutil.ignore_patterns(
        "build", ".git", "__pycache__", ".pytest_cache"))
    return copy


def dry_run(folder, target):
    done = subprocess.run(["make", "-n", *target], cwd=folder, capture_output=True, text=True,
                          env={**os.environ, "PDK_ROOT": os.environ.get("PDK_ROOT", "/pdk")})
    assert done.returncode == 0, done.stderr
    return done.stdout.splitlines()


def first(lines, words):
    return next((k for k, line in enumerate(lines) if words in line), None)


def test_clean_tree_has_no_layout(tree):
    assert not (tree / "build").exists()
    assert layout_path() == "build/layout/ota.gds"


@pytest.mark.parametrize("target", TARGETS, ids=lambda t: t[0])
def test_target_draws_the_layout_before_signoff(tree, target):
    lines = dry_run(tree, target)
    draw = first(lines, "magic -dnull")
    written = first(lines, f"layout/extblock.py build/layout/ota_magic.gds {layout_path()}")
    signoff = first(lines, "signoff ")
    assert draw is not None and written is not None, f"make {target[0]} draws no layout"
    assert signoff is not None, f"make {target[0]} runs no signoff"
    assert draw < written < signoff


def copy_with_gds(tree, tmp_path):
    """A copy of the tree with an empty, current GDS of every drawn block in place; the core's
    is returned."""
    copy = tmp_path / "bugle-mdac"
    shutil.copytree(tree, copy)
    (copy / "build" / "layout").mkdir(parents=True)
    for script in (copy / "layout").glob("*.tcl"):
        if script.stem != "draw":
            (copy / "build" / "layout" / f"{script.stem}.gds").write_bytes(b"")
    gds = copy / layout_path()
    assert gds.exists()
    return copy, gds


def test_current_layout_is_not_drawn_again(tree, tmp_path):
    copy, gds = copy_with_gds(tree, tmp_path)
    assert first(dry_run(copy, ["typ"]), "magic -dnull") is None
    source = copy / "layout" / "ota.tcl"
    later = gds.stat().st_mtime + 10
    os.utime(source, (later, later))
    assert first(dry_run(copy, ["typ"]), "magic -dnull") is not None


def test_make_layout_always_draws(tree, tmp_path):
    copy, _ = copy_with_gds(tree, tmp_path)
    assert first(dry_run(copy, ["layout"]), "magic -dnull") is not None
