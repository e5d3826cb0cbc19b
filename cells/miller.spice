* ============================================================================
* miller.spice: Miller capacitor with series nulling resistor
* ============================================================================

.subckt miller vout gate vss

* Cc, 6.0 pF: crossing near 0.5 MHz at 1 mA with the 5 uA input pair, and
* 55 degrees of phase margin at no load, ff, 85 C, extracted
* top plate on mid, so that the bottom plate's substrate capacitance sits on vout
xcc   mid  vout sky130_fd_pr__cap_mim_m3_1 w=54.6 l=54.6

* Rz, 15 kohm in four segments as drawn, each with its own heads: phase lead
* against the 40 uA output pole, small enough that gm_ea*Rz*gm_pass keeps
* 12 dB of gain margin at 2 mA on the extracted core
xrz1  mid  rz1  vss sky130_fd_pr__res_high_po w=1 l=10.4
xrz2  rz1  rz2  vss sky130_fd_pr__res_high_po w=1 l=10.4
xrz3  rz2  rz3  vss sky130_fd_pr__res_high_po w=1 l=10.4
xrz4  rz3  gate vss sky130_fd_pr__res_high_po w=1 l=10.4

.ends miller
