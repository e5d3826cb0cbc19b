# ============================================================================
# Makefile: build, tests and single benches of thrift-rail
# ============================================================================
PYTHON  ?= python3
CONFIG  := signoff/thrift_rail.toml
CORNER  ?= tt
BENCHES := wake stb load reg iq pd pg bias psrr pgcmp

.PHONY: all sequencer capacitor test signoff main $(BENCHES) clean

all: sequencer capacitor

# ----------------------------------------------------------------------------
# Build
# ----------------------------------------------------------------------------
sequencer: build/thrift_rail_seq.vvp

build/thrift_rail_seq.vvp: rtl/thrift_rail_seq.sv
	mkdir -p build
	iverilog -g2012 -o $@ $<

capacitor: cells/cout.spice

cells/cout.spice: cells/cout.py
	$(PYTHON) $<

# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------
test:
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run $(CONFIG)

# whole circuit waking and regulating at the typical corner
main: all
	signoff sim $(CONFIG) wake --corner tt

$(BENCHES): all
	signoff sim $(CONFIG) $@ --corner $(CORNER)

clean:
	rm -rf build
