thrift-rail power-good under a fast load step: 0 to 2 mA in 10 ns, VOUT unforced
* ============================================================================
* droop.sp: time that power-good stays high below 90 %
* ============================================================================
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/thrift_rail.spice
.param vdd=1.8

* ----------------------------------------------------------------------------
* Supply, reference and load step at 12 us
* ----------------------------------------------------------------------------
vsup  vsup 0 pwl(0 0 1u {vdd})
rsup  vsup vin 0.2
vrefs vrefs 0 0.6
rref  vrefs vref 5k
iload vout 0 pwl(0 0 12u 0 12.01u 2m)

* ----------------------------------------------------------------------------
* Enable
* ----------------------------------------------------------------------------
ven   ens 0 pwl(0 0 1.5u 0 1.502u {vdd})
ren   ens en 1k
cen   en 0 5f

* ----------------------------------------------------------------------------
* Sequencer
* ----------------------------------------------------------------------------
.include sequencer.spice

xdut  vin 0 vref bias_en loop_en vout pg_raw bias_ok vin_ok thrift_rail

.control
set num_threads=1
save v(vout) v(vin) v(pg) v(pg_raw)
tran 1n 20u
meas tran vin_op find v(vin) at=11.9u
let half = vin_op/2
meas tran pg_before avg v(pg) from=11u to=12u
if pg_before lt half
  echo "Error: power-good was not high before the load step"
end
let false_high = (v(pg) gt half) * (v(vout) lt 1.08)
meas tran false_high_s integ false_high from=1.5u to=20u
meas tran vout_dip min v(vout) from=12u to=20u
let false_high_ns = false_high_s*1e9
print false_high_ns vout_dip
.endc
.end
