# ------------------------------------------------------------------------------------------
# logic.py
# Icarus bench of the digital error correction
# ------------------------------------------------------------------------------------------
import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RTL = os.path.join(ROOT, "rtl", "dec.sv")
VECTORS = os.path.join(ROOT, "tests", "cases", "dec_vectors.txt")
BENCHES = {
    "dec_tb": os.path.join(ROOT, "benches", "dec_tb.sv"),
    "dec_reset_tb": os.path.join(ROOT, "benches", "dec_reset_tb.sv"),
}
MIN_WORDS = 1000          # as MinWords in benches/dec_tb.sv
LINE = re.compile(r"([01]{8}) ([01]{8}) ([0-3]) (\d{1,4})\n")
END = re.compile(r"end (\d+)\n")


class BenchError(Exception):
    """A compile, a run or a parse failed; no figure may be printed."""


def read_vectors(path):
    """The vectors as (dh, dl, flash, word) tuples; BenchError if the file is missing, cut short
    (no 'end N' line, or N not the count), holds a garbled line, or has fewer than MIN_WORDS."""
    try:
        with open(path, newline="") as f:
            lines = f.readlines()
    except OSError as err:
        raise BenchError(f"cannot read the vector file {path}: {err}") from None
    rows, ended = [], False
    for number, line in enumerate(lines, 1):
        if ended:
            raise BenchError(f"{path}:{number}: a line after the end line")
        if line.startswith("#"):
            continue
        end = END.fullmatch(line)
        if end:
            if int(end.group(1)) != len(rows):
                raise BenchError(f"{path}:{number}: end line says {end.group(1)}, "
                                 f"the file holds {len(rows)} vectors")
            ended = True
            continue
        match = LINE.fullmatch(line)
        if not match or int(match.group(4)) > 1023:
            raise BenchError(f"{path}:{number}: garbled line {line!r}")
        rows.append((int(match.group(1), 2), int(match.group(2), 2), int(match.group(3)),
                     int(match.group(4))))
    if not ended:
        raise BenchError(f"{path}: no end line (cut short?)")
    if len(rows) < MIN_WORDS:
        raise BenchError(f"{path}: {len(rows)} vectors, fewer than {MIN_WORDS}")
    return rows


def figure(output, name, source):
    """The one integer printed as 'name = N' in output; BenchError if absent or repeated."""
    found = re.findall(rf"^{re.escape(name)} = (\d+)\s*$", output, re.M)
    if len(found) != 1:
        raise BenchError(f"{source} printed {len(found)} lines '{name} = N', not one")
    return int(found[0])


def run(cmd, what, cwd):
    try:
        done = subprocess.run(cmd, cwd=cwd, capture_output=True, text=True)
    except OSError as err:
        raise BenchError(f"{what} did not run: {err}") from None
    log = done.stdout + done.stderr
    with open(os.path.join(cwd, what.replace(" ", "_") + ".log"), "w") as f:
        f.write(" ".join(cmd) + "\n" + log)
    if done.returncode != 0:
        raise BenchError(f"{what} exited {done.returncode}:\n{log.strip()[-2000:]}")
    if re.search(r"^(FATAL|ERROR)\b", log, re.M):
        raise BenchError(f"{what} reported an error:\n{log.strip()[-2000:]}")
    return done.stdout


def simulate(name, workdir, plusargs=()):
    """Compile benches/NAME.sv with rtl/dec.sv and run it; its standard output."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on PATH")
    image = os.path.join(workdir, name + ".vvp")
    run(["iverilog", "-g2012", "-Wall", "-o", image, BENCHES[name], RTL],
        f"compile {name}", workdir)
    return run(["vvp", "-n", image, *plusargs], f"run {name}", workdir)


def measure(vectors, workdir):
    """The three figures, or BenchError."""
    rows = read_vectors(vectors)
    out = simulate("dec_tb", workdir, [f"+vectors={os.path.abspath(vectors)}"])
    mismatches = figure(out, "mismatches", "dec_tb")
    words = figure(out, "words", "dec_tb")
    if words != len(rows) and mismatches == 0:
        raise BenchError(f"dec_tb compared {words} words of {len(rows)} vectors")
    out = simulate("dec_reset_tb", workdir)
    unknown = figure(out, "unknown_after_reset", "dec_reset_tb")
    if figure(out, "reset_samples", "dec_reset_tb") == 0:
        raise BenchError("dec_reset_tb sampled nothing after reset")
    return {"mismatches": mismatches, "unknown_after_reset": unknown, "words": words}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Icarus bench of the digital error correction")
    parser.add_argument("--vectors", default=VECTORS)
    args = parser.parse_args(argv)
    workdir = os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="logic_")
    os.makedirs(workdir, exist_ok=True)
    try:
        figures = measure(args.vectors, workdir)
    except BenchError as err:
        print(f"logic: {err}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
