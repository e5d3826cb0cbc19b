* ============================================================================
* div.spice: feedback and power-good divider, 22 poly units
* ============================================================================

.subckt div vout pgtap fb vss

* unit of 1.36 kohm: two 58.7 ohm heads and a 1247 ohm body at 325 ohm/sq
* w=5.73 holds the 3 sigma head mismatch of the ratio near 1.6 mV at fb
* 22 units give 30 kohm, 40 uA at 1.2 V, the minimum load of the pass device
* fb sits 11 units up (VOUT/2), pgtap 12 units up (0.6 V at VOUT = 1.10 V),
* which centres the debounced rising point near 92.5 % of 1.2 V

xr22 vout  t21   vss sky130_fd_pr__res_high_po w=5.73 l=21.7
xr21 t21   t20   vss sky130_fd_pr__res_high_po w=5.73 l=21.7
xr20 t20   t19   vss sky130_fd_pr__res_high_po w=5.73 l=21.7
xr19 t19   t18   vss sky130_fd_pr__res_high_po w=5.73 l=21.7
xr18 t18   t17   vss sky130_fd_pr__res_high_po w=5.73 l=21.7
xr17 t17   t16   vss sky130_fd_pr__res_high_po w=5.73 l=21.7
xr16 t16   t15   vss sky130_fd_pr__res_high_po w=5.73 l=21.7
xr15 t15   t14   vss sky130_fd_pr__res_high_po w=5.73 l=21.7
xr14 t14   t13   vss sky130_fd_pr__res_high_po w=5.73 l=21.7
xr13 t13   pgtap vss sky130_fd_pr__res_high_po w=5.73 l=21.7
xr12 pgtap fb    vss sky130_fd_pr__res_high_po w=5.73 l=21.7
xr11 fb    t10   vss sky130_fd_pr__res_high_po w=5.73 l=21.7
xr10 t10   t9    vss sky130_fd_pr__res_high_po w=5.73 l=21.7
xr9  t9    t8    vss sky130_fd_pr__res_high_po w=5.73 l=21.7
xr8  t8    t7    vss sky130_fd_pr__res_high_po w=5.73 l=21.7
xr7  t7    t6    vss sky130_fd_pr__res_high_po w=5.73 l=21.7
xr6  t6    t5    vss sky130_fd_pr__res_high_po w=5.73 l=21.7
xr5  t5    t4    vss sky130_fd_pr__res_high_po w=5.73 l=21.7
xr4  t4    t3    vss sky130_fd_pr__res_high_po w=5.73 l=21.7
xr3  t3    t2    vss sky130_fd_pr__res_high_po w=5.73 l=21.7
xr2  t2    t1    vss sky130_fd_pr__res_high_po w=5.73 l=21.7
xr1  t1    vss   vss sky130_fd_pr__res_high_po w=5.73 l=21.7

.ends div
