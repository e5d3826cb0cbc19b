thrift-rail reference input: late and lost VREF with the sequencer running
* ============================================================================
* vref.sp: power-good and VOUT peak through a late and a lost VREF
* ============================================================================
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/thrift_rail.spice
.param vdd=1.8
* KLU solves this deck faster than the default solver, with the same figures
.option klu
.param iload=0

.param t_arrive = 31u
.param t_lost   = 56u
.param t_end    = 62u

* ----------------------------------------------------------------------------
* Supply, reference and load
* ----------------------------------------------------------------------------
vsup  vsup 0 pwl(0 0 0.5u {vdd})
rsup  vsup vin 0.2

* VREF at 0 V through enable, ramping to 0.6 V in 10 us from 30 us after
* enable, then lost in a 10 ns step while the loop regulates
vrefs vrefs 0 pwl(0 0 {t_arrive} 0 {t_arrive+10u} 0.6 {t_lost} 0.6 {t_lost+10n} 0)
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
save v(vout) v(vin) v(vref) v(pg) v(loop_en) v(ref_ok) v(vin_ok)
tran 5n 62u

meas tran vin_v find v(vin) at=20u
let half = vin_v/2

* ---- power-good never high below 90 %, VOUT peak
let false_high = (v(pg) gt half) * (v(vout) lt 1.08)
meas tran false_high_s integ false_high from=0 to=62u
let false_high_ns = 1e9 * false_high_s
meas tran vout_peak_v max v(vout)

* ---- loop held off until VREF passes the detector's threshold
meas tran loop_early max v(loop_en) from=1u to=31u
if loop_early gt half
  echo "Error: loop_en rose while VREF was at 0 V"
end
meas tran t_release when v(loop_en)=half rise=1 from=31u to=56u
meas tran release_vref_v find v(vref) at=t_release

* ---- the wake once VREF is there, and the fall once it is lost
meas tran vout_reg_v avg v(vout) from=54u to=56u
meas tran t_ref_low when v(ref_ok)=half fall=1 from=56u to=62u
meas tran t_pg_low  when v(pg)=half fall=1 from=56u to=62u
meas tran t_vout_90 when v(vout)=1.08 fall=1 from=56u to=62u
let pg_lead_ns  = 1e9 * (t_vout_90 - t_pg_low)
let ref_fall_ns = 1e9 * (t_ref_low - 56e-6)

print false_high_ns vout_peak_v release_vref_v vout_reg_v pg_lead_ns ref_fall_ns
rusage time
.endc
.end
