#!/usr/bin/env python3
# ============================================================================
# duty.py: duty-cycle records of the model
# ============================================================================
"""Runs the model through 1000 sleep and wake cycles at 0.1, 1 and 10 % duty
and writes the average VIN current and the power-good record."""

import argparse
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^(\w+) = ([-+0-9.eE]+)$")
NAMES = ["cycles", "duty_pct", "record_s", "ivin_avg_ua", "pg_rises", "pg_rise_min_us",
         "pg_rise_max_us", "pg_false_high_ns"]

ON_US = 100.0
RLOAD_OHM = 1200.0
PERIODS_US = [100000.0, 10000.0, 1000.0]


def fail(message):
    print(f"duty: {message}", file=sys.stderr)
    sys.exit(1)


def record(image, params, period_us, cycles):
    done = subprocess.run(["vvp", "-n", str(image), f"+params={params}", f"+period_us={period_us}",
                           f"+on_us={ON_US}", f"+cycles={cycles}", f"+rload={RLOAD_OHM}"],
                          capture_output=True, text=True)
    if done.returncode != 0 or "FATAL" in done.stdout + done.stderr:
        fail(f"the record at a {period_us:g} us period failed: {(done.stdout + done.stderr).strip()[-400:]}")
    found = {}
    for line in done.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    missing = [name for name in NAMES if name not in found]
    if missing:
        fail(f"the record at a {period_us:g} us period printed no {', '.join(missing)}")
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", type=Path, default=ROOT / "model" / "params_tt.txt")
    parser.add_argument("--cycles", type=int, default=1000)
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "duty")
    arguments = parser.parse_args()
    if not arguments.params.is_file():
        fail(f"no parameter file {arguments.params}")
    if arguments.cycles < 1:
        fail("--cycles must be at least 1")

    arguments.out.mkdir(parents=True, exist_ok=True)
    image = arguments.out / "duty.vvp"
    sources = [ROOT / "model" / "thrift_rail.sv", ROOT / "rtl" / "thrift_rail_seq.sv",
               ROOT / "model" / "duty_tb.sv"]
    built = subprocess.run(["iverilog", "-g2012", "-o", str(image), *map(str, sources)],
                           capture_output=True, text=True)
    if built.returncode != 0:
        fail("iverilog failed: " + built.stderr.strip())

    with ThreadPoolExecutor(max_workers=len(PERIODS_US)) as pool:
        results = list(pool.map(lambda period: record(image, arguments.params.resolve(), period,
                                                      arguments.cycles), PERIODS_US))

    heading = [line[2:] for line in arguments.params.read_text().splitlines()
               if line.startswith("# model parameters")]
    source = heading[0] if heading else str(arguments.params)
    lines = [f"Parameters: {source}. Each cycle is {ON_US:g} us on with a "
             f"{RLOAD_OHM:g} ohm load (1 mA at 1.2 V), then off with no load.", "",
             "| duty | cycles | record | average VIN current | pg rises | enable to pg | pg high below 90 % |",
             "|---|---|---|---|---|---|---|"]
    for result in results:
        lines.append(f"| {result['duty_pct']:g} % | {result['cycles']:.0f} | {result['record_s']:g} s | "
                     f"{result['ivin_avg_ua']:.4g} uA | {result['pg_rises']:.0f} | "
                     f"{result['pg_rise_min_us']:.2f} to {result['pg_rise_max_us']:.2f} us | "
                     f"{result['pg_false_high_ns']:g} ns |")
    text = "\n".join(lines) + "\n"
    (arguments.out / "duty.md").write_text(text)
    print(text, end="")
    if any(result["pg_rises"] != result["cycles"] for result in results):
        fail("power-good did not rise in every cycle")


if __name__ == "__main__":
    main()
