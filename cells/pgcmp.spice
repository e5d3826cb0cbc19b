* ============================================================================
* pgcmp.spice: power-good comparator, VIN lockout and reference detector
* ============================================================================

.subckt pgcmp vin vss bias_en inp inn out ib vin_ok ref_ok ilim

* ----------------------------------------------------------------------------
* Enable
* ----------------------------------------------------------------------------

* enable inverters, enb high while off
xmi1p enb   bias_en vin vin sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmi1n enb   bias_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmi2p en    enb     vin vin sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmi2n en    enb     vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* power-down clamps
xmoff ib    en      vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmd2  d2    enb     vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmo2  o2    en      vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* Bias mirror
* ----------------------------------------------------------------------------

* unit of 0.5 uA, repeated so every ratio is exact
* LVT diode keeps ib high enough for the bias block's sink at ss, -40 C
xmdio1 ib   ib      vin vin sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmdio2 ib   ib      vin vin sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* tail, 12 uA: the pair's gm sets the delay on slow falls of VOUT
xmt1  cs    ib      vin vin sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt2  cs    ib      vin vin sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt3  cs    ib      vin vin sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt4  cs    ib      vin vin sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt5  cs    ib      vin vin sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt6  cs    ib      vin vin sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt7  cs    ib      vin vin sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt8  cs    ib      vin vin sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt9  cs    ib      vin vin sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt10 cs    ib      vin vin sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt11 cs    ib      vin vin sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt12 cs    ib      vin vin sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt13 cs    ib      vin vin sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt14 cs    ib      vin vin sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt15 cs    ib      vin vin sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt16 cs    ib      vin vin sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt17 cs    ib      vin vin sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt18 cs    ib      vin vin sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt19 cs    ib      vin vin sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt20 cs    ib      vin vin sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt21 cs    ib      vin vin sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt22 cs    ib      vin vin sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt23 cs    ib      vin vin sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt24 cs    ib      vin vin sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* second stage load, 6 uA, to slew o2 to the output gate within a few ns
xmgp1 o2    ib      vin vin sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmgp2 o2    ib      vin vin sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmgp3 o2    ib      vin vin sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmgp4 o2    ib      vin vin sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmgp5 o2    ib      vin vin sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmgp6 o2    ib      vin vin sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmgp7 o2    ib      vin vin sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmgp8 o2    ib      vin vin sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmgp9 o2    ib      vin vin sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmgp10 o2   ib      vin vin sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmgp11 o2   ib      vin vin sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmgp12 o2   ib      vin vin sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* current limit reference for the pass block, 2 uA
xmil1 ilim  ib      vin vin sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmil2 ilim  ib      vin vin sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmil3 ilim  ib      vin vin sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmil4 ilim  ib      vin vin sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ----------------------------------------------------------------------------
* Input stage
* ----------------------------------------------------------------------------

* LVT pair, 120 um^2 a device for an offset sigma under 2 mV, bulk on the common source
xmp   d1    inp     cs  cs  sky130_fd_pr__pfet_01v8_lvt w=40 l=3 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16
xmn   d2    inn     cs  cs  sky130_fd_pr__pfet_01v8_lvt w=40 l=3 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16

* mirror load, three long units a side so its mismatch adds little to the offset;
* each carries 2 uA at the pair's balance
xmla1 d1    d1      vss vss sky130_fd_pr__nfet_01v8 w=2.8 l=8 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18
xmla2 d1    d1      vss vss sky130_fd_pr__nfet_01v8 w=2.8 l=8 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18
xmla3 d1    d1      vss vss sky130_fd_pr__nfet_01v8 w=2.8 l=8 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18
xmlb1 d2    d1      vss vss sky130_fd_pr__nfet_01v8 w=2.8 l=8 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18
xmlb2 d2    d1      vss vss sky130_fd_pr__nfet_01v8 w=2.8 l=8 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18
xmlb3 d2    d1      vss vss sky130_fd_pr__nfet_01v8 w=2.8 l=8 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18

