model run: power-good trips, delay, supply current, VIN lockout and reference detector
* ============================================================================
* pgcmp.sp: comparator fed from the bias block, inputs through real impedances
* ============================================================================
.include header.spice
.include cells.spice

.param vref = 0.6

* VIN swept down to 1.25 V and back from 70 us
vvin   vin   0     pwl(0 {vdd} 70u {vdd} 84u 1.25 98u {vdd})
vens   ensrc 0     pwl(0 0 3u 0 3.005u {vdd})
ren    ensrc en    1k
vmc    vin   vinc  0

xbias  vin 0 en iea ib bias_ok bias
xea    vin 0 en en vref_a vref_a gate_a iea ea
vrefa  vref_a 0 {vref}
cgate  gate_a 0 1p
cok    bias_ok 0 5f

* VREF down and up through the detector at 10 mV/us from 100 us, then lost
vinn   rsrc  0     pwl(0 {vref} 100u {vref} 120u 0.4 140u {vref} 145u {vref} 145.001u 0)
rinn   rsrc  inn   10k

* 10 mV steps at 8 and 10 us, then a triangle of +-12 mV over 50 us
vinp   psrc  0     pwl(0 {vref-0.01} 8u {vref-0.01} 8.002u {vref+0.01} 10u {vref+0.01}
+                      10.002u {vref-0.01} 13u {vref-0.01} 14u {vref-0.012} 39u {vref+0.012}
+                      63u {vref-0.012} 64u {vref-0.012} 65u {vref+0.04})
rinp   psrc  inp   7.5k

xdut   vinc 0 en inp inn out ib vin_ok ref_ok vinc pgcmp
cvok   vin_ok 0 5f
crok   ref_ok 0 5f
cout   out   0     5f

.control
set num_threads=1
save v(vin) v(out) v(inp) v(inn) v(vin_ok) v(ref_ok) i(vmc)
tran 2n 148u 0 20n
let vdiff = v(inp) - v(inn)
meas tran vdd_v  find v(vin) at=1u
let half = vdd_v/2

meas tran t_up    when v(out)=half rise=1 from=14u to=39u
meas tran v_up    find vdiff at=t_up
meas tran t_down  when v(out)=half fall=1 from=39u to=63u
meas tran v_down  find vdiff at=t_down
meas tran t_out_r when v(out)=half rise=1 from=7.9u to=10u
let pg_rise_v  = v_up
let pg_fall_v  = v_down
let pg_delay_s = t_out_r - 8.001e-6

meas tran i_on    avg i(vmc) from=9.5u to=10u
meas tran i_off   avg i(vmc) from=1u to=3u
let i_cmp_a     = i_on
let i_cmp_off_a = i_off

let vhalf = v(vin)/2
meas tran t_ok_on when v(vin_ok)=vhalf rise=1 from=3u to=12u
let lockout_start_s = t_ok_on - 3.0025e-6
meas tran t_uv_fall when v(vin_ok)=vhalf fall=1 from=70u to=84u
meas tran uvlo_fall_v find v(vin) at=t_uv_fall
meas tran t_uv_rise when v(vin_ok)=vhalf rise=1 from=84u to=98u
meas tran uvlo_rise_v find v(vin) at=t_uv_rise
meas tran t_ref_fall when v(ref_ok)=vhalf fall=1 from=100u to=120u
meas tran ref_fall_v find v(inn) at=t_ref_fall
meas tran t_ref_rise when v(ref_ok)=vhalf rise=1 from=120u to=140u
meas tran ref_rise_v find v(inn) at=t_ref_rise
meas tran t_ref_lost when v(inn)=ref_fall_v fall=1 from=144.9u to=148u
meas tran t_ref_low when v(ref_ok)=vhalf fall=1 from=144.9u to=148u
let ref_delay_s = t_ref_low - t_ref_lost
print pg_rise_v pg_fall_v pg_delay_s i_cmp_a i_cmp_off_a uvlo_fall_v uvlo_rise_v lockout_start_s
print ref_rise_v ref_fall_v ref_delay_s
.endc
.end
