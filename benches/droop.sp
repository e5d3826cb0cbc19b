thrift-rail power-good under fast load steps: small steps that must keep it, 0 to 2 mA that must drop it
* ============================================================================
* droop.sp: power-good through 10 ns load steps, VOUT unforced
* ============================================================================
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/thrift_rail.spice
.param vdd=1.8

* ----------------------------------------------------------------------------
* Supply, reference and load steps
* ----------------------------------------------------------------------------
* 0 to 0.2 mA at 14 us and 0.1 to 0.4 mA at 24 us must leave power-good
* high; 0.1 to 1 mA at 34 us and 0 to 2 mA at 46 us take VOUT below 90 %,
* and power-good must be low before it gets there
vsup  vsup 0 pwl(0 0 1u {vdd})
rsup  vsup vin 0.2
vrefs vrefs 0 0.6
rref  vrefs vref 5k
iload vout 0 pwl(0 0 14u 0 14.01u 0.2m 20u 0.2m 21u 0.1m 24u 0.1m 24.01u 0.4m
+                30u 0.4m 31u 0.1m 34u 0.1m 34.01u 1m 40u 1m 42u 0 46u 0 46.01u 2m)

* ----------------------------------------------------------------------------
* Enable
* ----------------------------------------------------------------------------
ven   ens 0 pwl(0 0 1.5u 0 1.502u {vdd})
ren   ens en 1k
cen   en 0 5f

* ----------------------------------------------------------------------------
* Sequencer
* ----------------------------------------------------------------------------
* Sequencer as kit cells on VIN: power-good's fall on a 10 ns step is a
* matter of a nanosecond, and d_cosim's Icarus path, in steps of 1 ns, adds
* about 2.6 ns to it. signoff swaps the kit's netlist for the cells extracted
* from the kit's layout.
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../build/thrift_rail_seq.spice

vclk  clks 0 pulse(0 {vdd} 20n 2n 2n 48n 100n)
rclk  clks clk 1k
cclk  clk 0 5f

xseq  vin 0 clk en bias_ok vin_ok ref_ok pg_raw bias_en loop_en pg thrift_rail_seq
cpg   pg 0 5f

xdut  vin 0 vref bias_en loop_en vout pg_raw bias_ok vin_ok ref_ok thrift_rail

.control
set num_threads=1

* ngspice sets trtol=1 by itself only when an XSPICE device is present. At
* the default of 7 a step can straddle a clock edge and the flops settle in
* the wrong state.
option trtol=1
save v(vout) v(vin) v(pg) v(pg_raw)
tran 1n 52u
meas tran vin_op find v(vin) at=13.9u
let half = vin_op/2
meas tran pg_before avg v(pg) from=13u to=14u
if pg_before lt half
  echo "Error: power-good was not high before the load steps"
end

* power-good high while VOUT is below 90 %
let false_high = (v(pg) gt half) * (v(vout) lt 1.08)
meas tran false_high_s integ false_high from=1.5u to=52u
let false_high_ns = false_high_s*1e9

* Power-good low through the small steps. A step whose dip reaches the
* falling point (91 % at the slowest seed) is not one power-good must ride.
let pg_low = v(pg) lt half
let false_low_ns = 0
foreach start 14 24
  let tstart = $start*1e-6
  let tstop = tstart + 6e-6
  meas tran dip min v(vout) from=$&tstart to=$&tstop > /dev/null
  meas tran low_s integ pg_low from=$&tstart to=$&tstop > /dev/null
  echo "step at $start us: VOUT dip $&dip V, power-good low $&low_s s"
  if dip lt 1.092
    echo "Error: the step at $start us took VOUT below the falling point"
  end
  let false_low_ns = false_low_ns + low_s*1e9
end

meas tran vout_dip min v(vout) from=46u to=52u
print false_high_ns false_low_ns vout_dip
.endc
.end