* second stage at the load's current density, so it trips with d2 at the level of d1
* (shorter than a load unit to keep d2 light)
xmg   o2    d2      vss vss sky130_fd_pr__nfet_01v8 w=1.9 l=1.8 nf=1 ad=0.551 as=0.551 pd=4.38 ps=4.38

* d2 clamp. While the output is high the pair's surplus runs from d2 into
* d1 through a follower driven by o2, so d2 rests 65 to 150 mV above its
* trip and d1 stays at its balance current. Without it d2 rests near cs with
* xmn in triode and must slew some 0.35 V before the second stage flips.
* The clamp is off before o2 reaches the output gate's threshold, so it
* sets no offset. Its body sits on cs, which raises its threshold so that it
* is nearly off there at ff, 85 C as well. A stronger xmg would hold o2 low
* through the clamp with d1 and d2 joined, so xmg stays at the mirror's
* density.
xmcl  d1    o2      d2  cs  sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ----------------------------------------------------------------------------
* Hysteresis
* ----------------------------------------------------------------------------

* About 0.1 uA is steered into d2 while the output is high, which moves the
* falling trip about 2 mV below the rising one. While the output is low the
* current is dumped to vss instead, because a plain series switch left off
* leaks into d2 at ff, 85 C and pulls the rising trip down.
xmhs  hs    ib      vin vin sky130_fd_pr__pfet_01v8_lvt w=0.84 l=4.5 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmhw  d2    o2      hs  vin sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmhd  vss   out     hs  vin sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* Tail replica and brown-out detector
* ----------------------------------------------------------------------------

* two replica legs of 1 uA, each with an input device at inn so it starves
* together with the pair
xmra1 ra    ib      vin vin sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmra2 ra    ib      vin vin sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmrai na    inn     ra  ra  sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmrb1 rb    ib      vin vin sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmrb2 rb    ib      vin vin sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmrbi alive inn     rb  rb  sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* The threshold is an open copy of the bias core's beta multiplier (K=4,
* same resistor width), with the W/L scaled by 0.5 and the resistor by 2.
* Its balance current, half the core's, goes with the square of only 39 mV
* of Vgs difference at -40 C, so the copy is long for matching and the
* threshold sits at half the legs' current, well clear of mismatch at
* ss, -40 C. The balance current follows the bias core's own over process
* and temperature, and alive stays high only while leg b beats the
* degenerated 4x copy of leg a. Rescale it if the bias core's unit or
* resistor changes.
xmka  na    na      vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmkb1 alive na      ks  vss sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmkb2 alive na      ks  vss sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmkb3 alive na      ks  vss sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmkb4 alive na      ks  vss sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrk1  ks    k1      vss sky130_fd_pr__res_high_po w=0.69 l=47
xrk2  k1    k2      vss sky130_fd_pr__res_high_po w=0.69 l=47
xrk3  k2    k3      vss sky130_fd_pr__res_high_po w=0.69 l=47
xrk4  k3    k4      vss sky130_fd_pr__res_high_po w=0.69 l=47
xrk5  k4    k5      vss sky130_fd_pr__res_high_po w=0.69 l=47
xrk6  k5    vss     vss sky130_fd_pr__res_high_po w=0.69 l=47

* power-down clamp
xmal  alive enb     vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* dead and its complement, LVT pull-up so dead still rises with VIN near 1.0 V
xmdp  dead  alive   vin vin sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmdn  dead  alive   vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmap  live  dead    vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xman  live  dead    vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* Release delay. hold rises at once with dead but falls only through a
* starved pull-down into 100 fF, which keeps the output low for about
* 0.6 us after the bias has come up. The input stage starts with d2
* racing d1 and would otherwise send a short high pulse out of enable.
xmrlp hold  live    vin vin sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmrln hold  live    rl  vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmrlc rl    na      vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcrl  hold  vss     sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* ----------------------------------------------------------------------------
* Droop detector
* ----------------------------------------------------------------------------

