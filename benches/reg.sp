thrift-rail regulation: VIN 1.62 V, the corner's supply and 1.98 V against loads of 0, 1 and 2 mA
* ============================================================================
* reg.sp: worst VOUT error over line and load
* ============================================================================
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/thrift_rail.spice
.param vdd=1.8

* three supply plateaus of 30 us (both ends of the range and the corner's own
* supply), each with three load plateaus of 10 us
vsup  vsup 0 pwl(0 0 2u 1.62 32u 1.62 33u {vdd} 62u {vdd} 63u 1.98 95u 1.98)
rsup  vsup vin 0.2
vrefs vrefs 0 0.6
rref  vrefs vref 5k
ren   vin bias_en 2k
rlen  vin loop_en 2k
cen   bias_en 0 5f
clen  loop_en 0 5f
iload vout 0 pwl(0 0 13u 0 14u 1m 23u 1m 24u 2m 33u 2m 34u 0 43u 0 44u 1m 53u 1m 54u 2m 63u 2m 64u 0 73u 0 74u 1m 83u 1m 84u 2m 95u 2m)

xdut  vin 0 vref bias_en loop_en vout pg_raw bias_ok vin_ok ref_ok thrift_rail
cpg   pg_raw 0 5f
cok   bias_ok 0 5f
cvok  vin_ok 0 5f
crok  ref_ok 0 5f

.control
set num_threads=1
save v(vout) v(xdut.fb)
tran 10n 95u
meas tran v_lo_0  avg v(vout) from=10u to=13u
meas tran v_lo_1  avg v(vout) from=20u to=23u
meas tran v_lo_2  avg v(vout) from=29u to=32u
meas tran v_mid_0 avg v(vout) from=40u to=43u
meas tran v_mid_1 avg v(vout) from=50u to=53u
meas tran v_mid_2 avg v(vout) from=59u to=62u
meas tran v_hi_0  avg v(vout) from=70u to=73u
meas tran v_hi_1  avg v(vout) from=80u to=83u
meas tran v_hi_2  avg v(vout) from=92u to=95u
meas tran fb_mid  avg v(xdut.fb) from=40u to=43u
compose plateaus values $&v_lo_0 $&v_lo_1 $&v_lo_2 $&v_mid_0 $&v_mid_1 $&v_mid_2 $&v_hi_0 $&v_hi_1 $&v_hi_2
let err = vecmax(abs(plateaus - 1.2))
let vout_err_pct = err/1.2*100
let divider_ratio = fb_mid/v_mid_0
print vout_err_pct divider_ratio
.endc
.end
