thrift-rail loop gain: Middlebrook injection at the divider tap, Miller loop closed
* ============================================================================
* stb.sp: double injection, small load step, raw file for meas/stb.py
* ============================================================================
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
* blocks that stay schematic in the drawn core's configuration
.include ../cells/pass.spice
.include ../cells/div.spice
.include ../cells/pgcmp.spice
.include ../cells/thrift_rail.spice
.param vdd=1.8
.param iload=0
.param istep=10u
.option reltol=1e-5

* ----------------------------------------------------------------------------
* Supply, reference, enables and load
* ----------------------------------------------------------------------------
vsup  vsup 0 dc {vdd} pwl(0 0 2u {vdd})
rsup  vsup vin 0.2
vrefs vrefs 0 0.6
rref  vrefs vref 5k
ren   vin bias_en 2k
rlen  vin loop_en 2k
cen   bias_en 0 5f
clen  loop_en 0 5f
iload vout 0 dc {iload} pwl(0 0 2u 0 4u {iload})

* small step for the ringing cross-check, read back through vprobe
istep vstep 0 dc 0 pwl(0 0 30u 0 30.01u {istep})
vprobe vout vstep 0

* ----------------------------------------------------------------------------
* Loop break between fb (return side, y) and inn (amplifier side, x)
* ----------------------------------------------------------------------------
* vy probe, series voltage injection, shunt current injection into n1
rw_fb fb fbw sky130_fd_pr__res_generic_m1 w=0.14 l=40
vpy   fbw n1 dc 0
vinj  inn n1 dc 0 ac 1
iinj  0 n1 dc 0 ac 0

xdut  vin 0 vref bias_en loop_en vout pg_raw bias_ok vin_ok ref_ok fb inn thrift_rail_loop
cpg   pg_raw 0 5f
cok   bias_ok 0 5f
cvok  vin_ok 0 5f
crok  ref_ok 0 5f

.control
set num_threads=1
save v(vout) v(xdut.gate) v(vin) v(xdut.xea.tail) i(vprobe) v(inn) v(n1) i(vinj) i(vpy)
tran 10n 40u 25u

* operating point from the transient, just before the step
meas tran vout_v    find v(vout) at=29.9u
meas tran gate_tran find v(xdut.gate) at=29.9u
meas tran tail_v    find v(xdut.xea.tail) at=29.9u
meas tran vin_v     find v(vin) at=29.9u
let tail_vsd_mv = (vin_v - tail_v)*1e3
print tail_vsd_mv
let vout_tr = v(vout)
let istep_tr = i(vprobe)

* the AC analyses linearise around ngspice's own operating point, so it
* must land on the transient's state, not a dead bias or a railed gate
op
let gate_shift_mv = abs(v(xdut.gate) - tran1.gate_tran)*1e3
print gate_shift_mv
if gate_shift_mv gt 5
  echo "Error: the AC operating point is not the transient's (gate off by more than 5 mV)"
end

* voltage injection
ac dec 40 1 1g
let vx = v(inn)
let vy = v(n1)
write stb.raw vx vy

* current injection
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 40 1 1g
let ix = -i(vinj)
let iy = i(vpy)
set appendwrite
write stb.raw ix iy

* small load step
setplot tran1
let vout = vout_tr
let istep = istep_tr
write stb.raw vout istep
.endc
.end
