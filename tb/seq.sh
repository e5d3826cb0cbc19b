#!/usr/bin/env bash
# ============================================================================
# seq.sh: sequencer testbench around the model, and reset test
# ============================================================================
set -euo pipefail

work=${SIGNOFF_DIR:-build/seq}
params=model/params_tt.txt
mkdir -p "$work"

fail() {
  echo "Error: $*" >&2
  exit 1
}

# the value of the one line "NAME = N" in a log
figure() {
  local name=$1 log=$2 lines
  lines=$(grep -E "^$name = [0-9]+$" "$log" || true)
  [ -n "$lines" ] && [ "$(wc -l <<<"$lines")" -eq 1 ] || fail "$log has no single '$name = N' line"
  echo "${lines##* }"
}

# ----------------------------------------------------------------------------
# Compile
# ----------------------------------------------------------------------------
[ -f "$params" ] || fail "no model parameter file $params"
iverilog -g2012 -o "$work/seq_tb.vvp" rtl/thrift_rail_seq.sv model/thrift_rail.sv tb/seq_tb.sv ||
  fail "seq_tb does not compile"
iverilog -g2012 -o "$work/seq_reset_tb.vvp" rtl/thrift_rail_seq.sv tb/seq_reset_tb.sv ||
  fail "seq_reset_tb does not compile"

# ----------------------------------------------------------------------------
# Sequencer around the model, after both power-ups
# ----------------------------------------------------------------------------
failures=0
for start in steady ramp; do
  log=$work/seq_tb_$start.log
  status=0
  timeout 900 vvp -n "$work/seq_tb.vvp" "+params=$params" "+powerup=$start" >"$log" 2>&1 || status=$?
  [ "$status" -eq 0 ] || { cat "$log"; fail "seq_tb +powerup=$start ended with status $status"; }
  grep -E '^(FAIL|seq_tb:)' "$log" | sed "s/^/[$start] /" || true
  count=$(figure failures "$log")
  failures=$((failures + count))
done

# ----------------------------------------------------------------------------
# Reset from X
# ----------------------------------------------------------------------------
log=$work/seq_reset_tb.log
status=0
timeout 300 vvp -n "$work/seq_reset_tb.vvp" >"$log" 2>&1 || status=$?
[ "$status" -eq 0 ] || { cat "$log"; fail "seq_reset_tb ended with status $status"; }
grep -E '^UNKNOWN' "$log" || true
unknowns=$(figure reset_unknowns "$log")

echo "failures = $failures"
echo "reset_unknowns = $unknowns"
