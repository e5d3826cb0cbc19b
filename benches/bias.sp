bias start-up from a dead start and from a VIN ramp
* ============================================================================
* bias.sp: bias start-up, currents and supply draw
* ============================================================================

.param vdd=1.8
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/bias.spice
.include ../cells/ea.spice
.include ../cells/pgcmp.spice

* ----------------------------------------------------------------------------
* Dead start: VIN steady, bias_en rises at 2 us
* ----------------------------------------------------------------------------

vsa   va    0     {vdd}
vena  ensrc 0     pwl(0 0 2u 0 2.005u {vdd})
rena  ensrc ena   1k
xa    va 0 ena iea icmpa oka bias
cloka oka   0     5f

* the amplifier and the comparator themselves as loads, inputs at the reference,
* on a supply of their own so that the VIN current is the bias block's alone
vla   vla   0     {vdd}
xlea  vla 0 ena ena vrefa vrefa gatea dea ea
vmea  dea iea 0
cga   gatea 0 1p
xlca  vla 0 ena vrefa vrefa pga dca vokla rokla vla pgcmp
vmca  dca icmpa 0
cpga  pga 0 5f
vrefa vrefa 0 0.6

* ----------------------------------------------------------------------------
* Ramp start: VIN from 0 in 10 us, bias_en tied to VIN through its source
* ----------------------------------------------------------------------------

vsb   vb    0     pwl(0 0 1u 0 11u {vdd})
renb  vb    enb   1k
xb    vb 0 enb ieb icmpb okb bias
clokb okb   0     5f

xleb  vb 0 enb enb vrefb vrefb gateb deb ea
vmeb  deb ieb 0
cgb   gateb 0 1p
xlcb  vb 0 enb vrefb vrefb pgb dcb voklb roklb vb pgcmp
vmcb  dcb icmpb 0
cpgb  pgb 0 5f
vrefb vrefb 0 pwl(0 0 1u 0 11u 0.6)

.control
set num_threads=1

* Gear, because trapezoidal integration rings on the meters' branch
* currents once the nodes are still.
option method=gear
save v(va) v(ena) v(oka) i(vsa) i(vmea) i(vmca) v(vb) v(okb) i(vmeb)
tran 5n 24u 0 10n

* ----------------------------------------------------------------------------
* Final values
* ----------------------------------------------------------------------------

meas tran iea_end  avg i(vmea) from=20u  to=24u  > /dev/null
meas tran ica_end  avg i(vmca) from=20u  to=24u  > /dev/null
meas tran ieb_end  avg i(vmeb) from=20u  to=24u  > /dev/null
meas tran isup_on  avg i(vsa)  from=20u  to=24u  > /dev/null
meas tran isup_off avg i(vsa)  from=0.5u to=1.9u > /dev/null
meas tran ok_off   max v(oka)  from=0.5u to=1.9u > /dev/null
meas tran vb_end   find v(vb)  at=23u            > /dev/null

* ----------------------------------------------------------------------------
* Crossings
* ----------------------------------------------------------------------------

let enorm  = v(ena)/v(va)
let oknorm = v(oka)/v(va)
let vbnorm = v(vb)/vb_end
let erra   = abs(i(vmea)/iea_end - 1)
let errb   = abs(i(vmeb)/ieb_end - 1)

* A failed measure keeps the old value, so every crossing starts at -1
* and is checked below.
let t_en   = -1
let t_ok   = -1
let t_seta = -1
let t_v90  = -1
let t_setb = -1
meas tran t_en   when enorm=0.5  rise=1     > /dev/null
meas tran t_ok   when oknorm=0.5 rise=1     > /dev/null
meas tran t_seta when erra=0.05  cross=last > /dev/null
meas tran t_v90  when vbnorm=0.9 rise=1     > /dev/null
meas tran t_setb when errb=0.05  cross=last > /dev/null

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------

if t_en < 0 or t_seta < t_en or iea_end < 1e-7
  echo "error: dead start never settled"
else
  let start_us  = (t_seta - t_en)*1e6
  let ib_ua     = iea_end*1e6
  let ib_cmp_ua = ica_end*1e6
  echo "start_us = $&start_us"
  echo "ib_ua = $&ib_ua"
  echo "ib_cmp_ua = $&ib_cmp_ua"
end

if ok_off > 0.1
  echo "error: bias_ok high with bias_en low"
end
if t_ok < t_en
  echo "error: bias_ok never rose"
else
  let ok_us = (t_ok - t_en)*1e6
  echo "ok_us = $&ok_us"
end

if t_v90 < 0 or t_setb < 0 or ieb_end < 1e-7
  echo "error: ramp start never settled"
else
  let ramp_start_us = (t_setb - t_v90)*1e6
  echo "ramp_start_us = $&ramp_start_us"
end

let ioff_na   = -isup_off*1e9
let itotal_ua = -isup_on*1e6
echo "ioff_na = $&ioff_na"
echo "itotal_ua = $&itotal_ua"
.endc

.end
