thrift-rail output short: 20 us through 0.1 ohm at 1 mA, release, then shorts through 10 and 100 ohm
* ============================================================================
* short.sp: short-circuit current, recovery, power-good and release peaks
* ============================================================================
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/thrift_rail.spice
.param vdd=1.8

* ----------------------------------------------------------------------------
* Supply, reference, enables and load
* ----------------------------------------------------------------------------
vsup  vsup 0 pwl(0 0 2u {vdd})
rsup  vsup vin 0.2
vrefs vrefs 0 0.6
rref  vrefs vref 5k
ren   vin bias_en 2k
rlen  vin loop_en 2k
cen   bias_en 0 5f
clen  loop_en 0 5f
rload vout 0 1.2k

* ----------------------------------------------------------------------------
* Shorts: 0.1 ohm from 10 to 30 us, 10 ohm from 55 to 65 us, 100 ohm from 75 to 85 us
* ----------------------------------------------------------------------------
* The corners every 2 ns after each edge hold the time step down while
* power-good falls, because the lag is only a few ns.
vsc1  sc1 0 pwl(0 0 10u 0 10.001u 1
+ 10002n 1 10004n 1 10006n 1 10008n 1 10010n 1 10012n 1 10014n 1 10016n 1 10018n 1 10020n 1
+ 30u 1 30.001u 0)
vsc2  sc2 0 pwl(0 0 55u 0 55.001u 1
+ 55002n 1 55004n 1 55006n 1 55008n 1 55010n 1 55012n 1 55014n 1 55016n 1 55018n 1 55020n 1
+ 65u 1 65.001u 0)
vsc3  sc3 0 pwl(0 0 75u 0 75.001u 1
+ 75002n 1 75004n 1 75006n 1 75008n 1 75010n 1 75012n 1 75014n 1 75016n 1 75018n 1 75020n 1
+ 85u 1 85.001u 0)
ssc1  vout nsc1 sc1 0 short_switch
ssc2  vout nsc2 sc2 0 short_switch
ssc3  vout nsc3 sc3 0 short_switch
rsc1  nsc1 0 0.1
rsc2  nsc2 0 10
rsc3  nsc3 0 100
.model short_switch sw(vt=0.5 vh=0.1 ron=0.01 roff=1g)

xdut  vin 0 vref bias_en loop_en vout pg_raw bias_ok vin_ok ref_ok thrift_rail
cpg   pg_raw 0 5f
cok   bias_ok 0 5f
cvok  vin_ok 0 5f
crok  ref_ok 0 5f

.control
set num_threads=1
save v(vout) v(vin) v(pg_raw) i(vsup)
tran 20n 95u
let ivin = -i(vsup)

* regulating at 1 mA with power-good high before the short
meas tran vout_v avg v(vout) from=8u to=10u
meas tran ivin_on avg ivin from=8u to=10u
meas tran vin_on find v(vin) at=9.9u
meas tran pg_on find v(pg_raw) at=9.9u
let half = vin_on/2
if vout_v lt 1.164 | pg_on lt half
  echo "Error: not regulating with power-good high before the short (VOUT $&vout_v V)"
end
let iq = ivin_on - vout_v/1.2k

* short-circuit current over the second half of the short
meas tran ivin_short avg ivin from=20u to=30u
let isc_ma = (ivin_short - iq)*1e3

* power-good against VOUT crossing 90 % as each short is applied
meas tran t_cross   when v(vout)=1.08 fall=1 from=10u
meas tran t_pg      when v(pg_raw)=half fall=1 from=10u
meas tran t_cross10 when v(vout)=1.08 fall=1 from=55u
meas tran t_pg10    when v(pg_raw)=half fall=1 from=55u
meas tran t_cross100 when v(vout)=1.08 fall=1 from=75u
meas tran t_pg100   when v(pg_raw)=half fall=1 from=75u
let lag = (t_pg - t_cross)*1e9
let lag10 = (t_pg10 - t_cross10)*1e9
let lag100 = (t_pg100 - t_cross100)*1e9
compose lags values $&lag $&lag10 $&lag100
* power-good falling before VOUT crosses counts as no lag
let pg_lag_ns = max(vecmax(lags), 0)

* power-good high below 90 %, from 10 ns after each crossing to the next short
let below = (v(pg_raw) gt half)*(v(vout) lt 1.08)
meas tran high1 integ below from=$&t_cross+10n to=55u
meas tran high2 integ below from=$&t_cross10+10n to=75u
meas tran high3 integ below from=$&t_cross100+10n to=95u
let false_high_ns = (high1 + high2 + high3)*1e9

* recovery: last moment outside 3 % within 25 us of the release
let late = time*(abs(v(vout) - 1.2) gt 0.036)*(time gt 30u)*(time lt 55u)
let recover_us = (vecmax(late) - 30u)*1e6

* release peaks
meas tran peak_v     max v(vout) from=30u to=55u
meas tran peak_10_v  max v(vout) from=65u to=75u
meas tran peak_100_v max v(vout) from=85u to=95u

let iq_ua = iq*1e6
print vout_v iq_ua isc_ma pg_lag_ns lag lag10 lag100 false_high_ns recover_us peak_v peak_10_v peak_100_v
.endc
.end
