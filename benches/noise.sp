thrift-rail output noise at 1 mA
* ============================================================================
* noise.sp: small-signal output noise of the closed loop
* ============================================================================
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/thrift_rail.spice
.param vdd=1.8
.param iload=1m

vsup  vsup 0 dc {vdd} pwl(0 0 2u {vdd})
rsup  vsup vin 0.2
vrefs vrefs 0 dc 0.6 ac 1
rref  vrefs vref 5k
ren   vin bias_en 2k
rlen  vin loop_en 2k
cen   bias_en 0 5f
clen  loop_en 0 5f
iload vout 0 dc {iload} pwl(0 0 2u 0 4u {iload})

xdut  vin 0 vref bias_en loop_en vout pg_raw bias_ok vin_ok ref_ok thrift_rail
cpg   pg_raw 0 5f
cok   bias_ok 0 5f
cvok  vin_ok 0 5f
crok  ref_ok 0 5f

.control
set num_threads=1
save v(vout) v(xdut.xloop.gate)
tran 10n 20u
meas tran gate_tran find v(xdut.xloop.gate) at=19.9u

* .noise linearises around ngspice's own operating point, as the psrr bench's AC does
op
let gate_shift_mv = abs(v(xdut.xloop.gate) - tran1.gate_tran)*1e3
print gate_shift_mv
if gate_shift_mv gt 5
  echo "Error: the noise operating point is not the transient's (gate off by more than 5 mV)"
end

* the 5 kohm in series with the reference is the bench's, so its noise is left in;
* a save list leaves the noise analysis with nothing to write, so it is cleared
delete all
noise v(vout) vrefs dec 20 10 1meg
setplot noise1
write noise.raw onoise_spectrum
* dec 20 from 10 Hz puts 1 kHz at point 40 and 100 kHz at point 80
if abs(frequency[40]/1k - 1) gt 1e-6 or abs(frequency[80]/100k - 1) gt 1e-6
  echo "Error: the noise points are not at 1 kHz and 100 kHz"
end
let density_1k_nv = onoise_spectrum[40]*1e9
let density_100k_nv = onoise_spectrum[80]*1e9
print density_1k_nv density_100k_nv
setplot noise2
let total_uv = onoise_total*1e6
print total_uv
.endc
.end
