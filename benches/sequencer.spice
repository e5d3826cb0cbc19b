* ============================================================================
* sequencer.spice: 10 MHz clock and the sequencer through d_cosim
* ============================================================================
* Included by the benches that run the logic. The bench drives en and
* connects bias_ok, vin_ok, ref_ok, pg_raw, bias_en and loop_en to the macro.

* clock at the level of the always-on domain, scaled to VIN by the bridge
vclk  clks 0 pulse(0 {vdd} 20n 2n 2n 48n 100n)
rclk  clks clk 1k
cclk  clk 0 5f

.model seq_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/thrift_rail_seq.vvp"]

* ----------------------------------------------------------------------------
* Bridges at the level of VIN
* ----------------------------------------------------------------------------
* The logic runs from VIN, so its inputs are read against VIN/2 and its
* outputs swing to VIN. Each input is scaled by vdd/VIN into a bridge with a
* single threshold at vdd/2, and each output is scaled back by VIN/vdd.
* A band of unknown between two thresholds would clock the flops twice an edge.
* Below 0.5 V of VIN the scale is held, so that a few millivolts of leakage
* on a dead supply do not read as high.
.model to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2})
.model to_vin dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=0.2n t_fall=0.2n)
.param vfloor=0.5

bclk_s   clk_s     0 v={vdd*v(clk)/max(v(vin), vfloor)}
ben_s    en_s      0 v={vdd*v(en)/max(v(vin), vfloor)}
bbok_s   bias_ok_s 0 v={vdd*v(bias_ok)/max(v(vin), vfloor)}
bvok_s   vin_ok_s  0 v={vdd*v(vin_ok)/max(v(vin), vfloor)}
brok_s   ref_ok_s  0 v={vdd*v(ref_ok)/max(v(vin), vfloor)}
bpgr_s   pg_raw_s  0 v={vdd*v(pg_raw)/max(v(vin), vfloor)}

ain   [clk_s en_s bias_ok_s vin_ok_s ref_ok_s pg_raw_s] [clk_d en_d bias_ok_d vin_ok_d ref_ok_d pg_raw_d] to_logic
aseq  [clk_d en_d bias_ok_d vin_ok_d ref_ok_d pg_raw_d] [bias_en_d loop_en_d pg_d] seq_model
aout  [bias_en_d loop_en_d pg_d] [bias_en_l loop_en_l pg_l] to_vin

bbe_s    bias_en_s 0 v={v(bias_en_l)*v(vin)/vdd}
ble_s    loop_en_s 0 v={v(loop_en_l)*v(vin)/vdd}
bpg      pg        0 v={v(pg_l)*v(vin)/vdd}

* output stage resistance of a small kit gate
rbe   bias_en_s bias_en 2k
rle   loop_en_s loop_en 2k
cpg   pg 0 5f
