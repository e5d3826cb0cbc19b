VIN lockout: release and hold on a 40 mV/us VIN sweep
* ============================================================================
* lockout.sp: VIN lockout thresholds of the comparator block
* ============================================================================

.param vdd=1.8
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/pgcmp.spice
.include ../cells/bias.spice
.include ../cells/ea.spice

.param vref    = 0.6
.param t_sweep = 6u

* ----------------------------------------------------------------------------
* Supply and enable
* ----------------------------------------------------------------------------

* enable at 0.5 us, then VIN sweeps to 1.25 V and back at 40 mV/us
vvin   vin   0     pwl(0 {vdd} {t_sweep} {vdd} {t_sweep+14u} 1.25 {t_sweep+28u} {vdd})
vensrc ensrc 0     pwl(0 0 0.5u 0 0.505u {vdd})
ren    ensrc en    1k

* ----------------------------------------------------------------------------
* Reference current from the bias block, loaded by the amplifier
* ----------------------------------------------------------------------------

xbias  vin 0 en iea ib bias_ok bias
xea    vin 0 en en vref_a vref_a gate_a iea ea
vrefa  vref_a 0 {vref}
cgate  gate_a 0 1p
cok    bias_ok 0 5f

* ----------------------------------------------------------------------------
* Inputs, in regulation
* ----------------------------------------------------------------------------

vinn   rsrc  0     {vref}
rinn   rsrc  inn   10k
vinp   psrc  0     0.64
rinp   psrc  inp   7.5k

* ----------------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------------

xdut   vin 0 en inp inn out ib vin_ok ref_ok vin pgcmp
cvok   vin_ok 0 5f
crok   ref_ok 0 5f
cout   out   0     5f

.tran 2n 34u 0 5n
.save v(vin) v(vin_ok)

.control
set num_threads=1
run
let vhalf = v(vin) / 2

meas tran ok_before find v(vin_ok) at=5.9u
if ok_before lt 0.9
  echo "Error: vin_ok was not high before the VIN sweep"
  quit 1
end
meas tran t_uv_fall when v(vin_ok)=vhalf fall=1 from=6u to=20u
meas tran uvlo_fall_v find v(vin) at=t_uv_fall
meas tran t_uv_rise when v(vin_ok)=vhalf rise=1 from=20u to=34u
meas tran uvlo_rise_v find v(vin) at=t_uv_rise

print uvlo_fall_v uvlo_rise_v
rusage time
.endc
.end
