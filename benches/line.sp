thrift-rail line transients: VIN steps of 1.62 to 1.98 V and back with 10 us, 4 us, 1 us and 100 ns edges
* ============================================================================
* line.sp: VOUT error and power-good through VIN steps
* ============================================================================
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/thrift_rail.spice
.param vdd=1.8
.param iload=0

* ----------------------------------------------------------------------------
* Supply steps
* ----------------------------------------------------------------------------
* wake at the corner's supply, 5 us at 1.62 V to settle, then a pair of steps
* for each edge, with 15 us plateaus so that VOUT settles before the next edge
vsup  vsup 0 pwl(0 0 2u {vdd} 13u {vdd} 15u 1.62 20u 1.62 30u 1.98 45u 1.98 55u 1.62 70u 1.62
+                74u 1.98 89u 1.98 93u 1.62 108u 1.62
+                109u 1.98 124u 1.98 125u 1.62 140u 1.62
+                140.1u 1.98 155u 1.98 155.1u 1.62 170u 1.62)
rsup  vsup vin 0.2
vrefs vrefs 0 0.6
rref  vrefs vref 5k
rload vout 0 {iload > 0 ? 1.2/iload : 1e12}

* static enables, since the logic takes no part in the figure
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
save v(vout) v(vin) v(pg_raw)
tran 2n 170u 0 10n

* power-good must be high before the first edge
meas tran pg_ready find v(pg_raw) at=19.9u
let half = 1.62/2
if pg_ready lt half
  echo "line: power-good is low before the first step"
  quit 1
end

* error through each pair of edges, from the start of its rising edge
meas tran v10_max max v(vout) from=20u to=70u
meas tran v10_min min v(vout) from=20u to=70u
meas tran v4_max  max v(vout) from=70u to=108u
meas tran v4_min  min v(vout) from=70u to=108u
meas tran v1_max  max v(vout) from=108u to=140u
meas tran v1_min  min v(vout) from=108u to=140u
meas tran v01_max max v(vout) from=140u to=170u
meas tran v01_min min v(vout) from=140u to=170u
compose slow_ends    values $&v10_max $&v10_min
compose mid_ends     values $&v4_max $&v4_min
compose fast_ends    values $&v1_max $&v1_min
compose fastest_ends values $&v01_max $&v01_min
let vout_err_pct    = vecmax(abs(slow_ends - 1.2))/1.2*100
let mid_err_pct     = vecmax(abs(mid_ends - 1.2))/1.2*100
let fast_err_pct    = vecmax(abs(fast_ends - 1.2))/1.2*100
let fastest_err_pct = vecmax(abs(fastest_ends - 1.2))/1.2*100
let vout_max_v = v10_max
let vout_min_v = v10_min
let mid_max_v = v4_max
let mid_min_v = v4_min
let fast_max_v = v1_max
let fast_min_v = v1_min
let fastest_max_v = v01_max
let fastest_min_v = v01_min

* power-good high with VOUT below 90 %, summed over each part of the record
let bad = (v(pg_raw) gt v(vin)/2) * (v(vout) lt 1.08)
meas tran bad10_s  integ bad from=20u to=70u
meas tran bad4_s   integ bad from=70u to=108u
meas tran bad1_s   integ bad from=108u to=140u
meas tran bad01_s  integ bad from=140u to=170u
let false_high_ns         = bad10_s*1e9
let mid_false_high_ns     = bad4_s*1e9
let fast_false_high_ns    = bad1_s*1e9
let fastest_false_high_ns = bad01_s*1e9

print vout_err_pct vout_max_v vout_min_v false_high_ns mid_err_pct mid_max_v mid_min_v mid_false_high_ns fast_err_pct fast_max_v fast_min_v fast_false_high_ns fastest_err_pct fastest_max_v fastest_min_v fastest_false_high_ns
rusage time
.endc
.end
