model run: bias start-up and supply current, loaded by its mirrors
* ============================================================================
* bias.sp: bias block from a dead start
* ============================================================================
.include header.spice
.include cells.spice

vsup  vsup  0     {vdd}
vmb   vsup  vinb  0
vens  ensrc 0     pwl(0 0 2u 0 2.005u {vdd})
ren   ensrc en    1k
xbias vinb 0 en iea icmp ok bias
cok   ok    0     5f

* the amplifier and the comparator as loads, on their own supply
vload vl    0     {vdd}
vref  vref  0     0.6
xea   vl 0 en en vref vref gl dea ea
vmea  dea   iea   0
cgl   gl    0     1p
xcmp  vl 0 en vref vref pgl dcmp vokl rokl vl pgcmp
vmcmp dcmp  icmp  0
cpgl  pgl   0     5f

.control
set num_threads=1
option method=gear
save v(en) v(ok) v(vsup) i(vmb)
tran 5n 12u 0 10n
meas tran vdd_v    find v(vsup) at=1u
let half = vdd_v/2
meas tran t_en     when v(en)=half rise=1
meas tran t_ok     when v(ok)=half rise=1
meas tran i_on     avg i(vmb) from=10u to=12u
meas tran i_off    avg i(vmb) from=0.5u to=1.9u
let bias_start_s = t_ok - t_en
let i_bias_a = i_on
let i_bias_off_a = i_off
print bias_start_s i_bias_a i_bias_off_a
.endc
.end
