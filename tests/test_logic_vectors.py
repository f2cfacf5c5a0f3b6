# ------------------------------------------------------------------------------------------
# test_logic_vectors.py
# Vectors and bench script of the digital error correction
# ------------------------------------------------------------------------------------------
import importlib.util
import os
import subprocess
import sys

import numpy as np
import pytest

from conftest import CASES, ROOT
from bugle.model import BITS, STAGES, VCM, VREF, Pipeline, correct, ideal_word

VECTORS = os.path.join(CASES, "dec_vectors.txt")


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, os.path.join(ROOT, path))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


logic = load("logic_bench", "benches/logic.py")


def vector_lines():
    with open(VECTORS) as f:
        return f.readlines()


# Generator
def test_generator_reproduces_committed_file(tmp_path):
    out = tmp_path / "dec_vectors.txt"
    subprocess.run([sys.executable, os.path.join(ROOT, "tools", "logic_vectors.py"),
                    "--out", str(out)], check=True, capture_output=True)
    with open(VECTORS, "rb") as f:
        assert out.read_bytes() == f.read()


def test_vectors_cover_every_stage_code():
    rows = np.array(logic.read_vectors(VECTORS))
    bits = 1 << np.arange(STAGES)
    dh = (rows[:, 0:1] & bits) > 0
    dl = (rows[:, 1:2] & bits) > 0
    for name, code in (("+1", dh & dl), ("0", ~dh & dl), ("-1", ~dh & ~dl), ("10", dh & ~dl)):
        assert code.any(axis=0).all(), f"code {name} is missing on a stage"
    assert set(rows[:, 2]) == {0, 1, 2, 3}
    assert rows[:, 3].min() == 0 and rows[:, 3].max() == 2 ** BITS - 1


def word_from_bits(dh, dl, flash):
    """Stage k (bit k - 1) adds DH + DL, which is D + 1 for every code, times 2^(9 - k)."""
    word = flash
    for k in range(1, STAGES + 1):
        word += (((dh >> (k - 1)) & 1) + ((dl >> (k - 1)) & 1)) << (BITS - 1 - k)
    return word


def test_file_words_follow_from_their_bits():
    rows = logic.read_vectors(VECTORS)
    assert rows[0] == (0b00101001, 0b11101101, 0, 662)
    wrong = [row for row in rows if word_from_bits(*row[:3]) != row[3]]
    assert not wrong, f"{len(wrong)} vectors whose word does not follow from DH, DL and FLASH"


# Model reference
@pytest.mark.parametrize("codes, flash, word", [
    ([1] * 8, 3, 1023),
    ([-1] * 8, 0, 0),
    ([0] * 8, 2, 512),
    ([0, 0, 0, 0, 0, 0, 0, 1], 0, 512),
    ([1, -1, 0, 0, 0, 0, 0, 0], 2, 640),
    ([-1, 1, 0, 0, 0, 0, 0, 0], 1, 383),
    ([1, -1, 0, 1, -1, 1, 0, 0], 0, 662),
])
def test_correct_gives_hand_typed_word(codes, flash, word):
    assert correct(np.array([codes]), np.array([flash]))[0] == word


# Half an LSB (0.29 mV) above a code's lower edge, clear of the floor's rounding
@pytest.mark.parametrize("vin, word", [
    (0.2403, 0), (0.3903, 256), (0.5403, 512), (0.5409, 513), (0.6903, 768), (0.8397, 1023),
    (0.85, 1023), (0.23, 0),
])
def test_ideal_quantiser_gives_hand_typed_word(vin, word):
    assert ideal_word(np.array([vin]))[0] == word


def test_ideal_pipeline_gives_the_ideal_quantiser():
    lsb = 2 * VREF / 2 ** BITS
    steps = np.arange(2 ** BITS)[:, None] + np.array([0.1, 0.3, 0.5, 0.7, 0.9])[None, :]
    vin = np.concatenate([VCM - VREF + lsb * steps.ravel(),
                          VCM + VREF * np.array([-1.05, -1.01, 1.01, 1.05])])
    _, _, words = Pipeline().convert(vin)
    assert np.array_equal(words, ideal_word(vin))


# Bench script on bad vector files
def test_missing_vector_file_fails(tmp_path):
    with pytest.raises(logic.BenchError):
        logic.read_vectors(str(tmp_path / "none.txt"))


@pytest.mark.parametrize("change", ["digit", "field", "cut", "count"])
def test_garbled_vector_file_fails(tmp_path, change):
    lines = vector_lines()
    first = next(i for i, line in enumerate(lines) if not line.startswith("#"))
    if change == "digit":
        lines[first + 10] = lines[first + 10].replace("1", "2", 1)
    elif change == "field":
        lines[first + 10] = lines[first + 10].rstrip("\n") + " 5\n"
    elif change == "cut":
        lines = lines[:first + 2000]
    else:
        del lines[first + 10]
    path = tmp_path / "dec_vectors.txt"
    path.write_text("".join(lines))
    with pytest.raises(logic.BenchError):
        logic.read_vectors(str(path))
    done = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "logic.py"),
                           "--vectors", str(path)], cwd=ROOT, capture_output=True, text=True,
                          env={**os.environ, "SIGNOFF_DIR": str(tmp_path / "run")})
    assert done.returncode != 0
    assert " = " not in done.stdout
    assert "dec_vectors.txt" in done.stderr and "Traceback" not in done.stderr


def test_testbench_stops_on_garbled_line(tmp_path):
    lines = vector_lines()
    first = next(i for i, line in enumerate(lines) if not line.startswith("#"))
    lines[first + 10] = lines[first + 10][1:]
    path = tmp_path / "dec_vectors.txt"
    path.write_text("".join(lines))
    with pytest.raises(logic.BenchError):
        logic.simulate("dec_tb", str(tmp_path), [f"+vectors={path}"])
