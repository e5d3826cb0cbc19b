thrift-rail power-good through fast load steps that take VOUT below 90 %, sequencer as kit cells
* ============================================================================
* droop.sp: power-good fall on 10 ns load steps, VOUT unforced
* ============================================================================
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/thrift_rail.spice
.param vdd=1.8
* KLU solves this deck about a third faster than the default solver. It breaks
* .noise, so it stays out of the noise bench.
.option klu

* ----------------------------------------------------------------------------
* Supply, reference and load steps
* ----------------------------------------------------------------------------
* 0 to 2 mA at 10 us takes VOUT below 90 %, and 0.1 to 1 mA at 18 us takes
* it close to 90 %. Power-good must be low before VOUT gets below 90 %.
vsup  vsup 0 {vdd}
rsup  vsup vin 0.2
vrefs vrefs 0 0.6
rref  vrefs vref 5k
iload vout 0 pwl(0 0 10u 0 10.01u 2m 13u 2m 15u 0.1m 18u 0.1m 18.01u 1m)

* ----------------------------------------------------------------------------
* Enable
* ----------------------------------------------------------------------------
ven   ens 0 pwl(0 0 0.3u 0 0.302u {vdd})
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
save v(vout) v(vin) v(pg)

* Steps of at most 2 ns: power-good leads VOUT's crossing of 90 % by about
* 0.2 ns at ss_cold, and a 10 ns limit overstates that lead by a third.
tran 1n 21u 0 2n
meas tran vin_op find v(vin) at=9.9u
let half = vin_op/2

* power-good must be high before each step
foreach start 10 18
  let tstart = $start*1e-6
  let tbefore = tstart - 0.5e-6
  meas tran pg_before avg v(pg) from=$&tbefore to=$&tstart > /dev/null
  if pg_before lt half
    echo "Error: power-good was not high before the step at $start us"
  end
end

* power-good high while VOUT is below 90 %
let false_high = (v(pg) gt half) * (v(vout) lt 1.08)
meas tran false_high_s integ false_high from=0.3u to=21u
let false_high_ns = false_high_s*1e9

* lead of power-good's fall over VOUT's crossing of 90 %
if false_high_ns eq 0
  foreach start 10 18
    let tstart = $start*1e-6
    let tstop = tstart + 3e-6
    meas tran dip min v(vout) from=$&tstart to=$&tstop > /dev/null
    if dip lt 1.08
      meas tran t_pg_fall when v(pg)=half fall=1 from=$&tstart > /dev/null
      meas tran t_90 when v(vout)=1.08 fall=1 from=$&tstart > /dev/null
      let lead_ns = (t_90 - t_pg_fall)*1e9
      echo "step at $start us: VOUT dip $&dip V, power-good low $&lead_ns ns before 90 %"
    else
      echo "step at $start us: VOUT dip $&dip V"
    end
  end
end

meas tran vout_dip min v(vout) from=10u to=13u
print false_high_ns vout_dip
.endc
.end
