# ============================================================================
# rawfile.py: ngspice raw file reader, binary and ASCII
# ============================================================================

import argparse
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np


class MeasurementError(Exception):
    pass


class RawFileError(MeasurementError):
    pass


# ngspice writes a `let` vector of voltage or current type as v(name) or i(name)
WRAPPED_NAME = re.compile(r"^[vi]\((.+)\)$")

REQUIRED_KEYS = ("plotname", "flags", "no. variables", "no. points")


def vector_name(written):
    name = written.strip().lower()
    match = WRAPPED_NAME.match(name)
    return match.group(1) if match else name


@dataclass
class Plot:
    source: str
    position: int
    title: str
    name: str
    flags: str
    vectors: dict = field(default_factory=dict)

    @property
    def is_complex(self):
        return "complex" in self.flags.lower().split()

    @property
    def names(self):
        return list(self.vectors)

    def __getitem__(self, name):
        return self.vectors[name]

    def describe(self):
        return f"plot {self.position} '{self.name}' ({', '.join(self.names)})"


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def read_raw(path):
    path = Path(path)
    try:
        data = path.read_bytes()
    except FileNotFoundError:
        raise RawFileError(f"{path}: no such raw file") from None
    except IsADirectoryError:
        raise RawFileError(f"{path}: is a directory, not a raw file") from None
    except OSError as error:
        raise RawFileError(f"{path}: cannot read ({error.strerror})") from None
    if not data.strip():
        raise RawFileError(f"{path}: empty raw file")

    plots = []
    position = 0
    while data[position:].strip():
        plot, position = read_plot(data, position, str(path), len(plots) + 1)
        plots.append(plot)
    return plots


def next_line(data, position, where):
    end = data.find(b"\n", position)
    if end < 0:
        if position >= len(data):
            raise RawFileError(f"{where}: file ends inside the header (truncated)")
        end = len(data)
    return data[position:end].decode("latin-1").rstrip("\r"), end + 1


def read_plot(data, position, source, number):
    where = f"{source}: plot {number}"

    # Header
    header = {}
    while True:
        line, position = next_line(data, position, where)
        if not line.strip():
            continue
        key, colon, value = line.partition(":")
        if not colon:
            raise RawFileError(f"{where}: unparsed header line {line!r}")
        key = key.strip().lower()
        if key == "variables":
            break
        if key in ("binary", "values"):
            raise RawFileError(f"{where}: data section before the Variables list")
        header[key] = value.strip()

    missing = [key for key in REQUIRED_KEYS if key not in header]
    if missing:
        raise RawFileError(f"{where}: header lacks {', '.join(missing)}")
    try:
        count = int(header["no. variables"])
        points = int(header["no. points"])
    except ValueError:
        raise RawFileError(f"{where}: unparsed variable or point count") from None
    if count < 1 or points < 0:
        raise RawFileError(f"{where}: {count} variables and {points} points")

    # Variable list
    names = []
    for index in range(count):
        line, position = next_line(data, position, where)
        fields = line.split()
        if len(fields) < 3 or fields[0] != str(index):
            raise RawFileError(f"{where}: unparsed variable line {line!r}")
        names.append(vector_name(fields[1]))
    if len(set(names)) != len(names):
        raise RawFileError(f"{where}: repeated vector names {names}")

    # Data section
    line, position = next_line(data, position, where)
    marker = line.strip().lower()
    is_complex = "complex" in header["flags"].lower().split()
    if marker == "binary:":
        table, position = read_binary(data, position, points, count, is_complex, where)
    elif marker == "values:":
        table, position = read_ascii(data, position, points, count, is_complex, where)
    else:
        raise RawFileError(f"{where}: expected Binary: or Values:, found {line!r}")

    vectors = {}
    for index, name in enumerate(names):
        column = table[:, index]
        vectors[name] = column.real.copy() if index == 0 and is_complex else column
    plot = Plot(source, number, header.get("title", ""), header["plotname"],
                header["flags"], vectors)
    return plot, position


def read_binary(data, position, points, count, is_complex, where):
    width = 2 if is_complex else 1
    size = points * count * width * 8
    available = len(data) - position
    if available < size:
        raise RawFileError(
            f"{where}: truncated, {available} of {size} data bytes present")
    values = np.frombuffer(data, dtype="<f8", count=points * count * width,
                           offset=position)
    if is_complex:
        pairs = values.reshape(points, count, 2)
        table = pairs[:, :, 0] + 1j * pairs[:, :, 1]
    else:
        table = values.reshape(points, count).copy()
    return table, position + size


def read_ascii(data, position, points, count, is_complex, where):
    needed = points * (count + 1)
    tokens = []
    while len(tokens) < needed:
        if position >= len(data):
            raise RawFileError(
                f"{where}: truncated, {len(tokens) // (count + 1)} of {points} points present")
        line, position = next_line(data, position, where)
        if ":" in line:
            raise RawFileError(
                f"{where}: truncated, next header after "
                f"{len(tokens) // (count + 1)} of {points} points")
        tokens.extend(line.split())
    if position > len(data):
        raise RawFileError(f"{where}: truncated inside the last value")

    table = np.zeros((points, count), dtype=complex if is_complex else float)
    for point in range(points):
        row = tokens[point * (count + 1):(point + 1) * (count + 1)]
        if row[0] != str(point):
            raise RawFileError(f"{where}: point {point} is numbered {row[0]!r}")
        for index, text in enumerate(row[1:]):
            table[point, index] = parse_value(text, is_complex, where, point)
    return table, position


def parse_value(text, is_complex, where, point):
    try:
        if is_complex:
            real, imaginary = text.split(",")
            return complex(float(real), float(imaginary))
        return float(text)
    except ValueError:
        raise RawFileError(f"{where}: point {point} holds {text!r}, not a number") from None


# ----------------------------------------------------------------------------
# Plot lookup
# ----------------------------------------------------------------------------

def find_plot(plots, names, purpose):
    wanted = [name.lower() for name in names]
    found = [plot for plot in plots if all(name in plot.vectors for name in wanted)]
    if len(found) == 1:
        return found[0]
    listing = "; ".join(plot.describe() for plot in plots) or "no plots"
    if not found:
        raise RawFileError(
            f"no plot holds {', '.join(wanted)} for the {purpose} (file has {listing})")
    raise RawFileError(
        f"{len(found)} plots hold {', '.join(wanted)} for the {purpose}, expected one")


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def command_line(program, description, evaluate, argv=None):
    """Run evaluate(path) on the raw file named on the command line and print its lines."""
    parser = argparse.ArgumentParser(prog=program, description=description)
    parser.add_argument("raw", help="ngspice raw file written by the stb bench")
    arguments = parser.parse_args(argv)

    # $SIGNOFF_DIR is expanded here too, in case the command is run without a shell
    path = os.path.expandvars(arguments.raw)
    try:
        lines = evaluate(path)
    except MeasurementError as error:
        print(f"{program}: error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0
