# ------------------------------------------------------------------------------------------
# test_ci_entry.py
# CI entry's machine checks and empty HOME
# ------------------------------------------------------------------------------------------
import os
import shutil
import subprocess

import pytest

from conftest import ROOT

SCRIPT = os.path.join(ROOT, ".ci", "run")


def run_copy(tmp_path, env):
    """The entry script alone in an empty tree, so that nothing past its checks can run."""
    tree = tmp_path / "tree"
    (tree / ".ci").mkdir(parents=True)
    shutil.copy(SCRIPT, tree / ".ci" / "run")
    done = subprocess.run(["sh", str(tree / ".ci" / "run")], cwd=tree, env=env,
                          capture_output=True, text=True, timeout=30)
    return done, sorted(p.name for p in tree.iterdir())


def machine(**changes):
    env = {k: v for k, v in os.environ.items() if k not in ("FLOW_HOME", "PDK_ROOT")}
    env["PDK_ROOT"] = os.environ.get("PDK_ROOT", "/nonexistent")
    env.update({k: v for k, v in changes.items() if v is not None})
    return env


def test_unset_flow_home_stops_before_anything(tmp_path):
    done, left = run_copy(tmp_path, machine())
    assert done.returncode != 0
    assert "FLOW_HOME is not set" in done.stdout
    assert left == [".ci"]


@pytest.mark.parametrize("flow", ["blank", "no flow"])
def test_flow_home_without_flow_stops(tmp_path, flow):
    folder = tmp_path / "flow"
    folder.mkdir()
    done, left = run_copy(tmp_path, machine(FLOW_HOME="" if flow == "blank" else str(folder)))
    assert done.returncode != 0
    assert "FLOW_HOME" in done.stdout
    assert left == [".ci"]


def test_no_fallback_path():
    with open(SCRIPT) as f:
        text = f.read()
    assert "/opt/" not in text


def test_home_is_empty_before_any_install():
    with open(SCRIPT) as f:
        lines = [line.strip() for line in f if not line.lstrip().startswith("#")]
    home = next(k for k, line in enumerate(lines) if line.startswith("HOME=$(mktemp -d)"))
    exported = next(k for k, line in enumerate(lines) if line == "export HOME")
    installs = [k for k, line in enumerate(lines)
                if "apt-get" in line or "pip" in line or "-m venv" in line]
    assert installs and home < exported < min(installs)
