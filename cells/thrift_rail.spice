* ============================================================================
* thrift_rail.spice: LDO macro, blocks, output capacitor and wire loads
* ============================================================================
.include cout.spice

* ----------------------------------------------------------------------------
* Loop with the feedback wire open
* ----------------------------------------------------------------------------
* fb is the divider tap and inn the amplifier input; thrift_rail joins them,
* and the stability bench injects between them.
.subckt thrift_rail_loop vin vss vref bias_en loop_en vout pg_raw bias_ok vin_ok ref_ok fb inn
xbias   vin vss bias_en ib_ea ib_cmp bias_ok bias
xea     vin vss bias_en loop_en vref inn gate ib_ea ea
xpass   vin vss gate vout loop_en ilim pass
xmiller vout gate vss miller
xdiv    vout pgtap fb vss div
xpgcmp  vin vss bias_en pgtap vref pg_raw ib_cmp vin_ok ref_ok ilim pgcmp
xcout   vout vss cout

* estimated wire loads
cw_gate   gate   vss 60f
cw_vout   vout   vss 150f
cw_fb     fb     vss 15f
cw_inn    inn    vss 15f
cw_pgtap  pgtap  vss 20f
cw_vref   vref   vss 40f
cw_ibea   ib_ea  vss 10f
cw_ibcmp  ib_cmp vss 10f
cw_pgraw  pg_raw vss 10f
cw_biasok bias_ok vss 10f
cw_vinok  vin_ok vss 10f
cw_refok  ref_ok vss 10f
cw_ilim   ilim   vss 20f
.ends thrift_rail_loop

* ----------------------------------------------------------------------------
* Macro
* ----------------------------------------------------------------------------
.subckt thrift_rail vin vss vref bias_en loop_en vout pg_raw bias_ok vin_ok ref_ok
xloop vin vss vref bias_en loop_en vout pg_raw bias_ok vin_ok ref_ok fb inn thrift_rail_loop
* feedback route, 40 um of metal 1
rw_fb fb inn sky130_fd_pr__res_generic_m1 w=0.14 l=40
.ends thrift_rail
