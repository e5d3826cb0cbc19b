# ============================================================================
# final.tcl: one corner's timing and the routed database's counts
# ============================================================================
foreach name {FLOW_CORNER FLOW_LIB FLOW_ODB FLOW_SPEF FLOW_SDC FLOW_REPORTS} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    error "$name is not set"
  }
}
foreach name {FLOW_LIB FLOW_ODB FLOW_SPEF FLOW_SDC} {
  if {![file readable $::env($name)]} {
    error "$name: cannot read $::env($name)"
  }
}
set corner $::env(FLOW_CORNER)

# ----------------------------------------------------------------------------
# Design and one corner
# ----------------------------------------------------------------------------
read_liberty $::env(FLOW_LIB)
read_db $::env(FLOW_ODB)
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(FLOW_SPEF)
set sta_recovery_removal_checks_enabled 1

# ----------------------------------------------------------------------------
# Routed database
# ----------------------------------------------------------------------------
set block [ord::get_db_block]
set dbu   [$block getDbUnitsPerMicron]
set die   [$block getDieArea]
set width_um  [expr {double([$die dx]) / $dbu}]
set height_um [expr {double([$die dy]) / $dbu}]

# Tap, fill and decap cells carry supply pins only, so they are not counted.
set cells 0
foreach inst [$block getInsts] {
  foreach mterm [[$inst getMaster] getMTerms] {
    if {[$mterm getSigType] ni {POWER GROUND}} {
      incr cells
      break
    }
  }
}

set unrouted 0
foreach net [$block getNets] {
  if {[$net isSpecial] || [$net getSigType] in {POWER GROUND}} {
    continue
  }
  set pins [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
  if {$pins > 1 && [$net getWire] eq "NULL"} {
    incr unrouted
  }
}

set antenna_nets [check_antennas -report_file $::env(FLOW_REPORTS)/final_antennas_$corner.log]

# ----------------------------------------------------------------------------
# Timing
# ----------------------------------------------------------------------------
if {![check_setup -verbose]} {
  error "check_setup is not clean at the $corner corner"
}

set setup [worst_slack -max]
set hold  [worst_slack -min]
if {abs($setup) > 1e20 || abs($hold) > 1e20} {
  error "no timed path at the $corner corner"
}

report_checks -path_delay max -group_path_count 5 -fields {slew cap fanout} \
  > $::env(FLOW_REPORTS)/final_setup_$corner.rpt
report_checks -path_delay min -group_path_count 5 -fields {slew cap fanout} \
  > $::env(FLOW_REPORTS)/final_hold_$corner.rpt

# ----------------------------------------------------------------------------
# Results, read by run.sh
# ----------------------------------------------------------------------------
puts [format "final cells %d" $cells]
puts [format "final width_um %.2f" $width_um]
puts [format "final height_um %.2f" $height_um]
puts [format "final unrouted %d" $unrouted]
puts [format "final antenna %d" $antenna_nets]
puts [format "final setup_ns %.3f" $setup]
puts [format "final hold_ns %.3f" $hold]
