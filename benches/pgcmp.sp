power-good comparator: trips, hysteresis, delay, droop, current, brown-out and VIN lockout
* ============================================================================
* pgcmp.sp: power-good comparator block testbench
* ============================================================================

.param vdd=1.8
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/pgcmp.spice
.include ../cells/bias.spice
.include ../cells/ea.spice

.param vref       = 0.6
.param t_triangle = 13u
.param t_droop    = 64.2u
.param t_brownout = 80u
.param t_off      = 105u
.param t_sweep    = 112u

* ----------------------------------------------------------------------------
* Supply and enable
* ----------------------------------------------------------------------------

* VIN falls to 1.0 V during the brown-out, bias_en follows it; after a
* power-down and a new enable, VIN sweeps to 1.25 V and back at 40 mV/us
vvin   vin   0     pwl(0 {vdd} {t_brownout} {vdd} {t_brownout+10u} 1.0 {t_brownout+20u} {vdd}
+                      {t_sweep} {vdd} {t_sweep+14u} 1.25 {t_sweep+28u} {vdd})
vensrc ensrc 0     pwl(0 0 3u 0 3.005u {vdd}
+                      {t_brownout} {vdd} {t_brownout+10u} 1.0 {t_brownout+20u} {vdd}
+                      {t_off} {vdd} {t_off+5n} 0 {t_off+3u} 0 {t_off+3.005u} {vdd})
ren    ensrc en    1k

* the comparator's own supply current
vmc    vin   vinc  0

* ----------------------------------------------------------------------------
* Reference current from the bias block
* ----------------------------------------------------------------------------

* the bias block as in the macro, its amplifier sink loaded by the amplifier
xbias  vin 0 en iea ib bias_ok bias
xea    vin 0 en en vref_a vref_a gate_a iea ea
vrefa  vref_a 0 {vref}
cgate  gate_a 0 1p
cok    bias_ok 0 5f
vib    ibs   ib    0

* ----------------------------------------------------------------------------
* Inputs
* ----------------------------------------------------------------------------

* VREF through 10 kohm, pgtap through the divider's 7.5 kohm
vinn   rsrc  0     {vref}
rinn   rsrc  inn   10k

* 10 mV steps at 8 and 10 us, triangle at 1 mV/us, then 0.64 V (regulation)
* with two 30 mV falls for the droop path. pgtap is 0.536 of VOUT, so the
* first fall is 10 V/us at VOUT and the second 0.4 V/us, half the trip rate.
vinp   psrc  0     pwl(0 {vref-0.01}
+                      8u {vref-0.01} 8.002u {vref+0.01}
+                      10u {vref+0.01} 10.002u {vref-0.01}
+                      {t_triangle} {vref-0.01} {t_triangle+1u} {vref-0.012}
+                      {t_triangle+25u} {vref+0.012} {t_triangle+49u} {vref-0.012}
+                      {t_triangle+50u} {vref-0.012} {t_triangle+51u} 0.64
+                      {t_droop} 0.64 {t_droop+5.6n} 0.61
+                      {t_droop+50n} 0.61 {t_droop+150n} 0.64
+                      {t_droop+250n} 0.64 {t_droop+390n} 0.61
+                      {t_droop+440n} 0.61 {t_droop+540n} 0.64)
rinp   psrc  inp   7.5k

* ----------------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------------

xdut   vinc 0 en inp inn out ibs vin_ok ref_ok vinc pgcmp
cvok   vin_ok 0 5f
crok   ref_ok 0 5f
cout   out   0     5f

.tran 1n 140u 0 2n
.save v(vin) v(out) v(inp) v(inn) v(vin_ok) i(vmc) i(vib) v(xdut.cs)
+     @m.xdut.xmt1.msky130_fd_pr__pfet_01v8_lvt[id]

.control
set num_threads=1
run

let vdiff = v(inp) - v(inn)
let vhalf = v(vin) / 2
let itail = @m.xdut.xmt1.msky130_fd_pr__pfet_01v8_lvt[id]

