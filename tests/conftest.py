import os
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "measure"))


def run_ngspice(deck, folder):
    """Run one case deck in folder and return the path of what it wrote."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    result = subprocess.run(
        ["ngspice", "-b", os.path.join(CASES, deck)],
        cwd=folder, capture_output=True, text=True, timeout=120,
    )
    assert result.returncode == 0, result.stdout + result.stderr
    written = [name for name in os.listdir(folder) if name.startswith("case.")]
    assert len(written) == 1, f"{deck} wrote {written}"
    return os.path.join(folder, written[0])


def run_script(script, *arguments):
    return subprocess.run(
        [sys.executable, os.path.join(ROOT, "measure", script), *arguments],
        capture_output=True, text=True, timeout=120,
    )


def figures(output):
    values = {}
    for line in output.splitlines():
        name, _, value = line.partition(" = ")
        values[name] = float(value)
    return values
