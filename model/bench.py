#!/usr/bin/env python3
# ============================================================================
# bench.py: model parameters from block runs, wake-up against transistors
# ============================================================================
"""Runs the block decks of model/blocks at the corner that signoff gives, writes
the model's parameter file, runs the model's wake-up in Icarus and the
transistors' wake-up in ngspice, and prints wake_err_pct."""

import math
import os
import re
import shutil
import subprocess
import sys
import warnings
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

ROOT = Path(__file__).resolve().parent.parent
BLOCKS = ROOT / "model" / "blocks"
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?\d+)?)\s*$")

# pass curve: points used for the fit
FIT_LOW_A = 1e-6
FIT_HIGH_A = 4e-3
WORK_POINT_A = 1e-3

# wake-up: the transistor bench's definitions
ENABLE_S = 1e-6
SETTLED_FROM_S = 26e-6
SETTLED_TO_S = 30e-6
BAND = 0.02
RLOAD_OHM = 1200.0


class BenchError(Exception):
    pass


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_CORNER"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("not run by signoff: " + ", ".join(missing) + " unset")
    folder = Path(os.environ["SIGNOFF_DIR"])
    for name in ["SIGNOFF_HEADER", "SIGNOFF_NETLIST"]:
        if not Path(os.environ[name]).is_file():
            raise BenchError(f"{name} names no file: {os.environ[name]}")
    return folder, float(os.environ["SIGNOFF_VDD"]), os.environ["SIGNOFF_CORNER"]


def kit_lines():
    spinit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "ngspice" / "spinit"
    if not spinit.is_file():
        raise BenchError(f"the kit has no {spinit}")
    lines = [line for line in spinit.read_text().splitlines() if line.startswith("set ")]
    return lines + ["set num_threads=1"]


def prepare(folder):
    folder.mkdir(parents=True, exist_ok=True)
    links = {
        "header.spice": Path(os.environ["SIGNOFF_HEADER"]),
        "cells.spice": Path(os.environ["SIGNOFF_NETLIST"]),
        "cout.spice": ROOT / "cells" / "cout.spice",
    }
    for name, target in links.items():
        link = folder / name
        if link.resolve() != target.resolve():
            if link.exists() or link.is_symlink():
                link.unlink()
            link.symlink_to(target.resolve())
    (folder / ".spiceinit").write_text("\n".join(kit_lines()) + "\n")


def figures(text):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1).lower()] = float(match.group(2))
    return found


def run_deck(folder, deck_name, text, wanted):
    deck = folder / deck_name
    deck.write_text(text)
    log = folder / (deck.stem + ".log")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{deck_name}: ngspice exited with {result.returncode} (log {log})")
    for line in (result.stdout + result.stderr).splitlines():
        if re.search(r"\berror\b", line, re.IGNORECASE) and "simulation(s) aborted" not in line:
            raise BenchError(f"{deck_name}: {line.strip()} (log {log})")
    found = figures(result.stdout)
    missing = [name for name in wanted if name not in found]
    if missing:
        raise BenchError(f"{deck_name} printed no {', '.join(missing)} (log {log})")
    bad = [name for name in wanted if not math.isfinite(found[name])]
    if bad:
        raise BenchError(f"{deck_name} printed no finite {', '.join(bad)}")
    return found


def block(folder, name, wanted):
    return run_deck(folder, f"block_{name}.sp", (BLOCKS / f"{name}.sp").read_text(), wanted)


# ----------------------------------------------------------------------------
# Pass device fit
# ----------------------------------------------------------------------------
def pass_overdrive(vsg, vth, nut):
    return 2.0 * nut * np.logaddexp(0.0, (vsg - vth) / (2.0 * nut))


