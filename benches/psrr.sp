thrift-rail supply rejection at 1 mA
* ============================================================================
* psrr.sp: AC on VIN, operating point checked against a transient
* ============================================================================
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/thrift_rail.spice
.param vdd=1.8
.param iload=1m

vsup  vsup 0 dc {vdd} pwl(0 0 2u {vdd}) ac 1
rsup  vsup vin 0.2
vrefs vrefs 0 0.6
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
save v(vout) v(vin) v(xdut.xloop.gate)
tran 10n 20u
meas tran gate_tran find v(xdut.xloop.gate) at=19.9u

* the AC analysis linearises around ngspice's own operating point, so it
* must land on the transient's state
op
let gate_shift_mv = abs(v(xdut.xloop.gate) - tran1.gate_tran)*1e3
print gate_shift_mv
if gate_shift_mv gt 5
  echo "Error: the AC operating point is not the transient's (gate off by more than 5 mV)"
end

ac dec 20 10 100meg
* response for the datasheet
write psrr.raw v(vout) v(vin)
let rejection = -db(v(vout)/v(vin))
meas ac psrr_db find rejection at=100k
meas ac psrr_1k_db find rejection at=1k
meas ac psrr_1meg_db find rejection at=1meg
.endc
.end
