* ============================================================================
* pgcmp.spice: power-good comparator with hysteresis and brown-out pull-down
* ============================================================================

.subckt pgcmp vin vss bias_en inp inn out ib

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

* tail, 4 uA
xmt1  cs    ib      vin vin sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt2  cs    ib      vin vin sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt3  cs    ib      vin vin sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt4  cs    ib      vin vin sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt5  cs    ib      vin vin sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt6  cs    ib      vin vin sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt7  cs    ib      vin vin sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt8  cs    ib      vin vin sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* second stage load, 0.5 uA
xmgp  o2    ib      vin vin sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ----------------------------------------------------------------------------
* Input stage
* ----------------------------------------------------------------------------

* 120 um^2 a device for about 2 mV offset sigma, bulk on the common source
xmp   d1    inp     cs  cs  sky130_fd_pr__pfet_01v8_lvt w=40 l=3 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16
xmn   d2    inn     cs  cs  sky130_fd_pr__pfet_01v8_lvt w=40 l=3 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16

* mirror load, three long units a side so its mismatch adds little to the offset
xmla1 d1    d1      vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=8 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
xmla2 d1    d1      vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=8 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
xmla3 d1    d1      vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=8 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
xmlb1 d2    d1      vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=8 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
xmlb2 d2    d1      vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=8 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
xmlb3 d2    d1      vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=8 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38

* second stage, one load unit at a third of the side current, so it trips with d2 at d1
xmg   o2    d2      vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=5.3 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98

* ----------------------------------------------------------------------------
* Hysteresis
* ----------------------------------------------------------------------------

* About 50 nA is steered into d2 while the output is high, which moves the
* falling trip about 2 mV below the rising one. While the output is low the
* current is dumped to vss, so the off switch sees no drain-source voltage
* to leak into d2 at ff, 85 C.
xmhs  hs    ib      vin vin sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmhw  d2    o2      hs  vin sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmhd  vss   out     hs  vin sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* Tail replica and brown-out detector
* ----------------------------------------------------------------------------

* two replica legs of about 0.5 uA, each with an input device at inn so it
* starves together with the pair
xmra  ra    ib      vin vin sky130_fd_pr__pfet_01v8_lvt w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmrai na    inn     ra  ra  sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmrb  rb    ib      vin vin sky130_fd_pr__pfet_01v8_lvt w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmrbi alive inn     rb  rb  sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* The threshold is an open beta multiplier built from the bias core's NMOS
* unit and resistor type. Leg b holds alive high only while its current beats
* the degenerated 4x copy of leg a, so the pull-down releases above a fixed
* share of the bias block's own current at every corner instead of above an
* absolute value.
xmka  na    na      vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmkb1 alive na      ks  vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmkb2 alive na      ks  vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmkb3 alive na      ks  vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmkb4 alive na      ks  vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrk1  ks    k1      vss sky130_fd_pr__res_high_po w=0.69 l=75
xrk2  k1    k2      vss sky130_fd_pr__res_high_po w=0.69 l=75
xrk3  k2    k3      vss sky130_fd_pr__res_high_po w=0.69 l=75
xrk4  k3    k4      vss sky130_fd_pr__res_high_po w=0.69 l=75
xrk5  k4    k5      vss sky130_fd_pr__res_high_po w=0.69 l=75
xrk6  k5    vss     vss sky130_fd_pr__res_high_po w=0.69 l=75

* power-down clamp
xmal  alive enb     vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* dead, LVT pull-up so it still rises with VIN near 1.0 V
xmdp  dead  alive   vin vin sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmdn  dead  alive   vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* Output
* ----------------------------------------------------------------------------

* out = not (o2 or dead)
xmop1 no    dead    vin vin sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmop2 out   o2      no  vin sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmon1 out   o2      vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmon2 out   dead    vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends pgcmp
