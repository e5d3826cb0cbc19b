#!/usr/bin/env python3
# ============================================================================
# characteristics.py: datasheet table from a sign-off run's values
# ============================================================================
"""Reads the values.csv that `signoff run` leaves for each configuration and
prints the electrical characteristics as a Markdown table: each row with its
limit, its worst figure at each corner and the source of the figure."""

import argparse
import csv
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ["tt", "ss_cold", "ff_hot"]

# what each bench simulates
SOURCES = {
    "model": "model against transistors",
    "seq": "RTL in Icarus",
    "flow": "routed netlist, OpenROAD",
}
# rows of the model bench that read the model alone
ROW_SOURCES = {"model_wake_time": "model in Icarus"}
TRANSISTORS = "transistors, core extracted"


def fail(message):
    print(f"characteristics: {message}", file=sys.stderr)
    sys.exit(1)


def rows_of(config):
    """Spec rows of a configuration, those of the files that it includes first."""
    path = ROOT / config
    if not path.is_file():
        fail(f"no configuration {path}")
    with path.open("rb") as handle:
        data = tomllib.load(handle)
    included = rows_of(data["include"]) if "include" in data else []
    return included + data.get("spec", [])


def read_values(path):
    if not path.is_file():
        fail(f"no values file {path}")
    values = defaultdict(lambda: defaultdict(list))
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            fail(f"{path} is not a values file of signoff")
        for record in reader:
            corner = record["where"].split()[0]
            try:
                values[record["row"]][corner].append(float(record["value"]))
            except ValueError:
                fail(f"{path}: row {record['row']} has the value {record['value']!r}")
    return values


def number(value):
    return f"{value:.4g}"


def limit_text(row):
    unit = f" {row.get('unit', '')}".rstrip()
    if "min" in row and "max" in row:
        return f"{number(row['min'])} to {number(row['max'])}{unit}"
    if "min" in row:
        return f"at least {number(row['min'])}{unit}"
    return f"at most {number(row['max'])}{unit}"


def worst_text(row, figures):
    if not figures:
        return ""
    if "min" in row and "max" in row:
        low, high = min(figures), max(figures)
        return number(low) if low == high else f"{number(low)} to {number(high)}"
    return number(min(figures) if "min" in row else max(figures))


def status_text(row, found):
    """met when every figure of the row lies within its limit, missed otherwise"""
    if not found:
        return "not measured"
    figures = [value for corner in found.values() for value in corner]
    inside = all(("min" not in row or value >= row["min"]) and
                 ("max" not in row or value <= row["max"]) for value in figures)
    return "met" if inside else "missed"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", type=Path, help="values.csv of signoff/thrift_rail.toml")
    parser.add_argument("--config", default="signoff/thrift_rail.toml")
    arguments = parser.parse_args()

    values = read_values(arguments.values)
    print("| row | limit | tt | ss_cold | ff_hot | status | source |")
    print("|---|---|---|---|---|---|---|")
    for row in rows_of(arguments.config):
        name = row["name"]
        bench = row["figure"].split(".")[0]
        found = values.get(name)
        if not found:
            cells = ["not measured"] * len(CORNERS)
        else:
            cells = [worst_text(row, found.get(corner, [])) or "-" for corner in CORNERS]
        about = row.get("about", name).replace("|", "\\|")
        if about.endswith(" (stretch)"):
            about = about[: -len(" (stretch)")]
        stretch = ", stretch" if row.get("stretch") else ""
        label = f"{about} ({name}{stretch})"
        samples = f", {row['samples']} seeds" if "samples" in row else ""
        source = ROW_SOURCES.get(name, SOURCES.get(bench, TRANSISTORS))
        print(f"| {label} | {limit_text(row)} | {' | '.join(cells)} | "
              f"{status_text(row, found)} | {source}{samples} |")


if __name__ == "__main__":
    main()
