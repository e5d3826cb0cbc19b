# ============================================================================
# conftest.py: paths, script runner and ngspice runner for tests
# ============================================================================

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

for folder in (ROOT, CASES):
    if str(folder) not in sys.path:
        sys.path.insert(0, str(folder))


def tool(name):
    # A missing simulator fails the test rather than skipping it.
    program = shutil.which(name)
    assert program, f"{name} is not on PATH, so the test cannot run"
    return program


@pytest.fixture
def cases():
    return CASES


@pytest.fixture
def run_script():
    def run(script, *arguments, environment=None):
        return subprocess.run([sys.executable, f"meas/{script}", *map(str, arguments)],
                              cwd=ROOT, capture_output=True, text=True, timeout=120,
                              env={**os.environ, **(environment or {})})
    return run


@pytest.fixture
def ngspice(tmp_path):
    # A missing simulator fails the test rather than skipping it.
    program = shutil.which("ngspice")
    assert program, "ngspice is not on PATH, so the real raw-file tests cannot run"

    def simulate(deck):
        path = tmp_path / "deck.sp"
        path.write_text(deck)
        done = subprocess.run([program, "-b", path.name], cwd=tmp_path,
                              capture_output=True, text=True, timeout=120)
        assert done.returncode == 0, done.stdout + done.stderr
        return tmp_path
    return simulate
