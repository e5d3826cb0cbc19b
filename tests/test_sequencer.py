# ============================================================================
# test_sequencer.py: Icarus run of the sequencer testbench
# ============================================================================

import re
import subprocess

import pytest

from conftest import ROOT, tool

SOURCES = [ROOT / "rtl" / "thrift_rail_seq.sv", ROOT / "tb" / "seq_check.sv"]
SUMMARY = re.compile(r"(\d+) passed, (\d+) failed")


@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    image = tmp_path_factory.mktemp("sequencer") / "seq_check.vvp"
    done = subprocess.run([tool("iverilog"), "-g2012", "-o", str(image), *map(str, SOURCES)],
                          cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    assert image.is_file(), "iverilog wrote no image"
    return image


@pytest.mark.parametrize("powerup", ["low", "high"])
def test_sequencer(compiled, powerup):
    done = subprocess.run([tool("vvp"), "-n", str(compiled), f"+powerup={powerup}"],
                          cwd=compiled.parent, capture_output=True, text=True, timeout=60)
    output = done.stdout + done.stderr
    assert done.returncode == 0, output
    assert "error" not in done.stderr.lower(), output

    # Only the last line counts, so a summary printed early cannot hide a crash.
    lines = done.stdout.rstrip("\n").splitlines()
    match = SUMMARY.fullmatch(lines[-1]) if lines else None
    assert match, f"no summary line at the end of the run\n{output}"
    passed, failed = map(int, match.groups())
    assert failed == 0 and passed > 0, output