* A fall of inp faster than about 1.8 V/us at VOUT takes out low a few ns
* into the fall, long before the input stage can decide. The capacitor current
* runs through a common gate whose gate is boosted by a local inverting stage,
* so sense stays nearly still and C*dV/dt reaches drop. drop falls once that
* current exceeds the margin of the drop load over the sense sink (0.3 uA).

* sink bias, two stacked units for 0.25 uA
xmdb1 legm   ib      vin   vin sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmdb2 dbias  ib      legm  vin sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmdbd dbias  dbias   vss   vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* coupling capacitor, 0.31 pF, metal 3 plate on inp to keep its substrate
* capacitance off sense; a larger one outruns the boost stage
xcds  sense  inp     sky130_fd_pr__cap_mim_m3_1 w=12.5 l=12.5

* sense sink, 0.2 uA
xmss  sense  dbias   vss   vss sky130_fd_pr__nfet_01v8 w=1.6 l=2 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78

* common gate into drop
xmcg  drop   boost   sense vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Boost stage, 0.9 uA from one wide load, since this current only sets the
* speed. The short diode stack keeps the gain low enough for a damped loop.
* With longer diodes it rings after a fast rise of inp and trips at ff_hot.
xmbl  boost  ib      vin   vin sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmbs1 boost  boost   bmid  vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmbs2 bmid   bmid    vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmba  boost  sense   vss   vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* drop load, 0.5 uA: its 0.3 uA margin over the sense sink sets the trip near
* 1.8 V/us at VOUT, above a 0 to 0.4 mA step and well clear of mismatch
xmdl  drop   ib      vin   vin sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* The clamp takes the load's margin at rest and holds drop about one replica
* diode below VIN, so the trip pull-up sits just under its threshold at every
* corner and drop has little to fall. The replica diodes carry 0.07 uA. The
* clamp pair is 1 um long because a shorter clamp, with its drain at vss,
* lets drop sag below the replica at ff_hot.
xmdc  vss    rclamp  drop  vin sky130_fd_pr__pfet_01v8_lvt w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmrt  rtop   rtop    vin   vin sky130_fd_pr__pfet_01v8_lvt w=3.6 l=0.65 nf=1 ad=1.044 as=1.044 pd=7.78 ps=7.78
xmrc  rclamp rclamp  rtop  vin sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmrn  rclamp dbias   vss   vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Trip pull-up, kept narrow because its drain near vss raises its rest current
* well above the replica ratio. At ff_hot it rests at 0.13 uA against the
* 0.52 uA the trip sink can take.
xmtp  trip   drop    vin   vin sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.65 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* trip sink, 0.55 uA
xmtn  trip   dbias   vss   vss sky130_fd_pr__nfet_01v8 w=3 l=1 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* Power-down pulls drop to vss, not VIN, so the clamp has no voltage across it
* and the trip pull-up takes trip to VIN with nothing to pull against.
xmdo  drop   enb     vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* Output
* ----------------------------------------------------------------------------

* out = not (o2 or hold or trip); the LVT pull-down on o2 lowers the swing o2
* needs from the clamp's release
xmop1 no    hold    vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmop2 out   o2      no  vin sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmon1 out   o2      vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmon2 out   hold    vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* Trip pull-down, ratioed against the pull-up pair instead of a third series
* device, which would cost about 0.8 ns. The pair conducts about 30 uA through
* it while a trip meets a high comparator output.
xmon3 out   trip    vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ----------------------------------------------------------------------------
* VIN lockout
* ----------------------------------------------------------------------------

