# ============================================================================
# test_tools.py: a missing kit, tool or variable stops the build in one line
# ============================================================================

import os
import subprocess

import pytest

from conftest import ROOT, tool

SCRIPT = ROOT / "flow" / "check_tools.sh"


def check(**changes):
    env = dict(os.environ)
    for name, value in changes.items():
        if value is None:
            env.pop(name, None)
        else:
            env[name] = value
    return subprocess.run([tool("bash"), str(SCRIPT)], env=env, capture_output=True, text=True,
                          timeout=60)


def test_machine_passes():
    done = check()
    assert done.returncode == 0, done.stderr


@pytest.mark.parametrize("changes, named", [
    ({"PDK_ROOT": "/tmp/nokit"}, "PDK_ROOT=/tmp/nokit"),
    ({"FLOW_HOME": None}, "FLOW_HOME"),
    ({"PATH": "/usr/bin:/bin"}, "is not on PATH"),
    ({"PYTHON_EXE": "/bin/false", "KLAYOUT_PYTHON": "/bin/false"}, "klayout"),
])
def test_missing_item_named_in_one_line(changes, named):
    done = check(**changes)
    assert done.returncode != 0
    lines = done.stderr.strip().splitlines()
    assert len(lines) == 1 and named in lines[0], done.stderr
