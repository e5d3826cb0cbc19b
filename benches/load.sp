thrift-rail load transient: 0.1 to 2 mA and back, 10 us edges
* ============================================================================
* load.sp: undershoot and overshoot of VOUT
* ============================================================================
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/thrift_rail.spice
.param vdd=1.8

vsup  vsup 0 pwl(0 0 2u {vdd})
rsup  vsup vin 0.2
vrefs vrefs 0 0.6
rref  vrefs vref 5k
ren   vin bias_en 2k
rlen  vin loop_en 2k
cen   bias_en 0 5f
clen  loop_en 0 5f

* light load from power-up, then the step up at 30 us and down at 60 us
iload vout 0 pwl(0 0 5u 0 10u 0.1m 30u 0.1m 40u 2m 60u 2m 70u 0.1m)

xdut  vin 0 vref bias_en loop_en vout pg_raw bias_ok vin_ok ref_ok thrift_rail
cpg   pg_raw 0 5f
cok   bias_ok 0 5f
cvok  vin_ok 0 5f
crok  ref_ok 0 5f

.control
set num_threads=1
save v(vout) @iload[current]
tran 10n 95u
* waveform for the datasheet
write load.raw v(vout) @iload[current]
meas tran v_light  avg v(vout) from=25u to=30u
meas tran v_low    min v(vout) from=30u to=60u
meas tran v_heavy  avg v(vout) from=55u to=60u
meas tran v_high   max v(vout) from=60u to=95u
meas tran v_after  avg v(vout) from=90u to=95u
let undershoot_mv = (v_light - v_low)*1e3
let overshoot_mv = (v_high - v_heavy)*1e3
let load_reg_mv = (v_light - v_heavy)*1e3
print undershoot_mv overshoot_mv load_reg_mv
.endc
.end
