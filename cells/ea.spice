* ============================================================================
* ea.spice: PMOS-input folded-cascode error amplifier
* ============================================================================

.subckt ea vin vss bias_en loop_en inp inn out ib

* ----------------------------------------------------------------------------
* Enable buffer
* ----------------------------------------------------------------------------
xmi1p en_b bias_en vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmi1n en_b bias_en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmi2p en en_b vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmi2n en en_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmi3p len_b loop_en vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmi3n len_b loop_en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ----------------------------------------------------------------------------
* Reference and bias legs
* ----------------------------------------------------------------------------
* ib diode, 4 uA from the bias block, at the tail's current density; every
* leg of this mirror is 1 um long so that the tail can be wide and short
xmpr  ib   ib   vin vin sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
* tail, 2.5x the reference (10 uA, 5 uA a side); W/L of 40 keeps about
* 100 mV of Vsd over Vdsat under the pair at ss, -40 C, 1.62 V, low R
xmpt  tail ib   vin vin sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
* sink bias leg, 4 uA, diode sized like the sinks
xmpb1 vbn  ib   vin vin sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmnb1 vbn  vbn  vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
* NMOS cascode gate, 2 uA in a long narrow diode, so the sinks keep at least
* 80 mV over Vdsat at every corner and crossing
xmpb2 vcn  ib   vin vin sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmnc  vcn  vcn  vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
* PMOS cascode gate, 2 uA; xmnb2 at the length of xmnb1 so the ratio holds
* over corners, and a narrow diode that leaves the top mirror about 100 mV at
* ss, -40 C
xmnb2 vcp  vbn  vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpc  vcp  vcp  vin vin sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ----------------------------------------------------------------------------
* Input pair
* ----------------------------------------------------------------------------
* 120 um^2 a device for about 2 mV offset sigma; LVT and W/L of 7.5 keep the
* common source low enough for the tail at ss, -40 C
xmin  fl   inn  tail vin sky130_fd_pr__pfet_01v8_lvt w=30 l=4 nf=2 ad=4.35 as=4.35 pd=31.16 ps=31.16
xmip  fr   inp  tail vin sky130_fd_pr__pfet_01v8_lvt w=30 l=4 nf=2 ad=4.35 as=4.35 pd=31.16 ps=31.16

* ----------------------------------------------------------------------------
* Folded cascode
* ----------------------------------------------------------------------------
* sinks, 9 uA each: 5 uA from the pair and 4 uA for the output branches
* 144 um^2 each, because their mismatch reaches the input at gm_sink/gm_pair
xmn1  fl   vbn  vss vss sky130_fd_pr__nfet_01v8 w=18 l=8 ad=5.22 as=5.22 pd=36.58 ps=36.58
xmn2  fr   vbn  vss vss sky130_fd_pr__nfet_01v8 w=18 l=8 ad=5.22 as=5.22 pd=36.58 ps=36.58
* NMOS cascodes, wide for a low gate drive and a low output floor
xmn3  dl   vcn  fl  vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmn4  out  vcn  fr  vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
* low-voltage cascode mirror on top, 72 um^2 a device for matching, W/L of 8
* for headroom at ss, -40 C
xmp3  pl   dl   vin vin sky130_fd_pr__pfet_01v8 w=24 l=3 ad=6.96 as=6.96 pd=48.58 ps=48.58
xmp4  pr   dl   vin vin sky130_fd_pr__pfet_01v8 w=24 l=3 ad=6.96 as=6.96 pd=48.58 ps=48.58
xmp5  dl   vcp  pl  vin sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmp6  out  vcp  pr  vin sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ----------------------------------------------------------------------------
* Power-down
* ----------------------------------------------------------------------------
* PMOS gates to VIN and NMOS gates to ground, so the output floats for the gate clamp
xmsp1 ib   en   vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsp2 dl   en   vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsp3 vcp  en   vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsn1 vbn  en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsn2 vcn  en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* With loop_en low the NMOS cascodes are cut off, so the output stops sinking
* and the pass block's clamp holds the gate at VIN even on a low supply.
xmsn3 vcn  len_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends ea