def read_curve(path):
    if not path.is_file():
        raise BenchError(f"no pass curve {path}")
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("error")
            table = np.loadtxt(path)
    except (ValueError, UserWarning) as error:
        raise BenchError(f"pass curve {path} is garbled: {error}") from None
    if table.ndim != 2 or table.shape[1] != 4 or len(table) < 100:
        raise BenchError(f"pass curve {path} has the wrong shape {table.shape}")
    return table[:, 0], table[:, 1], table[:, 3]


def pass_model(vsg, vsd, k, vth, nut, lam):
    overdrive = pass_overdrive(vsg, vth, nut)
    saturated = 0.5 * k * overdrive**2 * (1.0 + lam * (vsd - overdrive))
    return np.where(vsd >= overdrive, saturated, k * (overdrive * vsd - 0.5 * vsd**2))


def fit_pass(path, vdd):
    time, vsg, current = read_curve(path)

    # first ramp: drain at 1.2 V, second: drain at 0.6 V
    first = (time > 1.1e-6) & (time < 14.9e-6)
    second = (time > 16.1e-6) & (time < 29.9e-6)
    use = first & (current > FIT_LOW_A) & (current < FIT_HIGH_A)
    if use.sum() < 20:
        raise BenchError("pass curve spans too few points between 1 uA and 4 mA")
    x, y = vsg[use], current[use]
    order = np.argsort(vsg[second])
    at = np.argmin(np.abs(np.where(first, current, np.inf) - WORK_POINT_A))
    vsg_work, i_first = vsg[at], current[at]
    i_second = np.interp(vsg_work, vsg[second][order], current[second][order])

    # k, Vth and n Ut from the first ramp, the drain slope from both, twice over
    lam, values = 0.0, [0.02, 0.5, 0.04]
    for _ in range(3):
        def residual(values):
            model = pass_model(x, vdd - 1.2, *values, lam)
            return np.log(np.maximum(model, 1e-15)) - np.log(y)

        fit = least_squares(residual, values, bounds=([1e-5, 0.0, 0.01], [1.0, 1.5, 0.2]))
        values = fit.x
        k, vth, nut = values
        overdrive = pass_overdrive(vsg_work, vth, nut)
        ratio = i_second / i_first
        lam = (ratio - 1.0) / ((vdd - 0.6 - overdrive) - ratio * (vdd - 1.2 - overdrive))
        if not lam > 0:
            raise BenchError(f"pass drain slope is not positive ({lam:g} 1/V)")

    spread = np.max(np.abs(fit.fun[y > 50e-6]))
    if spread > 0.25:
        raise BenchError(f"pass fit misses by {100 * spread:.0f} % above 50 uA")
    return {"pass_k_a_v2": k, "pass_vth_v": vth, "pass_nut_v": nut, "pass_lambda_v": lam}


# ----------------------------------------------------------------------------
# Wire loads of the parent netlist
# ----------------------------------------------------------------------------
UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9}


def wire_load(net):
    parent = ROOT / "cells" / "thrift_rail.spice"
    for line in parent.read_text().splitlines():
        words = line.split()
        if len(words) == 4 and words[0].lower().startswith("cw_") and words[1] == net:
            match = re.fullmatch(r"([0-9.]+)([fpn])", words[3].lower())
            if match:
                return float(match.group(1)) * UNITS[match.group(2)]
    raise BenchError(f"no wire load on {net} in {parent}")


