* ============================================================================
* div.spice: feedback and power-good divider, 28 poly units
* ============================================================================

.subckt div vout pgtap fb vss

* unit of 1.07 kohm: two 58.7 ohm heads and a 1012 ohm body at 325 ohm/sq
* w=5.73 holds the 3 sigma head mismatch of the ratio near 1.6 mV at fb
* 28 units give 30 kohm, 40 uA at 1.2 V, the minimum load of the pass device
* fb sits 14 units up (VOUT/2), pgtap 15 units up (0.6 V at VOUT = 1.12 V)

xr28 vout  t27   vss sky130_fd_pr__res_high_po w=5.73 l=17.6
xr27 t27   t26   vss sky130_fd_pr__res_high_po w=5.73 l=17.6
xr26 t26   t25   vss sky130_fd_pr__res_high_po w=5.73 l=17.6
xr25 t25   t24   vss sky130_fd_pr__res_high_po w=5.73 l=17.6
xr24 t24   t23   vss sky130_fd_pr__res_high_po w=5.73 l=17.6
xr23 t23   t22   vss sky130_fd_pr__res_high_po w=5.73 l=17.6
xr22 t22   t21   vss sky130_fd_pr__res_high_po w=5.73 l=17.6
xr21 t21   t20   vss sky130_fd_pr__res_high_po w=5.73 l=17.6
xr20 t20   t19   vss sky130_fd_pr__res_high_po w=5.73 l=17.6
xr19 t19   t18   vss sky130_fd_pr__res_high_po w=5.73 l=17.6
xr18 t18   t17   vss sky130_fd_pr__res_high_po w=5.73 l=17.6
xr17 t17   t16   vss sky130_fd_pr__res_high_po w=5.73 l=17.6
xr16 t16   pgtap vss sky130_fd_pr__res_high_po w=5.73 l=17.6
xr15 pgtap fb    vss sky130_fd_pr__res_high_po w=5.73 l=17.6
xr14 fb    t13   vss sky130_fd_pr__res_high_po w=5.73 l=17.6
xr13 t13   t12   vss sky130_fd_pr__res_high_po w=5.73 l=17.6
xr12 t12   t11   vss sky130_fd_pr__res_high_po w=5.73 l=17.6
xr11 t11   t10   vss sky130_fd_pr__res_high_po w=5.73 l=17.6
xr10 t10   t9    vss sky130_fd_pr__res_high_po w=5.73 l=17.6
xr9  t9    t8    vss sky130_fd_pr__res_high_po w=5.73 l=17.6
xr8  t8    t7    vss sky130_fd_pr__res_high_po w=5.73 l=17.6
xr7  t7    t6    vss sky130_fd_pr__res_high_po w=5.73 l=17.6
xr6  t6    t5    vss sky130_fd_pr__res_high_po w=5.73 l=17.6
xr5  t5    t4    vss sky130_fd_pr__res_high_po w=5.73 l=17.6
xr4  t4    t3    vss sky130_fd_pr__res_high_po w=5.73 l=17.6
xr3  t3    t2    vss sky130_fd_pr__res_high_po w=5.73 l=17.6
xr2  t2    t1    vss sky130_fd_pr__res_high_po w=5.73 l=17.6
xr1  t1    vss   vss sky130_fd_pr__res_high_po w=5.73 l=17.6

.ends div
