* ============================================================================
* div.spice: feedback and power-good divider, 26 poly units
* ============================================================================

.subckt div vout pgtap fb vss

* unit of 1.15 kohm: two 58.7 ohm heads and a 1037 ohm body at 325 ohm/sq
* w=5.73 holds the 3 sigma head mismatch of the ratio near 1.6 mV at fb
* 26 units give 30 kohm, 40 uA at 1.2 V, the minimum load of the pass device
* fb sits 13 units up (VOUT/2), pgtap 14 units up (0.6 V at VOUT = 1.114 V);
* a lower tap would leave the comparator too little time on a 100 mV/us fall

xr26 vout  t25   vss sky130_fd_pr__res_high_po w=5.73 l=18.0
xr25 t25   t24   vss sky130_fd_pr__res_high_po w=5.73 l=18.0
xr24 t24   t23   vss sky130_fd_pr__res_high_po w=5.73 l=18.0
xr23 t23   t22   vss sky130_fd_pr__res_high_po w=5.73 l=18.0
xr22 t22   t21   vss sky130_fd_pr__res_high_po w=5.73 l=18.0
xr21 t21   t20   vss sky130_fd_pr__res_high_po w=5.73 l=18.0
xr20 t20   t19   vss sky130_fd_pr__res_high_po w=5.73 l=18.0
xr19 t19   t18   vss sky130_fd_pr__res_high_po w=5.73 l=18.0
xr18 t18   t17   vss sky130_fd_pr__res_high_po w=5.73 l=18.0
xr17 t17   t16   vss sky130_fd_pr__res_high_po w=5.73 l=18.0
xr16 t16   t15   vss sky130_fd_pr__res_high_po w=5.73 l=18.0
xr15 t15   pgtap vss sky130_fd_pr__res_high_po w=5.73 l=18.0
xr14 pgtap fb    vss sky130_fd_pr__res_high_po w=5.73 l=18.0
xr13 fb    t12   vss sky130_fd_pr__res_high_po w=5.73 l=18.0
xr12 t12   t11   vss sky130_fd_pr__res_high_po w=5.73 l=18.0
xr11 t11   t10   vss sky130_fd_pr__res_high_po w=5.73 l=18.0
xr10 t10   t9    vss sky130_fd_pr__res_high_po w=5.73 l=18.0
xr9  t9    t8    vss sky130_fd_pr__res_high_po w=5.73 l=18.0
xr8  t8    t7    vss sky130_fd_pr__res_high_po w=5.73 l=18.0
xr7  t7    t6    vss sky130_fd_pr__res_high_po w=5.73 l=18.0
xr6  t6    t5    vss sky130_fd_pr__res_high_po w=5.73 l=18.0
xr5  t5    t4    vss sky130_fd_pr__res_high_po w=5.73 l=18.0
xr4  t4    t3    vss sky130_fd_pr__res_high_po w=5.73 l=18.0
xr3  t3    t2    vss sky130_fd_pr__res_high_po w=5.73 l=18.0
xr2  t2    t1    vss sky130_fd_pr__res_high_po w=5.73 l=18.0
xr1  t1    vss   vss sky130_fd_pr__res_high_po w=5.73 l=18.0

.ends div
