thrift-rail power-good through small fast load steps that keep VOUT above its falling point
* ============================================================================
* ride.sp: power-good held through 10 ns steps of 0.2 and 0.3 mA
* ============================================================================
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/thrift_rail.spice
.param vdd=1.8

* ----------------------------------------------------------------------------
* Supply, reference and load steps
* ----------------------------------------------------------------------------
* 0 to 0.2 mA at 10 us and 0.1 to 0.4 mA at 20 us must leave power-good high
vsup  vsup 0 {vdd}
rsup  vsup vin 0.2
vrefs vrefs 0 0.6
rref  vrefs vref 5k
iload vout 0 pwl(0 0 10u 0 10.01u 0.2m 16u 0.2m 17u 0.1m 20u 0.1m 20.01u 0.4m)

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
save v(vout) v(vin) v(pg) v(pg_raw)

* steps of up to 20 ns, since the clock's edges set the step almost everywhere
tran 10n 26u 0 20n
meas tran vin_op find v(vin) at=9.9u
let half = vin_op/2
meas tran pg_before avg v(pg) from=9.5u to=10u
if pg_before lt half
  echo "Error: power-good was not high before the load steps"
end

* Power-good low through the small steps. A step whose dip reaches the
* falling point (91 % at the slowest seed) is not one power-good must ride.
* pg_raw is checked as well, because a glitch shorter than the logic's 1 ns
* step can pass d_cosim unseen and would still clear power-good in the kit
* cells.
let pg_low = v(pg) lt half
let raw_low = v(pg_raw) lt half
let false_low_ns = 0
foreach start 10 20
  let tstart = $start*1e-6
  let tstop = tstart + 6e-6
  meas tran dip min v(vout) from=$&tstart to=$&tstop > /dev/null
  meas tran low_s integ pg_low from=$&tstart to=$&tstop > /dev/null
  meas tran raw_low_s integ raw_low from=$&tstart to=$&tstop > /dev/null
  echo "step at $start us: VOUT dip $&dip V, power-good low $&low_s s, pg_raw low $&raw_low_s s"
  if dip lt 1.092
    echo "Error: the step at $start us took VOUT below the falling point"
  end
  if raw_low_s gt 0 & low_s eq 0
    echo "Error: pg_raw fell in the step at $start us while the logic model held power-good"
  end
  let false_low_ns = false_low_ns + low_s*1e9
end
print false_low_ns
.endc
.end
