thrift-rail quiescent current: enabled, no external load
* ============================================================================
* iq.sp: VIN current averaged over a transient, divider included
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

xdut  vin 0 vref bias_en loop_en vout pg_raw bias_ok vin_ok ref_ok thrift_rail
cpg   pg_raw 0 5f
cok   bias_ok 0 5f
cvok  vin_ok 0 5f
crok  ref_ok 0 5f

.control
set num_threads=1
save v(vout) i(vsup)
tran 10n 30u
meas tran isup avg i(vsup) from=20u to=30u
meas tran vout_v avg v(vout) from=20u to=30u
let iq_ua = -isup*1e6
print iq_ua
.endc
.end
