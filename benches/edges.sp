thrift-rail load edges: 0 to 2 mA and back with 10 ns, 1 us and 10 us edges
* ============================================================================
* edges.sp: VOUT dip and peak against the load's edge time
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

* each edge time steps up at 15, 35 and 55 us and back down 10 us later
iload vout 0 pwl(0 0 15u 0 15.01u 2m 25u 2m 25.01u 0
+                35u 0 36u 2m 45u 2m 46u 0
+                55u 0 65u 2m 75u 2m 85u 0)

xdut  vin 0 vref bias_en loop_en vout pg_raw bias_ok vin_ok ref_ok thrift_rail
cpg   pg_raw 0 5f
cok   bias_ok 0 5f
cvok  vin_ok 0 5f
crok  ref_ok 0 5f

.control
set num_threads=1
save v(vout) @iload[current]
tran 5n 95u
* waveform for the datasheet
write edges.raw v(vout) @iload[current]
meas tran v_before avg v(vout) from=13u to=15u
meas tran dip_10n  min v(vout) from=15u to=25u
meas tran peak_10n max v(vout) from=25u to=35u
meas tran dip_1u   min v(vout) from=35u to=45u
meas tran peak_1u  max v(vout) from=45u to=55u
meas tran dip_10u  min v(vout) from=55u to=75u
meas tran peak_10u max v(vout) from=75u to=95u
let dip_10ns_mv   = (v_before - dip_10n)*1e3
let peak_10ns_mv  = (peak_10n - v_before)*1e3
let dip_1us_mv    = (v_before - dip_1u)*1e3
let peak_1us_mv   = (peak_1u - v_before)*1e3
let dip_10us_mv   = (v_before - dip_10u)*1e3
let peak_10us_mv  = (peak_10u - v_before)*1e3
print dip_10ns_mv peak_10ns_mv dip_1us_mv peak_1us_mv dip_10us_mv peak_10us_mv
.endc
.end
