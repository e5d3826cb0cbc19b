thrift-rail power-good through load steps and VIN falls with 200 to 500 ns edges
* ============================================================================
* slew.sp: power-good on VOUT falls of 0.5 to 3 V/us
* ============================================================================
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/thrift_rail.spice
.param vdd=1.8
.option klu

* ----------------------------------------------------------------------------
* Supply and reference
* ----------------------------------------------------------------------------
* Wake at the corner's supply, load steps at 12, 22, 32, 42 and 52 us, then
* VIN lifted to 1.98 V in 5 us and dropped to 1.62 V in 200, 300 and 400 ns
* at 70, 85 and 100 us. VIN sits behind 0.5 ohm and VREF behind 10 kohm,
* above the other benches' 0.2 ohm and 5 kohm, because VREF sags while the
* amplifier's tail follows a falling VOUT and the sag delays power-good.
vsup  vsup 0 pwl(0 0 2u {vdd} 60u {vdd} 62u 1.62 63u 1.62 68u 1.98
+                70u 1.98 70.2u 1.62 78u 1.62 83u 1.98
+                85u 1.98 85.3u 1.62 93u 1.62 98u 1.98
+                100u 1.98 100.4u 1.62 108u 1.62)
rsup  vsup vin 0.5
vrefs vrefs 0 0.6
rref  vrefs vref 10k

* ----------------------------------------------------------------------------
* Load
* ----------------------------------------------------------------------------
* 0 to 2 mA in 200, 300, 400 and 500 ns and 0.1 to 2 mA in 200 ns, each
* released in 2 us, then 1 mA through the VIN falls
iload vout 0 pwl(0 0 12u 0 12.2u 2m 15u 2m 17u 0
+                22u 0 22.3u 2m 25u 2m 27u 0
+                32u 0 32.4u 2m 35u 2m 37u 0
+                42u 0 42.5u 2m 45u 2m 47u 0.1m
+                52u 0.1m 52.2u 2m 55u 2m 57u 1m 108u 1m)

* static enables, since the sequencer's PG only follows pg_raw down
ren   vin bias_en 2k
rlen  vin loop_en 2k
cen   bias_en 0 5f
clen  loop_en 0 5f

xdut  vin 0 vref bias_en loop_en vout pg_raw bias_ok vin_ok ref_ok thrift_rail
cpg   pg_raw 0 5f
cok   bias_ok 0 5f
cvok  vin_ok 0 5f
crok  ref_ok 0 5f

.control
set num_threads=1
save v(vout) v(vin) v(pg_raw)
tran 1n 108u 0 2n

* pg_raw against VIN/2, which moves through the VIN falls
let pg_high = v(pg_raw) - v(vin)/2

* Each event is judged from its crossings, since a lag of a nanosecond or
* two falls between time points: the lag of pg_raw's first fall behind
* VOUT's fall through 90 %, and the time from any rise of pg_raw after that
* fall until VOUT is back above 90 %, counted in full.
let false_high_ns = 0
foreach start 12 22 32 42 52 70 85 100
  let tstart = $start*1e-6
  let tbefore = tstart - 0.2e-6
  let tstop = tstart + 6e-6
  meas tran pg_before min pg_high from=$&tbefore to=$&tstart > /dev/null
  if pg_before le 0
    echo "Error: pg_raw was not high before the event at $start us"
  end
  meas tran dip min v(vout) from=$&tstart to=$&tstop > /dev/null
  let dip_v_$start = dip
  print dip_v_$start
  if dip lt 1.08
    meas tran t_90 when v(vout)=1.08 fall=1 from=$&tstart > /dev/null
    meas tran t_back when v(vout)=1.08 rise=1 from=$&t_90 > /dev/null
    meas tran t_pg when pg_high=0 fall=1 from=$&tstart > /dev/null
    meas tran t_rise when pg_high=0 rise=1 from=$&t_pg > /dev/null
    let lead_ns = (t_90 - t_pg)*1e9
    let lag_ns = (lead_ns lt 0)*abs(lead_ns)
    let t_high = (t_rise gt t_90)*t_rise + (t_rise le t_90)*t_90
    let again_ns = (t_back gt t_high)*(t_back - t_high)*1e9
    let late_ns = lag_ns + again_ns
    let lead_ns_$start = lead_ns
    print lead_ns_$start
    let false_high_ns = false_high_ns + late_ns
    echo "event at $start us: VOUT dip $&dip V, pg_raw low $&lead_ns ns before 90 %, high $&late_ns ns below 90 %"
  else
    echo "event at $start us: VOUT dip $&dip V, above 90 %"
  end
end
print false_high_ns
.endc
.end
