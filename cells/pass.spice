* ============================================================================
* pass.spice: PMOS pass device, gate clamp and output pull-down
* ============================================================================

.subckt pass vin vss gate vout loop_en

* ----------------------------------------------------------------------------
* Enable buffer
* ----------------------------------------------------------------------------
xmi1p len_b loop_en vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmi1n len_b loop_en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmi2p len   len_b   vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmi2n len   len_b   vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ----------------------------------------------------------------------------
* Pass device
* ----------------------------------------------------------------------------
* 56 fingers of 10 um: 3.6 mA at ss, -40 C, VIN 1.62 V, Vsd 0.42 V, Vsg 1.25 V
* L=0.25 rather than 0.15 to hold off-leakage at ff, 85 C, 1.98 V
xmp   vout gate vin vin sky130_fd_pr__pfet_01v8 w=560 l=0.25 nf=56 ad=78.4 as=81.2 pd=575.7 ps=596.2

* ----------------------------------------------------------------------------
* Off state
* ----------------------------------------------------------------------------
* gate clamp, stiff against the amplifier's 10 uA output current
xmcl  gate len  vin vin sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
* VOUT pull-down, discharges 200 pF from 1.2 V in about 2 us
xmpd  vout len_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends pass
