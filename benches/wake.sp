thrift-rail wake-up: whole circuit with the sequencer, 1 mA load
* ============================================================================
* wake.sp: enable step to regulated VOUT, logic running
* ============================================================================
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/thrift_rail.spice
.param vdd=1.8
.param iload=1m
.option reltol=1e-4

* ----------------------------------------------------------------------------
* Supply, reference and load
* ----------------------------------------------------------------------------
vsup  vsup 0 {vdd}
rsup  vsup vin 0.2
vrefs vrefs 0 0.6
rref  vrefs vref 5k
rload vout 0 {1.2/iload}

* ----------------------------------------------------------------------------
* Enable from the bench
* ----------------------------------------------------------------------------
ven   ens 0 pwl(0 0 1u 0 1.002u {vdd})
ren   ens en 1k
cen   en 0 5f

* ----------------------------------------------------------------------------
* Sequencer
* ----------------------------------------------------------------------------
.include sequencer.spice

* ----------------------------------------------------------------------------
* Macro
* ----------------------------------------------------------------------------
xdut  vin 0 vref bias_en loop_en vout pg_raw bias_ok vin_ok ref_ok thrift_rail

.control
set num_threads=1
save v(vout) v(vsup) v(en) v(bias_en) v(loop_en) v(bias_ok) v(pg) v(pg_raw) v(xdut.xloop.gate) i(vsup)
tran 5n 30u
* waveform for the datasheet
write wake.raw v(vout) v(en) v(bias_en) v(bias_ok) v(loop_en) v(pg) v(xdut.xloop.gate)

* settled value and the 2 % band
meas tran vout_v avg v(vout) from=26u to=30u
meas tran vin_v find v(vsup) at=30u
let half = vin_v/2
let band = abs(v(vout) - vout_v) - 0.02*vout_v
meas tran t_en    when v(en)=half rise=1
meas tran t_bias  when v(bias_en)=half rise=1
meas tran t_ok    when v(bias_ok)=half rise=1
meas tran t_loop  when v(loop_en)=half rise=1
meas tran t_band  when band=0 fall=last
meas tran t_90    when v(vout)=1.08 rise=1
meas tran t_pg    when v(pg)=half rise=1
meas tran pg_end  avg v(pg) from=28u to=30u

let wake_us = (t_band - t_en)*1e6
let slew_us = (t_90 - t_loop)*1e6
let bias_us = (t_ok - t_en)*1e6
let release_us = (t_loop - t_en)*1e6
let pg_us = (t_pg - t_en)*1e6
let pg_high = pg_end gt half
print wake_us slew_us bias_us release_us pg_us pg_high
.endc
.end
