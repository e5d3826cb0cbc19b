# ============================================================================
# test_characteristics.py: the datasheet's table of characteristics
# ============================================================================

import subprocess
import sys

from conftest import ROOT

SCRIPT = ROOT / "doc" / "characteristics.py"
HEADER = "row,where,value,unit,netlist\n"


def run(path):
    return subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True,
                          text=True, timeout=60)


def table_row(output, name):
    found = [line for line in output.splitlines() if f"({name})" in line or f"({name}," in line]
    assert len(found) == 1, output
    return [cell.strip() for cell in found[0].strip("|").split("|")]


def test_worst_figure_each_corner_and_status(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text(HEADER +
                      "pm,tt iload=0,58.0,deg,schematic\n"
                      "pm,tt iload=2m,105.0,deg,schematic\n"
                      "pm,ff_hot iload=0,55.8,deg,schematic\n"
                      "psrr,ss_cold,14.6,dB,schematic\n")
    done = run(values)
    assert done.returncode == 0, done.stderr
    pm = table_row(done.stdout, "pm")
    assert pm[2:6] == ["58", "-", "55.8", "met"]
    psrr = table_row(done.stdout, "psrr")
    assert psrr[3] == "14.6" and psrr[5] == "missed"
    # a row of the configuration with no figure in the run says so
    assert table_row(done.stdout, "wake")[2] == "not measured"


def test_missing_values_file_fails(tmp_path):
    done = run(tmp_path / "absent.csv")
    assert done.returncode != 0
    assert "no values file" in done.stderr


def test_garbled_values_file_fails(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text(HEADER + "pm,tt iload=0,fifty,deg,schematic\n")
    done = run(values)
    assert done.returncode != 0
    assert "has the value" in done.stderr
    values.write_text("a,b\n1,2\n")
    done = run(values)
    assert done.returncode != 0
    assert "not a values file" in done.stderr
