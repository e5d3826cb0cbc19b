# ============================================================================
# constraint.sdc: clock and ports of the sequencer
# ============================================================================
current_design thrift_rail_seq

set period     100.0
set port_share 0.2
set port_delay [expr {$period * $port_share}]

# ----------------------------------------------------------------------------
# Clock and derates
# ----------------------------------------------------------------------------
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2  [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------
set async_inputs [get_ports {en bias_ok vin_ok ref_ok pg_raw}]

set_driving_cell -lib_cell sky130_fd_sc_hd__inv_1 -pin Y [all_inputs]
set_load 0.01 [all_outputs]

# The analog inputs have no phase relation to clk. A fifth of the period
# bounds their route for setup and recovery, and their hold and removal
# checks are cut because the synchronisers absorb any arrival.
set_input_delay $port_delay -clock clk $async_inputs
set_false_path -hold -from $async_inputs

set_output_delay $port_delay -clock clk [all_outputs]
