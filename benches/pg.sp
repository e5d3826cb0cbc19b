thrift-rail power-good: forced VOUT sweeps, fast fall and VIN brown-out
* ============================================================================
* pg.sp: thresholds at the VOUT pin and time high below 90 %
* ============================================================================
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/thrift_rail.spice
.param vdd=1.8
* KLU solves this deck about a tenth faster than the default solver. It breaks
* .noise, so it stays out of the noise bench.
.option klu

* ----------------------------------------------------------------------------
* Supply with a brown-out to 1.0 V at 37 us
* ----------------------------------------------------------------------------
vsup  vsup 0 pwl(0 {vdd} 37u {vdd} 42u 1.0 43u 1.0 48u {vdd})
rsup  vsup vin 0.2
vrefs vrefs 0 0.6
rref  vrefs vref 5k

* ----------------------------------------------------------------------------
* VOUT forced through 0.1 ohm until 35.5 us
* ----------------------------------------------------------------------------
* slow fall and rise through the thresholds at 10 mV/us, then a 100 mV/us fall
vforce vfs 0 pwl(0 1.2 7u 1.2 8u 1.15 16u 1.07 17u 0.95 18u 0.95 19u 1.07 27u 1.15 28u 1.25
+                29u 1.25 32u 0.95 33u 0.95 35u 1.2)
vctl   ctl 0 pwl(0 1 35.5u 1 35.51u 0)
sforce vout vfs ctl 0 force_switch
.model force_switch sw(vt=0.5 vh=0.1 ron=0.1 roff=1g)

* ----------------------------------------------------------------------------
* Enable
* ----------------------------------------------------------------------------
ven   ens 0 pwl(0 0 0.3u 0 0.302u {vdd})
ren   ens en 1k
cen   en 0 5f

* ----------------------------------------------------------------------------
* Sequencer
* ----------------------------------------------------------------------------
.include sequencer.spice

xdut  vin 0 vref bias_en loop_en vout pg_raw bias_ok vin_ok ref_ok thrift_rail

.control
set num_threads=1
save v(vout) v(vin) v(pg) v(pg_raw) v(xdut.xloop.xpgcmp.cs)

* Steps of up to 50 ns, since the clock's edges set the step almost
* everywhere. A 5 ns limit gave the same thresholds within 0.02 mV at tt.
tran 10n 49u 0 50n
meas tran vin_op  find v(vin) at=6.9u
let half = vin_op/2

* power-good high before the forced cycles and before the brown-out
meas tran pg_cycles   find v(pg) at=6.9u
meas tran pg_brownout find v(pg) at=36.9u
if pg_cycles lt half
  echo "Error: power-good was not high before the forced cycles"
end
if pg_brownout lt half
  echo "Error: power-good was not high before the brown-out"
end

* thresholds of the debounced output at the VOUT pin
meas tran t_fall when v(pg)=half fall=1 from=8u to=18u
meas tran v_fall find v(vout) at=t_fall
meas tran t_rise when v(pg)=half rise=1 from=18u to=29u
meas tran v_rise find v(vout) at=t_rise
let rise_pct = v_rise/1.2*100
let fall_pct = v_fall/1.2*100
let hyst_mv = (v_rise - v_fall)*1e3

* each forced cycle must take VOUT below 1.06 V
meas tran v_min_slow min v(vout) from=8u to=19u
meas tran v_min_fast min v(vout) from=29u to=33u
compose cycle_minima values $&v_min_slow $&v_min_fast
let vout_min_v = vecmax(cycle_minima)
if vout_min_v gt 1.06
  echo "Error: VOUT was not forced below 1.06 V in every cycle"
end

* power-good high while VOUT is below 90 %
let false_high = (v(pg) gt half) * (v(vout) lt 1.08)
meas tran false_high_s integ false_high from=0.3u to=49u
let false_high_ns = false_high_s*1e9

* pair tail headroom before the forced cycles
meas tran cs_op   find v(xdut.xloop.xpgcmp.cs) at=6.9u
let tail_vsd_mv = (vin_op - cs_op)*1e3
meas tran vout_brownout min v(vout) from=37u to=49u
print rise_pct fall_pct hyst_mv vout_min_v false_high_ns tail_vsd_mv
.endc
.end
