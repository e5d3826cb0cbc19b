* ============================================================================
* sequencer.spice: 10 MHz clock and the sequencer through d_cosim
* ============================================================================
* Included by the benches that run the logic. The bench drives en and
* connects bias_ok, vin_ok, ref_ok, pg_raw, bias_en and loop_en to the macro.

vclk  clks 0 pulse(0 {vdd} 20n 2n 2n 48n 100n)
rclk  clks clk 1k
cclk  clk 0 5f

.model seq_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/thrift_rail_seq.vvp"]
* one threshold: a band of unknown between two would clock the flops twice an edge
.model to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2})
.model to_vin dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=0.2n t_fall=0.2n)
ain   [clk en bias_ok vin_ok ref_ok pg_raw] [clk_d en_d bias_ok_d vin_ok_d ref_ok_d pg_raw_d] to_logic
aseq  [clk_d en_d bias_ok_d vin_ok_d ref_ok_d pg_raw_d] [bias_en_d loop_en_d pg_d] seq_model
aout  [bias_en_d loop_en_d pg_d] [bias_en_s loop_en_s pg] to_vin

* output stage resistance of a small kit gate
rbe   bias_en_s bias_en 2k
rle   loop_en_s loop_en 2k
cpg   pg 0 5f
