# ----------------------------------------------------------------------------
# conftest.py    import paths for the towgain tests
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "tests")]


def printed_figures(text):
    """{name: value} of the 'name = number' lines that a post script printed."""
    values = {}
    for line in text.split("\n"):
        name, equals, value = line.partition(" = ")
        if equals:
            values[name] = float(value)
    return values
