#!/usr/bin/env python3
# ============================================================================
# seq_spice.py: kit-cell SPICE netlist of the synthesised sequencer
# ============================================================================
import json
import os
import pathlib
import re
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
PDK_ROOT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT_SPICE = PDK_ROOT / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
NETLIST = ROOT / "build/thrift_rail_seq_cells.json"
OUTPUT = ROOT / "build/thrift_rail_seq.spice"
CONFIG = ROOT / "signoff/thrift_rail.toml"
TOP = "thrift_rail_seq"

# the logic runs on the macro's own supply, wells tied to the rails
SUPPLIES = {"VPWR": "vin", "VPB": "vin", "VGND": "vss", "VNB": "vss"}


def fail(message):
    sys.exit(f"seq_spice.py: {message}")


def kit_ports():
    ports = {}
    for line in KIT_SPICE.read_text().splitlines():
        fields = line.split()
        if len(fields) > 1 and fields[0].lower() == ".subckt":
            ports[fields[1]] = fields[2:]
    if not ports:
        fail(f"no subcircuit found in {KIT_SPICE}")
    return ports


def spice_name(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name.lstrip("\\")).strip("_").lower()


# ----------------------------------------------------------------------------
# Read
# ----------------------------------------------------------------------------
design = json.loads(NETLIST.read_text())
module = design["modules"].get(TOP)
if module is None:
    fail(f"{NETLIST} holds no module {TOP}")
cells_ports = kit_ports()

# ----------------------------------------------------------------------------
# Net names
# ----------------------------------------------------------------------------
# A net with several names keeps its port name, else its first public one.
names = {}
for port, entry in module["ports"].items():
    if len(entry["bits"]) != 1:
        fail(f"port {port} is a bus; the bench wires single bits")
    names[entry["bits"][0]] = spice_name(port)
for name, entry in module["netnames"].items():
    if entry.get("hide_name"):
        continue
    for index, bit in enumerate(entry["bits"]):
        if isinstance(bit, int) and bit not in names:
            suffix = f"_{index}" if len(entry["bits"]) > 1 else ""
            names[bit] = spice_name(name) + suffix


def directions(kind):
    ports = design["modules"].get(kind, {}).get("ports", {})
    return {pin: entry["direction"] for pin, entry in ports.items()}


def net(bit):
    if not isinstance(bit, int):
        fail(f"constant {bit!r} left on a cell pin; hilomap should have tied it")
    return names.setdefault(bit, f"n{bit}")


# ----------------------------------------------------------------------------
# Instances
# ----------------------------------------------------------------------------
instances = []
kinds = set()
for number, (label, cell) in enumerate(module["cells"].items()):
    kind = cell["type"]
    name = spice_name(label) if not cell.get("hide_name") else f"{number}"
    if kind not in cells_ports:
        fail(f"cell {label} is {kind}, which is not a kit cell")
    nodes = []
    for pin in cells_ports[kind]:
        if pin in SUPPLIES:
            nodes.append(SUPPLIES[pin])
        elif pin in cell["connections"]:
            bits = cell["connections"][pin]
            if len(bits) != 1:
                fail(f"pin {pin} of {label} is {len(bits)} bits wide")
            nodes.append(net(bits[0]))
        elif directions(kind).get(pin) == "output":
            nodes.append(f"open{number}_{pin.lower()}")
        else:
            fail(f"pin {pin} of {label} ({kind}) is not connected")
    unknown = set(cell["connections"]) - set(cells_ports[kind])
    if unknown:
        fail(f"{label} ({kind}) has pins {sorted(unknown)} that the kit netlist lacks")
    instances.append(f"x{name} {' '.join(nodes)} {kind}")
    kinds.add(kind)

# ----------------------------------------------------------------------------
# Extracted views
# ----------------------------------------------------------------------------
# A kit cell without its [[cell]] entry would be simulated from the kit's
# netlist, whose missing diffusion areas upset the flops in ngspice.
with CONFIG.open("rb") as handle:
    entries = tomllib.load(handle).get("cell", [])
extracted = {entry["name"] for entry in entries if entry.get("parasitics")}
missing = sorted(kinds - extracted)
if missing:
    fail(f"{CONFIG.relative_to(ROOT)} has no [[cell]] with parasitics for {', '.join(missing)}")

# ----------------------------------------------------------------------------
# Write
# ----------------------------------------------------------------------------
ports = ["vin", "vss"] + [spice_name(port) for port in module["ports"]]
lines = [
    "* ============================================================================",
    f"* {OUTPUT.name}: sequencer as sky130_fd_sc_hd cells",
    "* ============================================================================",
    "* Generated by flow/seq_spice.py from the netlist of flow/synth_seq.tcl.",
    f"* The cells' transistors are in {KIT_SPICE}.",
    "",
    f".subckt {TOP} {' '.join(ports)}",
    *instances,
    f".ends {TOP}",
    "",
]
OUTPUT.write_text("\n".join(lines))
print(f"seq_spice.py: {len(instances)} cells written to {OUTPUT.relative_to(ROOT)}")