# ----------------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------------
def characterise(folder, vdd):
    bias = block(folder, "bias", ["bias_start_s", "i_bias_a", "i_bias_off_a"])
    amplifier = block(folder, "ea", ["ea_sink_hi_a", "ea_sink_lo_a", "ea_source_a", "ea_gm_s",
                                     "ea_vhi_v", "ea_vlo_v", "i_ea_a", "i_ea_off_a"])
    device = block(folder, "pass", ["pass_rpd_ohm", "i_pass_off_a"])
    capacitance = block(folder, "pass_ac", ["cg_off", "cgd_off", "cg_on", "cgd_on"])
    miller = block(folder, "miller", ["cc_f", "rz_ohm"])
    divider = block(folder, "div", ["div_r_ohm", "div_fb", "div_pg"])
    comparator = block(folder, "pgcmp", ["pg_rise_v", "pg_fall_v", "pg_delay_s", "i_cmp_a",
                                         "i_cmp_off_a", "uvlo_fall_v", "uvlo_rise_v",
                                         "lockout_start_s", "ref_rise_v", "ref_fall_v",
                                         "ref_delay_s"])
    bank = block(folder, "cout", ["cout_bank_f"])

    params = {
        "bias_start_s": bias["bias_start_s"],
        "i_bias_a": bias["i_bias_a"],
        "i_ea_a": amplifier["i_ea_a"],
        "i_cmp_a": comparator["i_cmp_a"],
        "i_off_a": (bias["i_bias_off_a"] + amplifier["i_ea_off_a"] + comparator["i_cmp_off_a"]
                    + device["i_pass_off_a"]),
    }
    for name in ["ea_gm_s", "ea_sink_hi_a", "ea_sink_lo_a", "ea_source_a", "ea_vhi_v", "ea_vlo_v"]:
        params[name] = amplifier[name]
    params.update(fit_pass(folder / "pass_curve.txt", vdd))

    # gate to the rails and gate to drain, averaged over off and working point
    cgd = 0.5 * (capacitance["cgd_off"] + capacitance["cgd_on"])
    cg = 0.5 * (capacitance["cg_off"] + capacitance["cg_on"]) - cgd
    params["pass_cg_f"] = cg + wire_load("gate")
    params["pass_cgd_f"] = cgd
    params["pass_rpd_ohm"] = device["pass_rpd_ohm"]
    params["cc_f"] = miller["cc_f"]
    params["rz_ohm"] = miller["rz_ohm"]
    params["cout_f"] = bank["cout_bank_f"] + wire_load("vout")
    for name in ["div_r_ohm", "div_fb", "div_pg"]:
        params[name] = divider[name]
    for name in ["pg_delay_s", "lockout_start_s", "pg_rise_v", "pg_fall_v", "uvlo_rise_v", "uvlo_fall_v",
                 "ref_delay_s", "ref_rise_v", "ref_fall_v"]:
        params[name] = comparator[name]
    return params


def write_parameters(path, params, corner):
    lines = [f"# model parameters at {corner}, written by model/bench.py from the block runs of model/blocks"]
    lines += [f"{name} {value:.6e}" for name, value in params.items()]
    path.write_text("\n".join(lines) + "\n")


# ----------------------------------------------------------------------------
# Wake-up, model and transistors
# ----------------------------------------------------------------------------
def wake_time(time, vout, enable_s):
    """Enable to the last entry into the 2 % band around the settled value."""
    settled = (time >= SETTLED_FROM_S) & (time <= SETTLED_TO_S)
    if settled.sum() < 10 or time[-1] < SETTLED_TO_S:
        raise BenchError("the record ends before VOUT can be called settled")
    final = float(np.mean(vout[settled]))
    if final < 0.5:
        raise BenchError(f"VOUT settles at {final:.3f} V: the model did not wake")
    outside = np.abs(vout - final) - BAND * final
    crossings = np.nonzero((outside[:-1] > 0) & (outside[1:] <= 0))[0]
    if len(crossings) == 0:
        raise BenchError("VOUT never enters its 2 % band")
    i = crossings[-1]
    entry = time[i] + (time[i + 1] - time[i]) * outside[i] / (outside[i] - outside[i + 1])
    return (entry - enable_s) * 1e6, final


def read_trace(path):
    if not path.is_file():
        raise BenchError(f"no model trace {path}")
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("error")
            table = np.loadtxt(path, skiprows=1)
    except (ValueError, UserWarning) as error:
        raise BenchError(f"model trace {path} is garbled: {error}") from None
    if table.ndim != 2 or table.shape[1] != 9:
        raise BenchError(f"model trace {path} has the wrong shape")
    return table


