# ============================================================================
# Makefile: build, tests and single benches of thrift-rail
# ============================================================================
PYTHON  ?= python3
# KLayout's Python module lives in the EDA interpreter
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
CONFIG  := signoff/thrift_rail.toml
CORNER  ?= tt
BENCHES := wake stb load reg iq pd pg bias psrr pgcmp ea modes droop edges

.PHONY: all deps sequencer logic capacitor divider layout test signoff main crossings $(BENCHES) clean

all: sequencer logic capacitor divider layout

# ----------------------------------------------------------------------------
# Build
# ----------------------------------------------------------------------------
sequencer: build/thrift_rail_seq.vvp

build/thrift_rail_seq.vvp: rtl/thrift_rail_seq.sv
	mkdir -p build
	iverilog -g2012 -o $@ $<

# sequencer as sky130_fd_sc_hd cells for the pd bench
logic: build/thrift_rail_seq.spice

build/thrift_rail_seq.spice: rtl/thrift_rail_seq.sv flow/synth_seq.tcl flow/seq_spice.py signoff/thrift_rail.toml
	mkdir -p build
	TMPDIR=/tmp yosys -q -l build/thrift_rail_seq_synth.log -c flow/synth_seq.tcl
	$(PYTHON) flow/seq_spice.py

capacitor: cells/cout.spice

cells/cout.spice: cells/cout.py
	$(PYTHON) $<

divider: cells/div.spice

cells/div.spice: cells/div.py
	$(PYTHON) $<

# drawn core: ea, bias and miller into build/gds/
layout:
	mkdir -p build/gds
	$(KLAYOUT_PYTHON) layout/core.py build/gds

# Python packages of meas/ and the tests
deps:
	$(PYTHON) -m pip install -q numpy scipy pytest

# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------
test: deps
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run $(CONFIG)
	signoff run signoff/thrift_rail_core.toml

# whole circuit waking and regulating at the typical corner
main: all deps
	signoff sim $(CONFIG) wake --corner tt

$(BENCHES): all deps
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# block benches at the crossings of the ranges, extracted core, outside CI
crossings: sequencer capacitor divider layout deps
	$(PYTHON) sweep/crossings.py

clean:
	rm -rf build
