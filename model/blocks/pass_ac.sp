model run: pass device gate capacitance, off and at its working point
* ============================================================================
* pass_ac.sp: gate and gate-drain capacitance at 1 MHz
* ============================================================================
.include header.spice
.include cells.spice

.param vg_dc = {vdd}
.param g_ac = 1
.param d_ac = 0

vsup  vin   0     {vdd}
ven   len   0     {vdd}
vg    gate  0     dc {vg_dc} ac {g_ac}
vo    vout  0     dc 1.2 ac {d_ac}
xpass vin 0 gate vout len vin pass

.control
set num_threads=1
* off: gate at VIN
ac lin 1 1meg 1meg
let cg_off = abs(imag(i(vg)))/(2*pi*1e6)
print cg_off
alterparam d_ac = 1
alterparam g_ac = 0
reset
ac lin 1 1meg 1meg
let cgd_off = abs(imag(i(vg)))/(2*pi*1e6)
print cgd_off

* on: gate 1.0 V below VIN
alterparam vg_dc = {vdd-1.0}
alterparam d_ac = 0
alterparam g_ac = 1
reset
ac lin 1 1meg 1meg
let cg_on = abs(imag(i(vg)))/(2*pi*1e6)
print cg_on
alterparam d_ac = 1
alterparam g_ac = 0
reset
ac lin 1 1meg 1meg
let cgd_on = abs(imag(i(vg)))/(2*pi*1e6)
print cgd_on
.endc
.end
