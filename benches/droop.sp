thrift-rail power-good under a fast load step: 0 to 2 mA in 10 ns, VOUT unforced
* ============================================================================
* droop.sp: time that power-good stays high below 90 %
* ============================================================================
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/thrift_rail.spice
.param vdd=1.8

* ----------------------------------------------------------------------------
* Supply, reference and load step at 12 us
* ----------------------------------------------------------------------------
vsup  vsup 0 pwl(0 0 1u {vdd})
rsup  vsup vin 0.2
vrefs vrefs 0 0.6
rref  vrefs vref 5k
iload vout 0 pwl(0 0 12u 0 12.01u 2m)

* ----------------------------------------------------------------------------
* Clock and enable
* ----------------------------------------------------------------------------
vclk  clks 0 pulse(0 {vdd} 20n 2n 2n 48n 100n)
rclk  clks clk 1k
cclk  clk 0 5f
ven   ens 0 pwl(0 0 1.5u 0 1.502u {vdd})
ren   ens en 1k
cen   en 0 5f

* ----------------------------------------------------------------------------
* Sequencer (Icarus through d_cosim)
* ----------------------------------------------------------------------------
.model seq_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/thrift_rail_seq.vvp"]
* one threshold: a band of unknown between two would clock the flops twice an edge
.model to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2})
.model to_vin dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=0.2n t_fall=0.2n)
ain   [clk en bias_ok pg_raw] [clk_d en_d bias_ok_d pg_raw_d] to_logic
aseq  [clk_d en_d bias_ok_d pg_raw_d] [bias_en_d loop_en_d pg_d] seq_model
aout  [bias_en_d loop_en_d pg_d] [bias_en_s loop_en_s pg] to_vin
rbe   bias_en_s bias_en 2k
rle   loop_en_s loop_en 2k
cpg   pg 0 5f

xdut  vin 0 vref bias_en loop_en vout pg_raw bias_ok thrift_rail

.control
set num_threads=1
save v(vout) v(vin) v(pg) v(pg_raw)
tran 1n 20u
meas tran vin_op find v(vin) at=11.9u
let half = vin_op/2
meas tran pg_before avg v(pg) from=11u to=12u
if pg_before lt half
  echo "Error: power-good was not high before the load step"
end
let false_high = (v(pg) gt half) * (v(vout) lt 1.08)
meas tran false_high_s integ false_high from=1.5u to=20u
meas tran vout_dip min v(vout) from=12u to=20u
let false_high_ns = false_high_s*1e9
print false_high_ns vout_dip
.endc
.end
