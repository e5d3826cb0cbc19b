thrift-rail power-down: enable low after a wake, sequencer as kit cells
* ============================================================================
* pd.sp: VIN current and VOUT with enable low
* ============================================================================
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/thrift_rail.spice
.param vdd=1.8
* KLU solves this deck faster than the default solver, with the same figures
.option klu
.param iload=1m

* ----------------------------------------------------------------------------
* Supply, reference and load
* ----------------------------------------------------------------------------
vsup  vsup 0 {vdd}
rsup  vsup vin 0.2
vrefs vrefs 0 0.6
rref  vrefs vref 5k
rload vout 0 {1.2/iload}

* ----------------------------------------------------------------------------
* Enable: wake at 1 us, power down at 15 us
* ----------------------------------------------------------------------------
ven   ens 0 pwl(0 0 1u 0 1.002u {vdd} 15u {vdd} 15.002u 0)
ren   ens en 1k
cen   en 0 5f

* ----------------------------------------------------------------------------
* Sequencer as kit cells on VIN
* ----------------------------------------------------------------------------
* signoff swaps the kit's netlist for the cells extracted from the kit's
* layout, which carry the junctions that the netlist leaves out.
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
save v(vin) v(vout) v(en) v(pg) v(loop_en) i(vsup)
tran 5n 40u
* waveform for the datasheet
write pd.raw v(vout) v(en) v(pg) v(loop_en)

* wake
meas tran v_on    avg v(vout) from=12u to=15u
meas tran vin_on  find v(vin) at=14.9u
meas tran pg_on   find v(pg) at=14.9u

* power-down
meas tran isup    avg i(vsup) from=30u to=40u
meas tran vout_v  avg v(vout) from=35u to=40u
meas tran t_off   when v(vout)=0.01 fall=1 from=15u
meas tran loop_off find v(loop_en) at=30u

let ipd_ua = -isup*1e6
let vout_mv = abs(vout_v)*1e3
let discharge_us = (t_off - 15u)*1e6
print v_on ipd_ua vout_mv discharge_us

* A logic that never woke the loop would draw less in power-down, so the run
* is refused unless VOUT regulated and power-good rose before enable fell.
if v_on < 1.164 | v_on > 1.236 | pg_on < vin_on/2
  echo "Error: the sequencer did not wake the loop (v_on = $&v_on V, pg = $&pg_on V)"
end
if loop_off > 0.1
  echo "Error: loop_en still high in power-down ($&loop_off V)"
end
.endc
.end
