model run: amplifier output current against input and gate voltage
* ============================================================================
* ea.sp: sink, source, gm and supply current, output held by a source
* ============================================================================
.include header.spice
.include cells.spice

vsup  vsup  0     {vdd}
vmea  vsup  vine  0
vens  ensrc 0     pwl(0 0 1u 0 1.005u {vdd})
ren   ensrc en    1k
xbias vsup 0 en iea icmp ok bias
cok   ok    0     5f
xcmp  vsup 0 en vref vref pgl dcmp vokl rokl vsup pgcmp
vmcmp dcmp  icmp  0
cpgl  pgl   0     5f

vref  vrefs 0     0.6
rref  vrefs vref  5k

* feedback input: low (sink) to 14 us, high (source) to 20 us, then
* 5 mV either side of the reference
vinn  inns  0     pwl(0 0 14u 0 14.01u 1.2 20u 1.2 20.01u 0.595 25u 0.595 25.01u 0.605)
rinn  inns  inn   1k

* gate held: VIN - 0.4 V at 6 us, ramped down to VIN - 1.0 V at 12 us,
* VIN - 0.8 V from 14 us and VIN - 0.9 V from 20 us
vout  outs  0     pwl(0 {vdd-0.4} 6u {vdd-0.4} 12u {vdd-1.0} 13.9u {vdd-1.0} 14u {vdd-0.8}
+                     19.9u {vdd-0.8} 20u {vdd-0.9})
xea   vine 0 en en vref inn outs iea ea

.control
set num_threads=1
option method=gear
save i(vout) i(vmea) v(outs)
tran 5n 30u 0 10n
meas tran sink_hi  avg i(vout) from=5.5u  to=6u
meas tran sink_lo  avg i(vout) from=13u   to=13.8u
meas tran source   avg i(vout) from=19u   to=19.8u
meas tran i_low    avg i(vout) from=24u   to=24.9u
meas tran i_high   avg i(vout) from=29u   to=29.9u
meas tran i_supply avg i(vmea) from=24u   to=24.9u
meas tran i_off    avg i(vmea) from=0.2u  to=0.9u
meas tran v_hi     find v(outs) at=6u
meas tran v_lo     find v(outs) at=13u
* i(vout) flows into the source's + terminal, out of the amplifier
let ea_sink_hi_a = -sink_hi
let ea_sink_lo_a = -sink_lo
let ea_source_a  = source
let ea_gm_s      = abs(i_low - i_high)/0.01
let ea_vhi_v     = v_hi
let ea_vlo_v     = v_lo
let i_ea_a       = i_supply
let i_ea_off_a   = i_off
print ea_sink_hi_a ea_sink_lo_a ea_source_a ea_gm_s ea_vhi_v ea_vlo_v i_ea_a i_ea_off_a
.endc
.end
