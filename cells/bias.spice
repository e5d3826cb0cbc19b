* ============================================================================
* bias.spice: beta-multiplier current reference with start-up
* ============================================================================

.subckt bias vin vss bias_en ib_ea ib_cmp bias_ok

* ----------------------------------------------------------------------------
* Enable
* ----------------------------------------------------------------------------

* input inverters, PMOS at L=0.5 for leakage at ff_hot
xmi1p  enb  bias_en vin vin sky130_fd_pr__pfet_01v8 w=0.84 l=0.5  nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmi1n  enb  bias_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmi2p  en   enb     vin vin sky130_fd_pr__pfet_01v8 w=0.84 l=0.5  nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmi2n  en   enb     vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* power-down clamps, L=0.5 so their leakage steals nothing from the core
xmoffp pg   en      vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.5  nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmoffn ng   enb     vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* Core
* ----------------------------------------------------------------------------

* PMOS mirror, lvt because a regular diode needs about 1.25 V at ss_cold
* and would leave the kick almost no current to work with
xm3    ng   pg      vin vin sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm4    pg   pg      vin vin sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* NMOS unit of 2/4, weak inversion at about 1 uA, long for output resistance
xm1    ng   ng      vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* four units, K = 4
xm2a   pg   ng      rs  vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2b   pg   ng      rs  vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2c   pg   ng      rs  vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2d   pg   ng      rs  vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* degeneration, about 70 kohm in six segments, sets 1 uA a branch at tt
xr1    rs   r1      vss sky130_fd_pr__res_high_po w=0.69 l=23.5
xr2    r1   r2      vss sky130_fd_pr__res_high_po w=0.69 l=23.5
xr3    r2   r3      vss sky130_fd_pr__res_high_po w=0.69 l=23.5
xr4    r3   r4      vss sky130_fd_pr__res_high_po w=0.69 l=23.5
xr5    r4   r5      vss sky130_fd_pr__res_high_po w=0.69 l=23.5
xr6    r5   vss     vss sky130_fd_pr__res_high_po w=0.69 l=23.5

* ----------------------------------------------------------------------------
* Output sinks
* ----------------------------------------------------------------------------

* four units for ib_ea
xmea1  ib_ea  ng    vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmea2  ib_ea  ng    vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmea3  ib_ea  ng    vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmea4  ib_ea  ng    vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* one unit for ib_cmp
xmcmp  ib_cmp ng    vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ----------------------------------------------------------------------------
* Start-up and detector
* ----------------------------------------------------------------------------

* Pull-up on dead, the detector's reference. Its gate is on ng, so it is
* strong while the core is dead and drops to 0.02 to 0.27 uA once running.
* It must be lvt, because a regular PMOS loses to the core's leakage while
* VIN ramps through 0.6 to 1.2 V and lets bias_ok rise on a dead core.
xmw1   w1   ng      vin vin sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmw2   dead ng      w1  vin sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* clears bias_ok as soon as bias_en falls
xmdr   dead en      vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* one-unit core copy, about five times the pull-up or more once running
xmx    dead ng      vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* kick on pg while dead is high, L=4 to limit the overshoot
xms    pg   dead    sx  vss sky130_fd_pr__nfet_01v8 w=0.42 l=4   nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmen   sx   en      vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* bias_ok, drives one logic input
xmop   bias_ok dead vin vin sky130_fd_pr__pfet_01v8 w=0.84 l=0.5  nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmon   bias_ok dead vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends bias
