"""ngspice and the bench posts, run as the benches run them."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
TIMEOUT_SECONDS = 60


def run_ngspice(deck, folder):
    if shutil.which("ngspice") is None:
        pytest.fail(f"ngspice is not on PATH; {Path(deck).name} cannot run")
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, env=environment,
                            capture_output=True, text=True, timeout=TIMEOUT_SECONDS)
    assert result.returncode == 0, result.stdout + result.stderr
    return folder


def run_post(module, folder):
    """A post exactly as signoff runs it: from the project root, with SIGNOFF_DIR set."""
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    result = subprocess.run([sys.executable, "-m", module], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=TIMEOUT_SECONDS)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return result, figures
