model run: divider resistance and tap ratios
* ============================================================================
* div.sp: divider at VOUT = 1.2 V
* ============================================================================
.include header.spice
.include cells.spice

vo    vout  0     1.2
xdiv  vout pgtap fb 0 div

.control
set num_threads=1
tran 10n 1u
meas tran i_div avg i(vo)    from=0.5u to=1u
meas tran v_fb  avg v(fb)    from=0.5u to=1u
meas tran v_pg  avg v(pgtap) from=0.5u to=1u
let div_r_ohm = 1.2/abs(i_div)
let div_fb    = v_fb/1.2
let div_pg    = v_pg/1.2
print div_r_ohm div_fb div_pg
.endc
.end
