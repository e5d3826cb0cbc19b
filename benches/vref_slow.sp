thrift-rail reference input: slow VREF ramp and a step to 0.52 V with the sequencer running
* ============================================================================
* vref_slow.sp: power-good high below 90 % with VREF just above the detector
* ============================================================================
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/thrift_rail.spice
.param vdd=1.8
* KLU solves this deck faster than the default solver, with the same figures
.option klu
.param iload=0

.param t_ramp  = 2u
.param t_top   = 177u
.param t_back  = 178u
.param t_low   = 190u
.param t_end   = 200u

* ----------------------------------------------------------------------------
* Supply, reference and load
* ----------------------------------------------------------------------------
vsup  vsup 0 pwl(0 0 0.5u {vdd})
rsup  vsup vin 0.2

* The 1 ms ramp of 0 to 0.6 V starts at 0.45 V, below every rising threshold,
* and stops at 0.555 V, past the point where VOUT reaches 1.08 V. VREF then
* returns to 0.6 V and steps to 0.52 V in 10 ns while the loop regulates.
vrefs vrefs 0 pwl(0 0.45 {t_ramp} 0.45 {t_top} 0.555 {t_back} 0.555 {t_back+10n} 0.6
+                 {t_low} 0.6 {t_low+10n} 0.52)
rref  vrefs vref 5k
rload vout 0 {iload > 0 ? 1.2/iload : 1e12}

* ----------------------------------------------------------------------------
* Enable from the bench
* ----------------------------------------------------------------------------
ven   ens 0 pwl(0 0 1u 0 1.002u {vdd})
ren   ens en 1k
cen   en 0 5f

* ----------------------------------------------------------------------------
* Sequencer
* ----------------------------------------------------------------------------
.include sequencer.spice

xdut  vin 0 vref bias_en loop_en vout pg_raw bias_ok vin_ok ref_ok thrift_rail

.control
set num_threads=1
save v(vout) v(vin) v(vref) v(pg) v(ref_ok)
tran 5n 200u

meas tran vin_v find v(vin) at=100u
let half = vin_v/2

* ---- time that power-good is high below 90 %, on the ramp and after the step
let false_high = (v(pg) gt half) * (v(vout) lt 1.08)
meas tran ramp_high_s integ false_high from=0 to=178u
meas tran step_high_s integ false_high from=178u to=200u
let ramp_false_high_ns = 1e9 * ramp_high_s
let step_false_high_ns = 1e9 * step_high_s
let false_high_ns = (ramp_false_high_ns + step_false_high_ns + abs(ramp_false_high_ns - step_false_high_ns)) / 2

* ---- VREF at ref_ok's rise, and the lowest VOUT with power-good high
meas tran t_ref_ok when v(ref_ok)=half rise=1 from=2u to=177u
meas tran ref_rise_v find v(vref) at=t_ref_ok
let vout_pg = v(vout) + 10 * (v(pg) lt half)
meas tran vout_pg_min min vout_pg from=2u to=200u
let pg_low_pct = 100 * vout_pg_min / 1.2

print false_high_ns ramp_false_high_ns step_false_high_ns ref_rise_v pg_low_pct
rusage time
.endc
.end
