reference detector: thresholds, falling delay, start and power-down
* ============================================================================
* refdet.sp: reference-present detector of the comparator block
* ============================================================================

.param vdd=1.8
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/pgcmp.spice
.include ../cells/bias.spice
.include ../cells/ea.spice

.param t_enable = 3u
.param t_down   = 8u
.param t_up     = 30u
.param t_step   = 52u

* ----------------------------------------------------------------------------
* Supply and enable
* ----------------------------------------------------------------------------
vvin   vin   0     {vdd}
vensrc ensrc 0     pwl(0 0 {t_enable} 0 {t_enable+5n} {vdd})
ren    ensrc en    1k
vmc    vin   vinc  0

* ----------------------------------------------------------------------------
* Reference current from the bias block
* ----------------------------------------------------------------------------
xbias  vin 0 en iea ib bias_ok bias
xea    vin 0 en en vref_a vref_a gate_a iea ea
vrefa  vref_a 0 0.6
cgate  gate_a 0 1p
cok    bias_ok 0 5f

* ----------------------------------------------------------------------------
* Inputs
* ----------------------------------------------------------------------------
* VREF through the pin's 5 kohm: present at enable, down and up through the
* thresholds at 10 mV/us, then lost in a 1 ns step
vinn   rsrc  0     pwl(0 0.6 {t_down} 0.6 {t_down+20u} 0.4
+                      {t_up} 0.4 {t_up+20u} 0.6
+                      {t_step} 0.6 {t_step+1n} 0)
rinn   rsrc  inn   5k
cinn   inn   0     40f

* pgtap in regulation through the divider's 7.5 kohm
vinp   psrc  0     0.64
rinp   psrc  inp   7.5k

* ----------------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------------
xdut   vinc 0 en inp inn out ib vin_ok ref_ok vinc pgcmp
cout   out    0    5f
cvok   vin_ok 0    5f
cref   ref_ok 0    10f

.tran 1n 56u 0 20n
.save v(vin) v(inn) v(ref_ok) v(bias_ok) i(vmc)

.control
set num_threads=1
run

meas tran vin_v find v(vin) at=1u
let half = vin_v/2

* ---- power-down: supply current and output with VREF present
meas tran i_off     avg i(vmc) from=1u to=2.9u
meas tran ref_off_v max v(ref_ok) from=0.1u to=2.9u
let ref_ioff_na = 1e9 * i_off
if ref_off_v gt half
  echo "Error: ref_ok was high with bias_en low"
end

* ---- start: ref_ok never ahead of the bias block's own start flag
let early = (v(ref_ok) gt half) * (v(bias_ok) lt half)
meas tran early_s integ early from=2.9u to=7.9u
let ref_early_ns = 1e9 * early_s
meas tran t_ok when v(ref_ok)=half rise=1 from=2.9u to=7.9u
let ref_start_us = 1e6 * (t_ok - 3e-6)

* ---- enabled supply current of the whole block with VREF present
meas tran i_on avg i(vmc) from=7u to=7.9u
let icc_ua = 1e6 * i_on

* ---- thresholds from the slow ramps
meas tran t_fall when v(ref_ok)=half fall=1 from=8u to=29u
meas tran ref_fall_v find v(inn) at=t_fall
meas tran t_rise when v(ref_ok)=half rise=1 from=30u to=51u
meas tran ref_rise_v find v(inn) at=t_rise
let ref_hyst_mv = 1e3 * (ref_rise_v - ref_fall_v)

* ---- falling delay, from VREF through half its step to ref_ok through half
meas tran t_in  when v(inn)=0.3 fall=1 from=51.9u to=56u
meas tran t_out when v(ref_ok)=half fall=1 from=51.9u to=56u
let ref_delay_ns = 1e9 * (t_out - t_in)

print ref_rise_v ref_fall_v ref_hyst_mv ref_delay_ns ref_ioff_na ref_off_v ref_early_ns ref_start_us icc_ua
.endc
.end
