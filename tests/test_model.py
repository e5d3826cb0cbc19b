# ============================================================================
# test_model.py: real-number model and its wake-up measurement
# ============================================================================

import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

from conftest import CASES, ROOT

sys.path.insert(0, str(ROOT / "model"))
import bench  # noqa: E402

SOURCES = [ROOT / "model" / "thrift_rail.sv", ROOT / "rtl" / "thrift_rail_seq.sv",
           ROOT / "model" / "wake_tb.sv"]
KNOWN_WAKE_US = 4.400


def tool(name):
    # A missing simulator fails the test rather than skipping it.
    program = shutil.which(name)
    assert program, f"{name} is not on PATH, so the model cannot be simulated"
    return program


@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    image = tmp_path_factory.mktemp("model") / "wake.vvp"
    done = subprocess.run([tool("iverilog"), "-g2012", "-o", str(image), *map(str, SOURCES)],
                          capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    return image


def run_model(image, params, rload=1200.0):
    trace = image.parent / "trace.txt"
    if trace.exists():
        trace.unlink()
    done = subprocess.run([tool("vvp"), "-n", str(image), f"+params={params}", "+vin=1.8",
                           f"+rload={rload}", f"+trace={trace}"],
                          cwd=image.parent, capture_output=True, text=True, timeout=120)
    return done, trace


# ----------------------------------------------------------------------------
# Known answer
# ----------------------------------------------------------------------------
def test_wake_matches_hand_calculation(compiled):
    done, trace = run_model(compiled, CASES / "model_known.txt")
    assert done.returncode == 0, done.stdout + done.stderr
    table = bench.read_trace(trace)
    wake_us, final = bench.wake_time(table[:, 0], table[:, 1], bench.ENABLE_S)
    assert final == pytest.approx(1.2, abs=1e-3)
    assert wake_us == pytest.approx(KNOWN_WAKE_US, rel=0.02)


def test_larger_miller_capacitor_slows_the_wake(compiled, tmp_path):
    # Cc of 20 pF halves the slew of the gate and of VOUT: 2.721 + 0.834 + 2.44 us
    text = (CASES / "model_known.txt").read_text().replace("cc_f            1e-11", "cc_f            2e-11")
    params = tmp_path / "double_cc.txt"
    params.write_text(text)
    done, trace = run_model(compiled, params)
    assert done.returncode == 0, done.stdout + done.stderr
    table = bench.read_trace(trace)
    wake_us, _ = bench.wake_time(table[:, 0], table[:, 1], bench.ENABLE_S)
    assert wake_us == pytest.approx(2.721 + 0.834 + 2.44, rel=0.03)


# ----------------------------------------------------------------------------
# Bad parameter files
# ----------------------------------------------------------------------------
def known_lines():
    return (CASES / "model_known.txt").read_text().splitlines()


@pytest.mark.parametrize("case", ["missing_file", "garbled_value", "missing_name", "unknown_name",
                                  "repeated_name", "negative_capacitor", "truncated",
                                  "missing_reference_point", "reference_points_swapped"])
def test_bad_parameter_file_fails(compiled, tmp_path, case):
    lines = known_lines()
    params = tmp_path / "params.txt"
    if case == "garbled_value":
        lines = [line.replace("1e-11", "1e-1x") if line.startswith("cc_f") else line for line in lines]
    elif case == "missing_name":
        lines = [line for line in lines if not line.startswith("rz_ohm")]
    elif case == "unknown_name":
        lines.append("rz_kohm 10")
    elif case == "repeated_name":
        lines.append("cc_f 2e-11")
    elif case == "negative_capacitor":
        lines = [line.replace("1e-10", "-1e-10") if line.startswith("cout_f") else line for line in lines]
    elif case == "truncated":
        lines = lines[:len(lines) // 2]
    elif case == "missing_reference_point":
        lines = [line for line in lines if not line.startswith("ref_fall_v")]
    elif case == "reference_points_swapped":
        lines = [line.replace("0.48", "0.52") if line.startswith("ref_fall_v") else line for line in lines]
    if case != "missing_file":
        params.write_text("\n".join(lines) + "\n")
    done, trace = run_model(compiled, params)
    assert done.returncode != 0, done.stdout
    assert "FATAL" in done.stdout + done.stderr


# ----------------------------------------------------------------------------
# Wake-up measurement
# ----------------------------------------------------------------------------
def settle_record(entry_s, overshoot=0.0):
    time = np.arange(0.0, 31e-6, 5e-9)
    vout = np.where(time < 2e-6, 0.0, 1.2 * (time - 2e-6) / (entry_s - 2e-6) * 0.98)
    vout = np.minimum(vout, 1.2)
    settled = time >= entry_s
    vout[settled] = 1.2 - 0.024 * np.exp(-(time[settled] - entry_s) / 1e-6)
    if overshoot:
        ring = (time > entry_s + 1e-6) & (time < entry_s + 2e-6)
        vout[ring] = 1.2 + overshoot
    return time, vout


@pytest.mark.parametrize("entry_us", [3.0, 6.0])
def test_wake_time_known_entry(entry_us):
    time, vout = settle_record(entry_us * 1e-6)
    wake_us, final = bench.wake_time(time, vout, 1e-6)
    assert final == pytest.approx(1.2, abs=1e-4)
    assert wake_us == pytest.approx(entry_us - 1.0, abs=0.01)


def test_wake_time_takes_the_last_entry():
    # an overshoot out of the band after the first entry moves the wake to its end
    time, vout = settle_record(3e-6, overshoot=0.05)
    wake_us, _ = bench.wake_time(time, vout, 1e-6)
    assert wake_us == pytest.approx(5.0 - 1.0, abs=0.01)


def test_wake_time_refuses_a_dead_record():
    time = np.arange(0.0, 31e-6, 5e-9)
    with pytest.raises(bench.BenchError, match="did not wake"):
        bench.wake_time(time, np.zeros_like(time), 1e-6)


def test_wake_time_refuses_a_short_record():
    time, vout = settle_record(3e-6)
    keep = time < 20e-6
    with pytest.raises(bench.BenchError, match="ends before"):
        bench.wake_time(time[keep], vout[keep], 1e-6)


@pytest.mark.parametrize("content", ["", "time vout\n1 2 3\n", "time\nabc def\n"])
def test_read_trace_refuses_garbled_files(tmp_path, content):
    path = tmp_path / "trace.txt"
    path.write_text(content)
    with pytest.raises(bench.BenchError):
        bench.read_trace(path)


def test_read_trace_refuses_a_missing_file(tmp_path):
    with pytest.raises(bench.BenchError, match="no model trace"):
        bench.read_trace(tmp_path / "none.txt")


# ----------------------------------------------------------------------------
# Pass device fit
# ----------------------------------------------------------------------------
def synthetic_curve(path, k, vth, nut, lam, vdd=1.8):
    time = np.arange(0.0, 34e-6, 5e-9)
    ramp = lambda start: np.clip((time - start) / 14e-6, 0.0, 1.0) * 1.4
    vsg = np.where(time < 15e-6, ramp(1e-6), np.where(time < 16e-6, 0.0, ramp(16e-6)))
    vsd = np.where(time < 15.5e-6, vdd - 1.2, vdd - 0.6)
    current = bench.pass_model(vsg, vsd, k, vth, nut, lam)
    np.savetxt(path, np.column_stack([time, vsg, time, current]))


@pytest.mark.parametrize("k, vth", [(0.2, 0.95), (0.05, 0.6)])
def test_pass_fit_recovers_known_device(tmp_path, k, vth):
    path = tmp_path / "pass_curve.txt"
    synthetic_curve(path, k, vth, 0.05, 0.3)
    fit = bench.fit_pass(path, 1.8)
    assert fit["pass_k_a_v2"] == pytest.approx(k, rel=0.05)
    assert fit["pass_vth_v"] == pytest.approx(vth, abs=0.01)
    assert fit["pass_lambda_v"] == pytest.approx(0.3, rel=0.1)


def test_pass_fit_refuses_a_garbled_curve(tmp_path):
    path = tmp_path / "pass_curve.txt"
    path.write_text("0 0 0\nabc\n")
    with pytest.raises(bench.BenchError):
        bench.fit_pass(path, 1.8)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
def test_bench_outside_signoff_fails():
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, str(ROOT / "model" / "bench.py")], cwd=ROOT,
                          capture_output=True, text=True, timeout=60, env=environment)
    assert done.returncode != 0
    assert "not run by signoff" in done.stderr
