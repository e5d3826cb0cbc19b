* ============================================================================
* miller.spice: Miller capacitor with series nulling resistor
* ============================================================================

.subckt miller vout gate

* Cc, 5.0 pF: crossing near 0.5 MHz at 1 mA with the 5 uA input pair
xcc   vout mid  sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85

* Rz, 18.6 kohm: phase lead against the 40 uA output pole, small enough
* that gm_ea*Rz*gm_pass keeps 14 dB of gain margin at 2 mA
* The poly body terminal is tied to the substrate, global node 0, because the cell has no ground port.
xrz   mid  gate 0 sky130_fd_pr__res_high_po w=1 l=56

.ends miller
