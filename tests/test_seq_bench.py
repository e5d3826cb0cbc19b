# ============================================================================
# test_seq_bench.py: seq bench, its reset test and planted logic faults
# ============================================================================

import os
import re
import shutil
import subprocess

import pytest

from conftest import ROOT, tool

FAULTS = ROOT / "tests" / "faults"
PARAMS = ROOT / "model" / "params_tt.txt"


def figure(name, text):
    values = re.findall(rf"^{name} = (\d+)$", text, re.MULTILINE)
    assert len(values) == 1, f"expected one '{name} = N' line\n{text}"
    return int(values[0])


def copy_project(destination, patch=None):
    for folder in ("rtl", "model", "tb"):
        shutil.copytree(ROOT / folder, destination / folder)
    if patch:
        done = subprocess.run([tool("patch"), "-p1", "-i", str(FAULTS / patch)], cwd=destination,
                              capture_output=True, text=True, timeout=60)
        assert done.returncode == 0, done.stdout + done.stderr
    return destination


def compile_and_run(folder, sources, *arguments, timeout=300):
    image = folder / "bench.vvp"
    built = subprocess.run([tool("iverilog"), "-g2012", "-o", str(image), *sources], cwd=folder,
                           capture_output=True, text=True, timeout=120)
    assert built.returncode == 0, built.stdout + built.stderr
    return subprocess.run([tool("vvp"), "-n", str(image), *arguments], cwd=folder,
                          capture_output=True, text=True, timeout=timeout)


def run_seq_script(folder):
    tool("iverilog")
    tool("vvp")
    return subprocess.run(["bash", "tb/seq.sh"], cwd=folder, capture_output=True, text=True,
                          timeout=1200, env={**os.environ, "SIGNOFF_DIR": str(folder / "work")})


# ----------------------------------------------------------------------------
# The bench on the design as it is
# ----------------------------------------------------------------------------
def test_seq_bench_passes(tmp_path):
    done = run_seq_script(copy_project(tmp_path))
    output = done.stdout + done.stderr
    assert done.returncode == 0, output
    assert figure("failures", done.stdout) == 0, output
    assert figure("reset_unknowns", done.stdout) == 0, output
    checks = [int(count) for count in re.findall(r"seq_tb: (\d+) checks", done.stdout)]
    assert len(checks) == 2 and min(checks) > 500, output


# ----------------------------------------------------------------------------
# Bad input and planted faults
# ----------------------------------------------------------------------------
def test_missing_parameter_file_is_an_error(tmp_path):
    folder = copy_project(tmp_path)
    (folder / "model" / "params_tt.txt").unlink()
    done = run_seq_script(folder)
    assert done.returncode != 0, done.stdout + done.stderr
    assert "failures =" not in done.stdout


def test_bench_without_params_argument_stops(tmp_path):
    folder = copy_project(tmp_path)
    done = compile_and_run(folder, ["rtl/thrift_rail_seq.sv", "model/thrift_rail.sv", "tb/seq_tb.sv"],
                           "+powerup=steady")
    assert done.returncode != 0, done.stdout + done.stderr
    assert "failures =" not in done.stdout


def test_reset_test_catches_pg_without_asynchronous_clear(tmp_path):
    folder = copy_project(tmp_path, "pg_no_async_clear.patch")
    done = compile_and_run(folder, ["rtl/thrift_rail_seq.sv", "tb/seq_reset_tb.sv"])
    output = done.stdout + done.stderr
    assert done.returncode == 0, output
    assert figure("reset_unknowns", done.stdout) > 0, output
    assert "UNKNOWN 1 ns: pg is x with en low" in done.stdout, output


def test_bench_catches_pg_cleared_from_synchroniser(tmp_path):
    folder = copy_project(tmp_path, "pg_clear_synchronised.patch")
    done = compile_and_run(folder, ["rtl/thrift_rail_seq.sv", "model/thrift_rail.sv", "tb/seq_tb.sv"],
                           f"+params={PARAMS}", "+powerup=steady")
    output = done.stdout + done.stderr
    assert done.returncode == 0, output
    assert figure("failures", done.stdout) > 0, output
    assert "pg did not fall at once with pg_raw" in done.stdout, output


# ----------------------------------------------------------------------------
# The model on its own
# ----------------------------------------------------------------------------
# VIN rises while the model idles with enable low, then enable wakes it.
IDLE_VIN_BENCH = """
`timescale 1ns / 1ps
module idle_vin;
  real  vin = 0.0, vref = 0.6, iload = 0.0, gload = 0.0;
  real  vout, gate, ivin, charge, highest = 0.0;
  logic clk = 1'b0, en = 1'b0;
  logic bias_en, loop_en, pg, bias_ok, vin_ok, ref_ok, pg_raw;

  thrift_rail_seq sequencer (.clk(clk), .en(en), .bias_ok(bias_ok), .vin_ok(vin_ok),
                             .ref_ok(ref_ok), .pg_raw(pg_raw), .bias_en(bias_en),
                             .loop_en(loop_en), .pg(pg));
  thrift_rail_model analog (.vin(vin), .vref(vref), .iload(iload), .gload(gload),
                            .bias_en(bias_en), .loop_en(loop_en), .bias_ok(bias_ok),
                            .vin_ok(vin_ok), .ref_ok(ref_ok), .pg_raw(pg_raw), .vout(vout),
                            .gate(gate), .ivin(ivin), .charge(charge));

  initial begin
    #21;
    forever begin clk = 1'b1; #50; clk = 1'b0; #50; end
  end

  always @(vout) if (!loop_en && vout > highest) highest = vout;

  initial begin
    #2000.3 vin = 1.8;
    #2000 en = 1'b1;
    @(posedge loop_en);
    $display("highest = %0d", $rtoi(highest * 1e3));
    $finish;
  end
endmodule
"""


def test_model_holds_vout_down_after_vin_rises_in_power_down(tmp_path):
    folder = copy_project(tmp_path)
    (folder / "idle_vin.sv").write_text(IDLE_VIN_BENCH)
    done = compile_and_run(folder, ["rtl/thrift_rail_seq.sv", "model/thrift_rail.sv", "idle_vin.sv"],
                           f"+params={PARAMS}", timeout=120)
    output = done.stdout + done.stderr
    assert done.returncode == 0, output
    # The Miller capacitor couples the VIN step into VOUT by a few tens of
    # millivolts, which the pull-down then removes.
    assert figure("highest", done.stdout) < 100, output
