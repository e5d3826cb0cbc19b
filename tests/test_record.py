# ============================================================================
# test_record.py: the kept record of a sign-off run
# ============================================================================

import csv
import subprocess
import sys

from conftest import ROOT

SCRIPT = ROOT / "doc" / "record.py"


def run(folder, out):
    return subprocess.run([sys.executable, str(SCRIPT), str(folder), "--revision", "abc1234",
                           "--command", ".ci/run", "--out", str(out)],
                          capture_output=True, text=True, timeout=60)


def test_printed_figures_and_values_are_kept(tmp_path):
    spec = tmp_path / "thrift_rail" / "spec"
    (spec / "line" / "tt_iload_0").mkdir(parents=True)
    (spec / "values.csv").write_text("row,where,value,unit,netlist\nline_error,tt iload=0,0.86,%,extracted\n")
    (spec / "line" / "tt_iload_0" / "run.log").write_text(
        "v10_max             =  1.210400e+00 from=  2.0e-05 to=  7.0e-05\n"
        "vout_err_pct = 8.641667e-01\nfalse_high_ns = 0.000000e+00\nnote = text\n")
    done = run(tmp_path / "thrift_rail", tmp_path / "record")
    assert done.returncode == 0, done.stderr
    with (tmp_path / "record" / "thrift_rail.figures.csv").open() as handle:
        rows = list(csv.reader(handle))
    assert rows == [["bench", "where", "figure", "value"],
                    ["line", "tt_iload_0", "vout_err_pct", "0.864167"],
                    ["line", "tt_iload_0", "false_high_ns", "0"]]
    assert "abc1234" in (tmp_path / "record" / "thrift_rail.md").read_text()


def test_missing_run_fails(tmp_path):
    done = run(tmp_path / "absent", tmp_path / "record")
    assert done.returncode != 0 and "no values file" in done.stderr


def test_run_without_figures_fails(tmp_path):
    spec = tmp_path / "thrift_rail" / "spec"
    spec.mkdir(parents=True)
    (spec / "values.csv").write_text("row,where,value,unit,netlist\n")
    done = run(tmp_path / "thrift_rail", tmp_path / "record")
    assert done.returncode != 0 and "no printed figure" in done.stderr
