* ============================================================================
* miller.spice: Miller capacitor with series nulling resistor
* ============================================================================

.subckt miller vout gate

* Cc, 6.0 pF: crossing near 0.5 MHz at 1 mA with the 5 uA input pair, and
* 55 degrees of phase margin at no load, ff, 85 C
xcc   vout mid  sky130_fd_pr__cap_mim_m3_1 w=54.6 l=54.6

* Rz, 16 kohm: phase lead against the 40 uA output pole, small enough that
* gm_ea*Rz*gm_pass keeps 12 dB of gain margin at 2 mA, ff, -40 C, 1.98 V
* The poly body terminal is tied to the substrate, global node 0, because the cell has no ground port.
xrz   mid  gate 0 sky130_fd_pr__res_high_po w=1 l=48

.ends miller