* VIN divider against VREF, 4.7 uA at 1.8 V while enabled. The lockout
* releases near 1.556 V and holds again near 1.513 V: while VIN is low, xmuh
* shorts the bottom segment, and once VIN is good the segment adds the
* hysteresis. Mismatch spreads both points by about 12 mV a sigma, and
* at 3 sigma they stay between 1.41 V, where the amplifier stops
* regulating at ss, -40 C, and the specification's 1.62 V.
xmuen  ut     enb     vin   vin  sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrut   ut     uvtap   vss sky130_fd_pr__res_high_po w=0.69 l=455
xrub   uvtap  uh      vss sky130_fd_pr__res_high_po w=0.69 l=290.5
xruh   uh     vss     vss sky130_fd_pr__res_high_po w=0.69 l=16
xmuh   uh     ou2     vss   vss  sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pair on a 1 uA tail, 20 um^2 a device
xmut1  ucs    ib      vin   vin  sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmut2  ucs    ib      vin   vin  sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmua   ua     uvtap   ucs   ucs  sky130_fd_pr__pfet_01v8_lvt w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmub   ub     inn     ucs   ucs  sky130_fd_pr__pfet_01v8_lvt w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmula  ua     ua      vss   vss  sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmulb  ub     ua      vss   vss  sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ou2 is high while VIN is low, and whenever the pair has no current to say otherwise
xmug   ou2    ub      vss   vss  sky130_fd_pr__nfet_01v8 w=0.5 l=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmugp  ou2    ib      vin   vin  sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmugd  ub     enb     vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* vin_ok = not (ou2 or hold), so the brown-out detector's hold covers a dead pair
xmvp1  nv     hold    vin   vin  sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmvp2  vin_ok ou2     nv    vin  sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmvn1  vin_ok ou2     vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmvn2  vin_ok hold    vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* Reference detector
* ----------------------------------------------------------------------------

* The threshold is the Vgs of xmqgd on two mirror units plus the offset of a
* pair made 4:1 on purpose, so it is set by the bias current and not by
* VREF or VIN. The diode's Vgs falls with temperature while the pair's
* offset rises, which keeps the threshold near 0.5 V at every corner.
xmqg1  refg   ib      vin   vin  sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmqg2  refg   ib      vin   vin  sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmqgd  refg   refg    vss   vss  sky130_fd_pr__nfet_01v8_lvt w=140 l=2 nf=4 ad=20.3 as=30.45 pd=141.16 ps=211.74

* tail, 1.5 uA
xmqt1  refcs  ib      vin   vin  sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmqt2  refcs  ib      vin   vin  sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmqt3  refcs  ib      vin   vin  sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* pair, four units on VREF against one on refg, bulk on the common source
xmqa1  refa   inn     refcs refcs sky130_fd_pr__pfet_01v8_lvt w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmqa2  refa   inn     refcs refcs sky130_fd_pr__pfet_01v8_lvt w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmqa3  refa   inn     refcs refcs sky130_fd_pr__pfet_01v8_lvt w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmqa4  refa   inn     refcs refcs sky130_fd_pr__pfet_01v8_lvt w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmqb   refb   refg    refcs refcs sky130_fd_pr__pfet_01v8_lvt w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* mirror load
xmqlb  refb   refb    vss   vss  sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmqla  refa   refb    vss   vss  sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Second stage, refo high while VREF is above the threshold. With VREF at
* 0 V the pair's common source sits only one Vsg above ground, so refa
* cannot rise far and the stage must trip low, hence the short LVT device.
xmqo   refo   refa    vss   vss  sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmqop  refo   ib      vin   vin  sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmqip  refob  refo    vin   vin  sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmqin  refob  refo    vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* Hysteresis. Four stacked long units, about 0.06 uA, are steered into refb while
* VREF is present, so the pair must pull refa up against a larger sink
* before refo falls. While refo is low the current is dumped to vss, as in
* the power-good hysteresis.
xmqh1  refh1  ib      vin   vin  sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmqh2  refh2  ib      refh1 vin  sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmqh3  refh3  ib      refh2 vin  sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmqh4  refhs  ib      refh3 vin  sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmqhw  refb   refob   refhs vin  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmqhd  vss    refo    refhs vin  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* power-down clamps
xmqca  refa   enb     vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmqco  refo   enb     vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ref_ok = not (refob or hold), so it stays low while the bias starts and
* whenever the brown-out detector holds the comparator off
xmqfp1 nref   hold    vin   vin  sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmqfp2 ref_ok refob   nref  vin  sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmqfn1 ref_ok refob   vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmqfn2 ref_ok hold    vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends pgcmp
