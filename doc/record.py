#!/usr/bin/env python3
# ============================================================================
# record.py: keep a sign-off run's values and printed figures
# ============================================================================
"""Copies values.csv of a `signoff run` and collects every figure that the
benches printed (lines 'name = value' of each run's log) into figures.csv,
both under doc/record/, with a README naming the revision and command."""

import argparse
import csv
import re
import shutil
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PRINTED = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$")


def fail(message):
    print(f"record: {message}", file=sys.stderr)
    sys.exit(1)


def figures(spec):
    rows = []
    for log in sorted(spec.glob("*/*/run.log")) + sorted(spec.glob("*/*/command.log")):
        bench, where = log.parent.parent.name, log.parent.name
        for line in log.read_text(errors="replace").splitlines():
            found = PRINTED.match(line.strip())
            if not found:
                continue
            try:
                value = float(found.group(2))
            except ValueError:
                continue
            rows.append((bench, where, found.group(1), f"{value:.6g}"))
    return rows


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="run folder of signoff, e.g. build/signoff/thrift_rail")
    parser.add_argument("--revision", required=True, help="the commit that the run judged")
    parser.add_argument("--command", required=True, help="the command that made the run")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "record")
    arguments = parser.parse_args()

    spec = arguments.run / "spec"
    values = spec / "values.csv"
    if not values.is_file():
        fail(f"no values file {values}")
    collected = figures(spec)
    if not collected:
        fail(f"no printed figure under {spec}")

    arguments.out.mkdir(parents=True, exist_ok=True)
    name = arguments.run.name
    shutil.copyfile(values, arguments.out / f"{name}.values.csv")
    with (arguments.out / f"{name}.figures.csv").open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["bench", "where", "figure", "value"])
        writer.writerows(collected)
    (arguments.out / f"{name}.md").write_text(
        f"# Record of {name}\n\n"
        f"Written by `doc/record.py` from the run folder of `{arguments.command}` on revision "
        f"{arguments.revision}. `{name}.values.csv` holds the rows' values as signoff wrote them, "
        f"and `{name}.figures.csv` every figure that a bench printed, for each run.\n")


if __name__ == "__main__":
    main()
