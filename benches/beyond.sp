thrift-rail beyond the rating: hot-plug ramps, short VIN dips and a 5 mA load step with enable high
* ============================================================================
* beyond.sp: supply and load cases outside the specification, figures only
* ============================================================================
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/thrift_rail.spice
.param vdd=1.8

* ----------------------------------------------------------------------------
* Supply
* ----------------------------------------------------------------------------
* hot-plug in 200 ns at 0.1 us, a cut to 0 V in 1 us at 30 us, hot-plug in
* 1 us at 36 us, then dips of 0.3 us to 1.3 V at 66 us and to 1.0 V at 86 us
vsup  vsup 0 pwl(0 0 0.1u 0 0.3u {vdd}
+                30u {vdd} 31u 0 36u 0 37u {vdd}
+                66u {vdd} 66.02u 1.3 66.32u 1.3 66.34u {vdd}
+                86u {vdd} 86.02u 1.0 86.32u 1.0 86.34u {vdd}
+                140u {vdd})
rsup  vsup vin 0.2
vrefs vrefs 0 0.6
rref  vrefs vref 5k

* ----------------------------------------------------------------------------
* Load
* ----------------------------------------------------------------------------
* 1 mA, but for a release to 0 at 106 us and a 0 to 5 mA step in 1 us at 117 us.
* The sink turns resistive below 0.2 V, because an ideal current would drive
* VOUT negative once the loop is held off in a dip.
viset iset 0 pwl(0 1m 106u 1m 107u 0 117u 0 118u 5m 128u 5m 138u 1m 140u 1m)
bload vout 0 i={v(iset)*min(max(v(vout), 0)/0.2, 1)}

* ----------------------------------------------------------------------------
* Enable high throughout
* ----------------------------------------------------------------------------
ven   ens 0 pwl(0 0 0.05u 0 0.052u {vdd})
ren   ens en 1k
cen   en 0 5f

.include sequencer.spice

xdut  vin 0 vref bias_en loop_en vout pg_raw bias_ok vin_ok ref_ok thrift_rail

.control
set num_threads=1
save v(vout) v(vin) v(pg) v(loop_en)
tran 5n 140u 0 20n

* power-good high below 90 %, against VIN/2, in each case
let false_high = (v(pg) gt v(vin)/2) * (v(pg) gt 0.1) * (v(vout) lt 1.08)
meas tran hot200_s   integ false_high from=0     to=30u
meas tran cut1u_s    integ false_high from=30u   to=36u
meas tran hot1u_s    integ false_high from=36u   to=66u
meas tran dip13_s    integ false_high from=66u   to=86u
meas tran dip10_s    integ false_high from=86u   to=106u
meas tran step5_s    integ false_high from=106u  to=140u
let hot200_false_high_ns  = hot200_s*1e9
let cut1u_false_high_ns   = cut1u_s*1e9
let hot1u_false_high_ns   = hot1u_s*1e9
let dip13_false_high_ns   = dip13_s*1e9
let dip10_false_high_ns   = dip10_s*1e9
let step5_false_high_ns   = step5_s*1e9

* VOUT extremes in each case
meas tran hot200_peak_v  max v(vout) from=0     to=30u
meas tran hot1u_peak_v   max v(vout) from=36u   to=66u
meas tran dip13_peak_v   max v(vout) from=66u   to=86u
meas tran dip13_min_v    min v(vout) from=66u   to=86u
meas tran dip10_peak_v   max v(vout) from=86u   to=106u
meas tran dip10_min_v    min v(vout) from=86u   to=106u
meas tran step5_min_v    min v(vout) from=117u  to=128u

* back in regulation before each next case
meas tran hot200_end_v   avg v(vout) from=29u   to=30u
meas tran hot1u_end_v    avg v(vout) from=65u   to=66u
meas tran dip13_end_v    avg v(vout) from=85u   to=86u
meas tran dip10_end_v    avg v(vout) from=105u  to=106u
meas tran step5_end_v    avg v(vout) from=139u  to=140u

print hot200_false_high_ns cut1u_false_high_ns hot1u_false_high_ns dip13_false_high_ns dip10_false_high_ns step5_false_high_ns
print hot200_peak_v hot1u_peak_v dip13_peak_v dip13_min_v dip10_peak_v dip10_min_v step5_min_v
print hot200_end_v hot1u_end_v dip13_end_v dip10_end_v step5_end_v
rusage time
.endc
.end
