# ============================================================================
# synth_seq.tcl: sequencer to sky130_fd_sc_hd cells
# ============================================================================
yosys -import

set pdk_root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
set liberty  $pdk_root/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set out      build/thrift_rail_seq_cells

# as the stock sky130hd platform: no lpflow (multi-supply) or probe cells
set dont_use {-dont_use *__lpflow_* -dont_use *__probe*}

# ----------------------------------------------------------------------------
# Read
# ----------------------------------------------------------------------------
read_liberty -lib $liberty
read_slang -DSYNTHESIS rtl/thrift_rail_seq.sv
hierarchy -check -top thrift_rail_seq

# ----------------------------------------------------------------------------
# Map
# ----------------------------------------------------------------------------
synth -top thrift_rail_seq -flatten
dfflibmap {*}$dont_use -liberty $liberty
abc {*}$dont_use -liberty $liberty
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
opt_clean -purge

# ----------------------------------------------------------------------------
# Check and write
# ----------------------------------------------------------------------------
check -assert
tee -o $out.stat stat -liberty $liberty
write_verilog -noattr $out.v
write_json $out.json
