thrift-rail error amplifier headroom: Vds over Vdsat of the signal path in the loop
* ============================================================================
* ea.sp: amplifier operating points at no load and at 2 mA
* ============================================================================
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/thrift_rail.spice
.param vdd=1.8

* ----------------------------------------------------------------------------
* Supply, reference, enables and load
* ----------------------------------------------------------------------------
vsup  vsup 0 pwl(0 0 2u {vdd})
rsup  vsup vin 0.2
vrefs vrefs 0 0.6
rref  vrefs vref 5k
ren   vin bias_en 2k
rlen  vin loop_en 2k
cen   bias_en 0 5f
clen  loop_en 0 5f

* no load until 16 us, 2 mA from 20 us
iload vout 0 pwl(0 0 16u 0 20u 2m)

xdut  vin 0 vref bias_en loop_en vout pg_raw bias_ok vin_ok ref_ok thrift_rail
cpg   pg_raw 0 5f
cok   bias_ok 0 5f
cvok  vin_ok 0 5f
crok  ref_ok 0 5f

* ----------------------------------------------------------------------------
* Replicas of the signal path
* ----------------------------------------------------------------------------
* Each replica sees its device's own terminal voltages through unit-gain
* sources, so its vdsat is that device's. The amplifier's devices are then
* never named, and the bench reads the extracted cell as it reads the schematic.
.subckt sense_nfet d g s w=1 l=1 nf=1
ed dr 0 d 0 1
eg gr 0 g 0 1
es sr 0 s 0 1
xm dr gr sr 0 sky130_fd_pr__nfet_01v8 w={w} l={l} nf={nf}
.ends
.subckt sense_pfet d g s b w=1 l=1 nf=1
ed dr 0 d 0 1
eg gr 0 g 0 1
es sr 0 s 0 1
eb br 0 b 0 1
xm dr gr sr br sky130_fd_pr__pfet_01v8 w={w} l={l} nf={nf}
.ends
.subckt sense_pfet_lvt d g s b w=1 l=1 nf=1
ed dr 0 d 0 1
eg gr 0 g 0 1
es sr 0 s 0 1
eb br 0 b 0 1
xm dr gr sr br sky130_fd_pr__pfet_01v8_lvt w={w} l={l} nf={nf}
.ends

* name     drain                gate                 source               bulk
xtail  xdut.xloop.xea.tail  xdut.xloop.ib_ea     vin                  vin  sense_pfet     w=40 l=1
xinn   xdut.xloop.xea.fl    xdut.inn             xdut.xloop.xea.tail  vin  sense_pfet_lvt w=30 l=4 nf=2
xinp   xdut.xloop.xea.fr    vref                 xdut.xloop.xea.tail  vin  sense_pfet_lvt w=30 l=4 nf=2
xsinkl xdut.xloop.xea.fl    xdut.xloop.xea.vbn   0                         sense_nfet     w=18 l=8
xsinkr xdut.xloop.xea.fr    xdut.xloop.xea.vbn   0                         sense_nfet     w=18 l=8
xncasl xdut.xloop.xea.dl    xdut.xloop.xea.vcn   xdut.xloop.xea.fl         sense_nfet     w=10 l=0.5
xncasr xdut.xloop.gate      xdut.xloop.xea.vcn   xdut.xloop.xea.fr         sense_nfet     w=10 l=0.5
xmirl  xdut.xloop.xea.pl    xdut.xloop.xea.dl    vin                  vin  sense_pfet     w=24 l=3
xmirr  xdut.xloop.xea.pr    xdut.xloop.xea.dl    vin                  vin  sense_pfet     w=24 l=3
xpcasl xdut.xloop.xea.dl    xdut.xloop.xea.vcp   xdut.xloop.xea.pl    vin  sense_pfet     w=8  l=0.5
xpcasr xdut.xloop.gate      xdut.xloop.xea.vcp   xdut.xloop.xea.pr    vin  sense_pfet     w=8  l=0.5

.control
set num_threads=1
save v(vout) v(xdut.xloop.gate) v(vin)
+ @m.xtail.xm.msky130_fd_pr__pfet_01v8[vds]      @m.xtail.xm.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xmirl.xm.msky130_fd_pr__pfet_01v8[vds]      @m.xmirl.xm.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xmirr.xm.msky130_fd_pr__pfet_01v8[vds]      @m.xmirr.xm.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xpcasl.xm.msky130_fd_pr__pfet_01v8[vds]     @m.xpcasl.xm.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xpcasr.xm.msky130_fd_pr__pfet_01v8[vds]     @m.xpcasr.xm.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xinn.xm.msky130_fd_pr__pfet_01v8_lvt[vds]   @m.xinn.xm.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xinp.xm.msky130_fd_pr__pfet_01v8_lvt[vds]   @m.xinp.xm.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xsinkl.xm.msky130_fd_pr__nfet_01v8[vds]     @m.xsinkl.xm.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xsinkr.xm.msky130_fd_pr__nfet_01v8[vds]     @m.xsinkr.xm.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xncasl.xm.msky130_fd_pr__nfet_01v8[vds]     @m.xncasl.xm.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xncasr.xm.msky130_fd_pr__nfet_01v8[vds]     @m.xncasr.xm.msky130_fd_pr__nfet_01v8[vdsat]
tran 10n 30u

* ----------------------------------------------------------------------------
* Vds over Vdsat at no load (15.9 us) and at 2 mA (29.9 us)
* ----------------------------------------------------------------------------
let sat_margin = 10
foreach model pfet_01v8 pfet_01v8_lvt nfet_01v8
  set devices = ( xsinkl xsinkr xncasl xncasr )
  strcmp other $model pfet_01v8
  if $other = 0
    set devices = ( xtail xmirl xmirr xpcasl xpcasr )
  end
  strcmp other $model pfet_01v8_lvt
  if $other = 0
    set devices = ( xinn xinp )
  end
  foreach device $devices
    let margin = abs(@m.{$device}.xm.msky130_fd_pr__{$model}[vds]) - abs(@m.{$device}.xm.msky130_fd_pr__{$model}[vdsat])
    meas tran light find margin at=15.9u > /dev/null
    meas tran heavy find margin at=29.9u > /dev/null
    let light_mv = light*1e3
    let heavy_mv = heavy*1e3
    echo "margin of $device in mV, no load and 2 mA: $&light_mv $&heavy_mv"
    if light lt sat_margin
      let sat_margin = light
    end
    if heavy lt sat_margin
      let sat_margin = heavy
    end
  end
end

meas tran vout_light find v(vout) at=15.9u
meas tran vout_heavy find v(vout) at=29.9u
let sat_margin_mv = sat_margin*1e3
print sat_margin_mv vout_light vout_heavy
.endc
.end
