thrift-rail power-down: enable low after a wake, sequencer running
* ============================================================================
* pd.sp: VIN current and VOUT with enable low
* ============================================================================
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/thrift_rail.spice
.param vdd=1.8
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
* Sequencer
* ----------------------------------------------------------------------------
.include sequencer.spice

xdut  vin 0 vref bias_en loop_en vout pg_raw bias_ok vin_ok thrift_rail

.control
set num_threads=1
save v(vout) v(en) v(pg) i(vsup)
tran 5n 40u
meas tran v_on    avg v(vout) from=12u to=15u
meas tran isup    avg i(vsup) from=30u to=40u
meas tran vout_v  avg v(vout) from=35u to=40u
meas tran t_off   when v(vout)=0.01 fall=1 from=15u
let ipd_ua = -isup*1e6
let vout_mv = abs(vout_v)*1e3
let discharge_us = (t_off - 15u)*1e6
print ipd_ua vout_mv discharge_us
.endc
.end