* ---- trip points from the triangle
meas tran t_up   when v(out)=vhalf rise=1 from=14u to=38u
meas tran v_up   find vdiff at=t_up
meas tran t_down when v(out)=vhalf fall=1 from=38u to=62u
meas tran v_down find vdiff at=t_down
let rise_mv = 1e3 * v_up
let fall_mv = 1e3 * v_down
let hyst_mv = rise_mv - fall_mv

* ---- delay from inp crossing inn to out at VIN/2
meas tran t_in_r  when vdiff=0 rise=1 from=7.9u to=8.1u
meas tran t_out_r when v(out)=vhalf rise=1 from=7.9u to=10u
meas tran t_in_f  when vdiff=0 fall=1 from=9.9u to=10.1u
meas tran t_out_f when v(out)=vhalf fall=1 from=9.9u to=12u
let delay_r  = t_out_r - t_in_r
let delay_f  = t_out_f - t_in_f
let delay_ns = 1e9 * (delay_r + delay_f + abs(delay_r - delay_f)) / 2

* ---- output held low through enable with inp 10 mV under inn
meas tran out_en_v max v(out) from=3u to=7.9u

* ---- droop path, out low soon after the fast fall and high through the slow one
meas tran t_droop_out when v(out)=vhalf fall=1 from=64.2u to=64.4u
let droop_delay_ns = 1e9 * (t_droop_out - 64.2e-6)
meas tran droop_hold_v min v(out) from=64.45u to=64.9u

* ---- supply current, on in both output states, off before and after
meas tran i_low  avg i(vmc) from=7u to=8u
meas tran i_high avg i(vmc) from=9.5u to=10u
meas tran i_off1 avg i(vmc) from=1u to=3u
meas tran i_off2 avg i(vmc) from=106u to=108u
let icc_ua  = 1e6 * (i_low + i_high + abs(i_low - i_high)) / 2
let ioff_na = 1e9 * (i_off1 + i_off2 + abs(i_off1 - i_off2)) / 2
meas tran out_off1 max v(out) from=1u to=3u
meas tran out_off2 max v(out) from=106u to=108u
let out_off_v = (out_off1 + out_off2 + abs(out_off1 - out_off2)) / 2

* ---- tail headroom with inp in regulation
meas tran v_cs find v(xdut.cs) at=79u
meas tran v_in find v(vin) at=79u
let tail_vsd_v = v_in - v_cs

* ---- reference current from the bias block in regulation
meas tran i_ref find i(vib) at=79u
let ib_ua = 1e6 * i_ref

* ---- brown-out, time out stays high once the tail is below half
meas tran itail0 find itail at=79u
let ihalf = itail0 / 2
meas tran t_half when itail=ihalf fall=1 from=80u to=100u
meas tran t_rec  when itail=ihalf rise=1 from=80u to=105u
let out_high = v(out) gt vhalf
meas tran high_s integ out_high from=$&t_half to=$&t_rec
let brownout_high_ns = 1e9 * high_s
meas tran t_back when v(out)=vhalf rise=1 from=$&t_rec to=105u
let recover_us = 1e6 * (t_back - t_rec)

print rise_mv fall_mv hyst_mv delay_ns out_en_v icc_ua ioff_na out_off_v
* ---- VIN lockout on the slow sweep
meas tran ok_before find v(vin_ok) at=111.9u
if ok_before lt 0.9
  echo "Error: vin_ok was not high before the VIN sweep"
end
meas tran t_uv_fall when v(vin_ok)=vhalf fall=1 from=112u to=126u
meas tran uvlo_fall_v find v(vin) at=t_uv_fall
meas tran t_uv_rise when v(vin_ok)=vhalf rise=1 from=126u to=140u
meas tran uvlo_rise_v find v(vin) at=t_uv_rise

print tail_vsd_v ib_ua brownout_high_ns recover_us uvlo_fall_v uvlo_rise_v
print droop_delay_ns droop_hold_v
.endc
.end