def model_wake(folder, params_path, vdd):
    vvp = folder / "model_wake.vvp"
    sources = [ROOT / "model" / "thrift_rail.sv", ROOT / "rtl" / "thrift_rail_seq.sv",
               ROOT / "model" / "wake_tb.sv"]
    compile_run = subprocess.run(["iverilog", "-g2012", "-o", str(vvp), *map(str, sources)],
                                 capture_output=True, text=True)
    if compile_run.returncode != 0:
        raise BenchError("iverilog failed: " + compile_run.stderr.strip())
    trace = folder / "model_wake.txt"
    run = subprocess.run(["vvp", "-n", str(vvp), f"+params={params_path}", f"+vin={vdd}",
                          f"+rload={RLOAD_OHM}", f"+trace={trace}"],
                         cwd=folder, capture_output=True, text=True)
    (folder / "model_wake.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or "FATAL" in run.stdout + run.stderr:
        raise BenchError("model run failed: " + (run.stdout + run.stderr).strip()[-400:])
    table = read_trace(trace)
    enable = table[np.argmax(table[:, 3] > 0.5), 0] if np.any(table[:, 3] > 0.5) else None
    if enable is None:
        raise BenchError("the model trace has no enable")
    return wake_time(table[:, 0], table[:, 1], ENABLE_S)


def transistor_wake(folder, vdd):
    vvp = ROOT / "build" / "thrift_rail_seq.vvp"
    if not vvp.is_file():
        # ngspice's d_cosim would run with no sequencer and only fail later at its measures
        raise BenchError(f"there is no {vvp}: run make sequencer first")
    sequencer = (ROOT / "benches" / "sequencer.spice").read_text().replace("$ROOT", str(ROOT))
    (folder / "sequencer.spice").write_text(sequencer)
    lines = []
    for line in (ROOT / "benches" / "wake.sp").read_text().splitlines():
        words = line.split()
        if words[:1] == [".lib"]:
            lines += [".include header.spice", ".include cells.spice"]
        elif words[:2] == [".include", "../cells/thrift_rail.spice"]:
            lines.append(f".include {ROOT / 'cells' / 'thrift_rail.spice'}")
        elif re.fullmatch(r"\.param\s+vdd\s*=\s*\S+\s*", line, re.IGNORECASE):
            # the deck's own supply would override the corner's
            continue
        elif words[:1] == [".param"] and re.search(r"\bvdd\s*=", line, re.IGNORECASE):
            raise BenchError("the wake deck sets vdd on a line with other parameters")
        else:
            lines.append(line)
    ends = [i for i, line in enumerate(lines) if line.strip().lower() == ".end"]
    if not ends:
        raise BenchError("the wake deck has no .end line")
    lines.insert(ends[-1], f".param vdd={vdd}")
    found = run_deck(folder, "transistor_wake.sp", "\n".join(lines) + "\n", ["wake_us", "vin_v"])
    if abs(found["vin_v"] - vdd) > 0.01:
        raise BenchError(f"the transistor wake-up ran at VIN {found['vin_v']:g} V, not {vdd:g} V")
    return found["wake_us"]


def main():
    folder, vdd, corner = environment()
    prepare(folder)
    params = characterise(folder, vdd)
    params_path = folder / "params.txt"
    write_parameters(params_path, params, corner)
    model_us, model_vout = model_wake(folder, params_path, vdd)
    transistor_us = transistor_wake(folder, vdd)
    error_pct = 100.0 * abs(model_us - transistor_us) / transistor_us
    print(f"model_wake_us = {model_us:.4f}")
    print(f"transistor_wake_us = {transistor_us:.4f}")
    print(f"model_vout_v = {model_vout:.4f}")
    print(f"wake_err_pct = {error_pct:.3f}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
