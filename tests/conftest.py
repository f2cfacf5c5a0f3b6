# ------------------------------------------------------------------------------------------
# conftest.py
# Shared paths and fixtures of the tests
# ------------------------------------------------------------------------------------------
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
CASES = os.path.join(ROOT, "tests", "cases")


def rows(name):
    with open(os.path.join(CASES, name)) as f:
        for line in f:
            line = line.strip()
            if line and not line.startswith("#"):
                yield [float(x) for x in line.split(",")]
