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
KIT_MODELS = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2/libs.tech/ngspice"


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


def kit_header(folder):
    if not KIT_MODELS.is_dir():
        pytest.fail(f"{KIT_MODELS} is missing; the kit models are needed")
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    models = KIT_MODELS / "models"
    (folder / "header.spice").write_text("\n".join([
        f".lib {models}/cornerMOSlv.lib mos_tt", f".lib {models}/cornerCAP.lib cap_typ",
        f".lib {models}/cornerRES.lib res_typ", ".temp 27", ".param vdd=1.2", ""]))
    (folder / ".spiceinit").write_text("\n".join(
        ["set num_threads=1", "set ng_nomodcheck"] + [f"osdi {path}" for path in sorted((KIT_MODELS / "osdi").glob("*.osdi"))]) + "\n")
    return folder
