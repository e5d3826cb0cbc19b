#!/usr/bin/env bash
# ============================================================================
# run.sh: sequencer through the stock OpenROAD flow
# ============================================================================
set -euo pipefail

fail() {
  echo "flow: $*" >&2
  exit 1
}

if [ $# -gt 0 ]; then
  echo "flow: unexpected argument '$1'" >&2
  echo "usage: bash flow/run.sh   (no arguments; results under build/flow/)" >&2
  exit 2
fi

cd "$(dirname "$0")/.."
root=$PWD
work=$root/build/flow
config=$root/flow/config.mk
sdc=$root/flow/constraint.sdc

# ----------------------------------------------------------------------------
# Tools and inputs
# ----------------------------------------------------------------------------
for tool in make yosys openroad klayout python3; do
  command -v "$tool" >/dev/null || fail "$tool is not installed"
done
[ -n "${FLOW_HOME:-}" ] || fail "FLOW_HOME is not set"
[ -f "$FLOW_HOME/Makefile" ] || fail "no ORFS Makefile under FLOW_HOME ($FLOW_HOME)"
[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set"
for file in "$config" "$sdc" "$root/flow/final.tcl" "$root/rtl/thrift_rail_seq.sv"; do
  [ -f "$file" ] || fail "missing $file"
done

export TMPDIR=/tmp
orfs=(make --no-print-directory -C "$FLOW_HOME" DESIGN_CONFIG="$config" WORK_HOME="$work" NUM_CORES=2)

orfs_var() {
  local line
  line=$("${orfs[@]}" -s "print-$1" | grep "^$1: ") || fail "ORFS does not define $1"
  echo "${line#"$1": }"
}

results=$(orfs_var RESULTS_DIR)
reports=$(orfs_var REPORTS_DIR)
logs=$(orfs_var LOG_DIR)
declare -A lib
lib[slow]=$(orfs_var SLOW_LIB_FILES)
lib[fast]=$(orfs_var FAST_LIB_FILES)
for corner in slow fast; do
  [ -f "${lib[$corner]}" ] || fail "missing $corner Liberty ${lib[$corner]}"
done

# ----------------------------------------------------------------------------
# Flow
# ----------------------------------------------------------------------------
start=$(date +%s.%N)
rm -rf "$work"
mkdir -p "$work"

if ! "${orfs[@]}" finish >"$work/flow.log" 2>&1; then
  tail -n 30 "$work/flow.log" >&2
  fail "ORFS failed, see $work/flow.log"
fi

# ----------------------------------------------------------------------------
# Routing violations
# ----------------------------------------------------------------------------
# The router's log gives the count, and its report must list as many.
drc_report=$reports/5_route_drc.rpt
route_log=$logs/5_2_route.log
[ -f "$drc_report" ] || fail "missing routing DRC report $drc_report"
[ -f "$route_log" ] || fail "missing detailed routing log $route_log"
drc_listed=$(grep -c "violation type" "$drc_report" || true)
drc_logged=$(sed -n 's/.*DRT-0199\].*Number of violations = \([0-9][0-9]*\)\..*/\1/p' "$route_log" | tail -n 1)
[ -n "$drc_logged" ] || fail "no violation count in $route_log"
[ "$drc_listed" -eq "$drc_logged" ] ||
  fail "DRC report lists $drc_listed violations, router's log counts $drc_logged"

# ----------------------------------------------------------------------------
# Final timing, one corner at a time
# ----------------------------------------------------------------------------
declare -A final
for corner in slow fast; do
  out=$work/final_$corner.log
  if ! FLOW_CORNER=$corner FLOW_LIB=${lib[$corner]} FLOW_ODB=$results/6_final.odb \
    FLOW_SPEF=$results/6_final.spef FLOW_SDC=$sdc FLOW_REPORTS=$reports \
    openroad -no_init -no_splash -threads 2 -exit "$root/flow/final.tcl" >"$out" 2>&1; then
    tail -n 20 "$out" >&2
    fail "final timing failed at the $corner corner, see $out"
  fi
  for key in cells width_um height_um unrouted antenna setup_ns hold_ns; do
    value=$(sed -n "s/^final $key \([-0-9.][0-9.]*\)$/\1/p" "$out")
    [ -n "$value" ] || fail "no $key in $out"
    final[$corner.$key]=$value
  done
done

worst() {
  python3 -c 'import sys; print(f"{min(float(a) for a in sys.argv[1:]):.3f}")' "$@"
}

violations=$((drc_logged + final[slow.unrouted] + final[slow.antenna]))
setup=$(worst "${final[slow.setup_ns]}" "${final[fast.setup_ns]}")
hold=$(worst "${final[slow.hold_ns]}" "${final[fast.hold_ns]}")
run_time=$(python3 -c "import sys; print(f'{float(sys.argv[2]) - float(sys.argv[1]):.0f}')" "$start" "$(date +%s.%N)")

# ----------------------------------------------------------------------------
# Results
# ----------------------------------------------------------------------------
{
  echo "routing DRC violations    ${drc_logged}"
  echo "unrouted nets             ${final[slow.unrouted]}"
  echo "antenna violating nets    ${final[slow.antenna]}"
  for corner in slow fast; do
    printf "%-25s %s ns\n" "setup slack, $corner" "${final[$corner.setup_ns]}"
    printf "%-25s %s ns\n" "hold slack, $corner" "${final[$corner.hold_ns]}"
  done
  echo "cells                     ${final[slow.cells]}"
  echo "die                       ${final[slow.width_um]} x ${final[slow.height_um]} um"
} | tee "$work/summary.txt" >&2

echo "violations = $violations"
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "run_time_s = $run_time"
