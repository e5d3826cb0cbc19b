thrift-rail current limit: onset on slow load ramps, limited current into 0.1, 10 and 100 ohm shorts
* ============================================================================
* ilim.sp: onset and limited current of the pass block's current limit
* ============================================================================
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/thrift_rail.spice
.param vdd=1.8
.param vlow=1.62

* ----------------------------------------------------------------------------
* Supply, reference and enables
* ----------------------------------------------------------------------------
* the corner's supply, 1.62 V for the second ramp, then back for the shorts
vsup  vsup 0 pwl(0 0 2u {vdd} 41u {vdd} 42u {vlow} 79u {vlow} 80u {vdd})
rsup  vsup vin 0.2
vrefs vrefs 0 0.6
rref  vrefs vref 5k
ren   vin bias_en 2k
rlen  vin loop_en 2k
cen   bias_en 0 5f
clen  loop_en 0 5f

* ----------------------------------------------------------------------------
* Load ramps of 0.25 mA/us from 1 to 8 mA
* ----------------------------------------------------------------------------
* The load folds back below 0.3 V, so that it cannot drive VOUT negative
* once the limit holds the pass current.
vramp ramp 0 pwl(0 0 8u 0 10u 1m 11u 1m 39u 8m 39.25u 0 46u 0 48u 1m 49u 1m 77u 8m 77.25u 0)
bload vout 0 i = v(ramp)*min(1, max(v(vout), 0)/0.3)

* ----------------------------------------------------------------------------
* Shorts through 0.1, 10 and 100 ohm, 6 us each
* ----------------------------------------------------------------------------
vsc1  sc1 0 pwl(0 0 83u 0 83.001u 1 89u 1 89.001u 0)
vsc2  sc2 0 pwl(0 0 93u 0 93.001u 1 99u 1 99.001u 0)
vsc3  sc3 0 pwl(0 0 103u 0 103.001u 1 109u 1 109.001u 0)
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
save v(vout) v(ramp) i(vsup)
tran 20n 109u
let ivin = -i(vsup)

* quiescent current and VOUT before the first ramp
meas tran iq     avg ivin from=7u to=8u
meas tran vout_v avg v(vout) from=7u to=8u
if vout_v lt 1.164
  echo "Error: VOUT has not settled before the first ramp"
end

* onset: the load that takes VOUT 1 % below its level at no load
meas tran v_corner avg v(vout) from=7u to=8u
meas tran v_low    avg v(vout) from=45u to=46u
let trip_corner = v_corner - 0.012
let trip_low = v_low - 0.012
meas tran t_corner when v(vout)=trip_corner fall=1 from=11u to=39.25u
meas tran t_low    when v(vout)=trip_low fall=1 from=49u to=77.25u
meas tran load_corner find v(ramp) at=t_corner
meas tran load_low    find v(ramp) at=t_low
let onset_corner_ma = load_corner*1e3
let onset_low_ma = load_low*1e3
let onset_ma = min(onset_corner_ma, onset_low_ma)

* limited current, settled over the last 3 us of each short
meas tran i_short     avg ivin from=86u to=89u
meas tran i_short_max max ivin from=86u to=89u
meas tran i_short_min min ivin from=86u to=89u
meas tran i_10        avg ivin from=96u to=99u
meas tran i_10_max    max ivin from=96u to=99u
meas tran i_10_min    min ivin from=96u to=99u
meas tran i_100       avg ivin from=106u to=109u
meas tran i_100_max   max ivin from=106u to=109u
meas tran i_100_min   min ivin from=106u to=109u
meas tran v_100       avg v(vout) from=106u to=109u
let limit_short_ma = (i_short - iq)*1e3
let limit_10ohm_ma = (i_10 - iq)*1e3
let limit_100ohm_ma = (i_100 - iq)*1e3

* A limit loop that oscillates leaves a ripple on the VIN current.
let ripple_short = (i_short_max - i_short_min)/(i_short - iq)
let ripple_10 = (i_10_max - i_10_min)/(i_10 - iq)
let ripple_100 = (i_100_max - i_100_min)/(i_100 - iq)
compose ripples values $&ripple_short $&ripple_10 $&ripple_100
let ripple_pct = vecmax(ripples)*100

* highest current in the first microsecond of each short
meas tran peak_short max ivin from=83u to=84u
meas tran peak_10    max ivin from=93u to=94u
meas tran peak_100   max ivin from=103u to=104u
compose peaks values $&peak_short $&peak_10 $&peak_100
let limit_peak_ma = (vecmax(peaks) - iq)*1e3

let iq_ua = iq*1e6
print iq_ua vout_v onset_corner_ma onset_low_ma onset_ma
print limit_short_ma limit_10ohm_ma limit_100ohm_ma v_100 ripple_pct limit_peak_ma
.endc
.end
