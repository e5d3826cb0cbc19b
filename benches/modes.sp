thrift-rail supply modes: VIN ramps and brown-outs with enable high, and a quick restart
* ============================================================================
* modes.sp: VOUT peak, power-good and recovery through supply events
* ============================================================================
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/thrift_rail.spice
.param vdd=1.8
* KLU solves this deck faster than the default solver, with the same figures
.option klu
.param iload=0

* ----------------------------------------------------------------------------
* Supply events
* ----------------------------------------------------------------------------
* ramps from 0 V in 5, 20 and 100 us, each after a 5 us supply cut, then
* brown-outs to 1.3, 1.0 and 0.7 V with 5 us edges
vsup  vsup 0 pwl(0 0 5u {vdd} 25u {vdd} 30u 0 33u 0 53u {vdd}
+                68u {vdd} 73u 0 76u 0 176u {vdd}
+                191u {vdd} 196u 1.3 199u 1.3 204u {vdd}
+                219u {vdd} 224u 1.0 227u 1.0 232u {vdd}
+                247u {vdd} 252u 0.7 255u 0.7 260u {vdd})
rsup  vsup vin 0.2
vrefs vrefs 0 0.6
rref  vrefs vref 5k
rload vout 0 {iload > 0 ? 1.2/iload : 1e12}

* ----------------------------------------------------------------------------
* Enable high throughout, but for a 0.5 us gap at 275 us
* ----------------------------------------------------------------------------
ven   ens 0 pwl(0 0 0.1u {vdd} 275u {vdd} 275.002u 0 275.5u 0 275.502u {vdd})
ren   ens en 1k
cen   en 0 5f

* ----------------------------------------------------------------------------
* Sequencer
* ----------------------------------------------------------------------------
.include sequencer.spice

xdut  vin 0 vref bias_en loop_en vout pg_raw bias_ok vin_ok ref_ok thrift_rail

.control
set num_threads=1
save v(vout) v(vin) v(en) v(pg) v(loop_en) v(vin_ok) v(xdut.xloop.gate)
tran 5n 290u

* ----------------------------------------------------------------------------
* Peak and power-good
* ----------------------------------------------------------------------------
meas tran vout_peak_v max v(vout)
* power-good is a VIN-level output, read against VIN/2 and above the noise floor
let false_high = (v(pg) gt v(vin)/2) * (v(pg) gt 0.1) * (v(vout) lt 1.08)
meas tran false_high_s integ false_high from=0 to=290u
let false_high_ns = false_high_s*1e9

* ----------------------------------------------------------------------------
* Recovery: VOUT in the last microsecond before each next event
* ----------------------------------------------------------------------------
let recover_err_pct = 0
foreach settled 25 68 191 219 247 275 290
  let tstop = $settled*1e-6
  let tstart = tstop - 1e-6
  meas tran vout_settled avg v(vout) from=$&tstart to=$&tstop > /dev/null
  let err = abs(vout_settled - 1.2)/1.2*100
  if err gt recover_err_pct
    let recover_err_pct = err
  end
  echo "VOUT before the event at $settled us: $&vout_settled V"
end

* ----------------------------------------------------------------------------
* Pass gate and VOUT while the loop is held off in the 0.7 V brown-out
* ----------------------------------------------------------------------------
meas tran gate_dip_v find v(xdut.xloop.gate) at=254u
meas tran vin_dip_v  find v(vin) at=254u
meas tran vout_dip   find v(vout) at=254u
let vout_dip_mv = vout_dip*1e3

print vout_peak_v false_high_ns recover_err_pct vout_dip_mv
.endc
.end
