* ============================================================================
* pass.spice: PMOS pass device, current limit, gate clamp and pull-down
* ============================================================================

.subckt pass vin vss gate vout loop_en ilim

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

* ----------------------------------------------------------------------------
* Current limit
* ----------------------------------------------------------------------------
* Sense slice, 1/112 of the pass width. It is 5 um wide because a 1 um slice
* carries 1.7 to 1.9 times its share of the current.
xms   sense gate  vin   vin sky130_fd_pr__pfet_01v8 w=5 l=0.25 ad=1.45 as=1.45 pd=10.58 ps=10.58

* sense sink and its copy, 24:1, for a limit near 7 mA at tt
xmsd  sense sense vss   vss sky130_fd_pr__nfet_01v8 w=48 l=2 nf=24 ad=6.96 as=7.54 pd=54.96 ps=59.54
xmsk  ilim  sense vss   vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ilim carries 2 uA from the comparator's bias mirror. Below the limit the
* copy sinks less, ilim sits at VIN and the pull-up is off. Above it the
* surplus runs through the diode and is mirrored 20 times onto the gate,
* with equal finger widths because narrow PMOS fingers carry more per um.
xmod  ilim  ilim  vin   vin sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpu  gate  ilim  vin   vin sky130_fd_pr__pfet_01v8 w=40 l=1 nf=20 ad=5.8 as=6.38 pd=45.8 ps=50.38

.ends pass
