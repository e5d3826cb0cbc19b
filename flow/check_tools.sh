#!/usr/bin/env bash
# ============================================================================
# check_tools.sh: stop with one line when a tool or the kit is missing
# ============================================================================
set -uo pipefail

fail() { echo "thrift-rail: $*" >&2; exit 1; }

pdk=${PDK_ROOT:-/opt/pdk}
[ -d "$pdk/sky130A/libs.tech/ngspice" ] || fail "the SKY130 kit (sky130A) is not under PDK_ROOT=$pdk"

for tool in ngspice iverilog vvp yosys magic netgen openroad signoff; do
  command -v "$tool" >/dev/null || fail "$tool is not on PATH"
done

[ -n "${FLOW_HOME:-}" ] || fail "FLOW_HOME is not set (the OpenROAD flow's flow/ folder)"
[ -f "$FLOW_HOME/Makefile" ] || fail "FLOW_HOME=$FLOW_HOME holds no OpenROAD flow Makefile"

python=${KLAYOUT_PYTHON:-${PYTHON_EXE:-python3}}
"$python" -c "import klayout.db" 2>/dev/null || fail "$python has no klayout module (set PYTHON_EXE)"
exit 0
