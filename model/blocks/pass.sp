model run: pass device current, pull-down and leakage
* ============================================================================
* pass.sp: pass block with its drain held by a source
* ============================================================================
.include header.spice
.include cells.spice

vsup  vsup  0     {vdd}
vmp   vsup  vinp  0

* loop_en high to 30 us, then low
ven   len   0     pwl(0 {vdd} 30u {vdd} 30.01u 0)

* two gate ramps of 0.1 V/us, drain at 1.2 V and then at 0.6 V
vg    gate  0     pwl(0 {vdd} 1u {vdd} 15u {vdd-1.4} 15.01u {vdd} 16u {vdd} 30u {vdd-1.4}
+                     30.01u {vdd})
vo    vout  0     pwl(0 1.2 15.5u 1.2 15.51u 0.6 32u 0.6 32.01u 0)
xpass vinp 0 gate vout len vinp pass

.control
set num_threads=1
save v(gate) v(vout) v(vsup) i(vo) i(vmp)
tran 5n 34u 0 5n
meas tran i_pd     avg i(vo)  from=31u to=31.9u
meas tran i_leak   avg i(vmp) from=33u to=34u
let pass_rpd_ohm = 0.6/abs(i_pd)
let i_pass_off_a = i_leak
print pass_rpd_ohm i_pass_off_a
let vsg = v(vsup) - v(gate)
let id  = i(vo)
wrdata pass_curve.txt vsg id
.endc
.end
