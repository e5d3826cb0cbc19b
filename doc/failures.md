# Design failures

Each entry gives what failed, the cause and the fix. The newest entries are last.

## 1. Bias start of 2.2 us at ss, -40 C

The dead start of the bias took 2.2 us at ss_cold. The regular pfet_01v8 mirror needs about
1.25 V of Vsg there, and the first kick path went through a diode-connected NMOS, so only about
50 nA reached the core. The mirror was changed to pfet_01v8_lvt and the kick now pulls the PMOS
gate directly.

## 2. bias_ok high on a dead core during a VIN ramp at ff, 85 C

The first start detector compared one copy of the core current with a smaller copy of the same
current. Such a comparison ignores scale, so leakage looked like a running core and the kick
never fired. The detector now compares the core copy with a pull-up current that does not come
from the core.

## 3. bias_ok rising on a dead core during a VIN ramp

A long regular PMOS pull-up with its gate at VSS is sub-threshold below about 1.2 V of VIN and
lost to the core's creeping leakage. The pull-up is now a pfet_01v8_lvt whose gate sits on the
core's NMOS gate, so it is strong exactly while the core is dead.

## 4. False bias start time of 9 us

Trapezoidal integration rang from point to point on the branch currents of the 0 V meters, and
the 5 % band was entered late. The bias testbench runs with Gear integration.

## 5. bias_ok held high after bias_en fell

bias_ok stayed high for about 100 ns after bias_en fell at ss_cold. A PMOS driven by the enable
now clears the detector node.

## 6. Kit sizes that abort ngspice

Some device sizes abort the run with "Fatal: Pclm ... is not positive": pfet_01v8 at w=0.42 l=20
(ss), pfet_01v8 at w=0.55 with l of 7.9 or 10 (ff), and pfet_01v8_lvt at w=0.55 with l of 8, 15 or
20 (ff). These sizes are avoided. The longest pfet_01v8 is 20 um.

## 7. Sequencer clocked twice on every clock edge

With adc_bridge thresholds of 0.4 and 0.6 of VIN, each clock edge passed through the unknown
state, and 0 to X and X to 1 are both rising edges in Verilog. Every flop moved twice an edge and
bias_en rose one cycle early. The benches use one threshold at VIN/2 for every bridge.

## 8. Enable synchroniser unknown after power-up

With enable already low at time zero, Icarus under d_cosim saw no falling edge on the enable
port, so the asynchronous reset never acted and the synchroniser stayed unknown. The flops now
reset from a copy of the enable made by always_comb, which runs once at time zero.

## 9. Gain margin of 7 dB at 2 mA with a large nulling resistor

With Rz near 30 kohm the loop gain flattened above the zero, because the high-frequency crossing
grows with gm_ea*Rz*gm_pass and gm_pass is large at 2 mA. The phase reached -180 degrees near
12 MHz with only 7 dB of margin. Rz was cut to 18.6 kohm with Cc of 5 pF. The stb bench then reads at
least 13.8 dB of gain margin at 2 mA and at least 56.0 degrees of phase margin at no load, over the
three corners.

## 10. AC operating point at zero supply

The stb bench's AC analysis first linearised around ngspice's DC solution of the supply ramp at
time zero, with VIN and every node at 0 V. The bench sources now carry a DC value for the AC
operating point, and the bench stops with an error unless that point lies within 5 mV of the
transient's pass gate voltage.

## 11. Amplifier offset of 4.4 mV sigma

The first reg mismatch run gave a VOUT sigma of 8.8 mV, twice the budget's share. The folded
cascode's NMOS sinks (18 um^2) and top mirror (16 um^2) were too small, because their mismatch
reaches the input scaled by their gm over the pair's. The sinks went to w=18 l=8 and the mirror to
w=12 l=6, which brought the VOUT sigma to 3.2 mV over the 20 seeds.

## 12. Time reversal under d_cosim

The pg bench at ff_hot stopped with "time reversal in Icarus Shim VPI". ngspice rejected an analog
step after Icarus had already advanced, and stepped back 0.77 ns, which was more than one tick at the
sequencer's 1 ps precision. The sequencer's timescale is now 1 ns / 1 ns, so a step back of up to
1 ns stays within one tick.

## 13. Comparator mirror ratios off with wide single devices

Single wide pfet_01v8_lvt devices (w=12 against w=4) gave a comparator tail of 2.6 uA where
3.15 uA was intended. Every ratio of the comparator's PMOS mirror is now made of repeated identical
units.

## 14. Comparator offset of -1.75 mV at ff, 85 C

The hysteresis switch (l=0.5) leaked into the second-stage input when off, and an l=0.5 clamp sat on
the same node. The hysteresis current is now steered to VSS rather than switched off, and the clamp
is l=1. The systematic offset fell to +0.16 mV.

## 15. Slow brown-out detection in the comparator

The first detector, a replica current into a resistor with an inverter, tripped at 0.25 to 0.40 of
the tail current and left the output high for 0.5 to 0.9 us after the tail had fallen to half. A
fixed higher threshold clashed with the bias current's spread over corners. The detector is now an
open copy of the bias core's beta-multiplier fed by two replica legs, so its threshold follows the
bias current over process and temperature.

## 16. Comparator pair starved before its replica at ss, -40 C

With the replica's input device at the pair's current density, the detector fired only at 0.15 of
the tail current. The replica's input device now runs at a higher current density.

## 17. Comparator offset sigma of 2.8 mV

The NMOS load units were w=0.7 l=4, and the kit's mismatch model penalises narrow devices. Units of
w=1.4 l=8 and a 4 uA tail brought the offset sigma to 1.3 mV over 20 seeds.

## 18. Comparator output pulse at enable

With inp 10 mV below inn, the output went high for 80 to 100 ns at enable. The brown-out detector's
release is delayed by a starved inverter into 100 fF of MIM, which holds the output low for about
0.6 us after enable. A first attempt placed the starved inverter directly on the detector node,
which is not rail to rail near its threshold, and moved the ff threshold and drew 13 uA. The delay
now follows a buffer.

## 19. Bias testbench loaded by the wrong mirrors

The bias testbench first loaded ib_cmp with one pfet_01v8 diode, where the comparator's input is two
pfet_01v8_lvt units that sit much higher, and it left out about 100 um^2 of mirror gates on the two
reference lines. The testbench now loads the bias block with the amplifier and the comparator
themselves, on a supply of their own so that the bias block's current is still read alone.

## 20. Power-good high for 44 ns after a fast load step

A 0 to 2 mA load step with a 10 ns edge takes VOUT below 1.08 V about 17 ns after the step, far
inside the comparator's 100 ns delay, and power-good stayed high for 34 to 56 ns below 90 % over the
corners. The power-good tap also lags VOUT by about 3 ns behind the input pair's gate capacitance, so
only a rate detector can act in time. A capacitor into a plain common gate brought the time down to
3.8 ns and no lower, because a 20 mV step at the tap only doubles a weak-inversion current. The
common gate's gate is now driven by a local inverting stage, which holds the sense node still so that
the whole capacitor current reaches the detector. Power-good now falls 0.9 to 1.4 ns before VOUT
reaches 1.08 V.

## 21. Droop detector faults on the way

An lvt pull-up on the comparator's second stage leaked 2.1 uA at ff, 85 C and held pg_raw low for
good. A first boosted stage latched at DC because its sink was mirrored from the boost stack, and
now has a bias of its own. A boost stack with more gain rang after a fast rise of the tap and
tripped at ff_hot, so the stack is short. Clamping the detector node to VIN in power-down leaked
87 nA at ff_hot, so it is pulled to VSS instead. Drain-voltage effects on a narrow trip pull-up
raised its rest current at ff_hot close to its sink, which a 1 um clamp pair and a larger sink
fixed.

## 22. VOUT follows VIN up before the amplifier regulates

With enable high through a VIN ramp or a brown-out, the loop was released at about 0.9 V of VIN,
but the amplifier could not lift the pass gate below 1.3 to 1.4 V, so VOUT followed VIN to 1.43 V
(1.55 V after a brown-out). At a VIN of 0.7 V the amplifier kept sinking from the gate even with
loop_en low. The power-good comparator now carries a VIN lockout against VREF, which holds the
sequencer's state machine in reset below about 1.51 V and releases it near 1.56 V, and loop_en low
cuts the amplifier's NMOS cascodes, so the gate clamp holds at any VIN.

## 23. Overshoot when the loop is released on a rising VIN edge

Released 0.6 us after the lockout, the loop met the last 1.5 us of a 5 us VIN edge out of a
brown-out. It lags a supply that rises at 0.2 V/us by about 40 mV, and VOUT peaked at 1.253 V at
ff, 85 C with no load. The sequencer now waits 24 cycles instead of 4 before it releases the loop.
The wake-up grew by 2 us, to 7.4 us at ss, -40 C.

## 24. Amplifier devices out of saturation at the corners

The tail had 9 mV of Vsd over Vdsat at ss, -40 C, the top mirror was in triode there, and the sinks
had 14 mV at ff, 85 C. A first resize fixed the three corners. The crossings sweep then showed the
tail at 18 mV at ss, -40 C with low resistors, where the bias current is highest. The tail is now
W/L of 40 at l = 1 um, the pair W/L of 7.5 at the same area, the vcp leg's mirror matched in length,
and the cascode bias diodes are longer. Every device keeps at least 59 mV at the corners and the
crossings (ea bench).

## 25. Gain margin of 9.7 dB at 2 mA after the resize

A wider input pair and a faster top mirror raised the amplifier's transconductance above the
Rz zero, and the gain margin at 2 mA fell to 9.7 dB. The pair went back to the same gate area at
a lower W/L, which brought it to 11.7 dB, but the crossing ff, -40 C, 1.98 V read 10.2 dB. Rz is now
16 kohm with Cc of 6 pF, which gives at least 12 dB on the schematic and 55 degrees at no load.

## 26. Power-good high below 90 % with the rising point centred

A 22-unit divider put the rising point at 92.6 % but the falling point at 1.095 V, only 15 mV
above 1.08 V. On a 100 mV/us fall the comparator's first stage must slew its output about 650 mV
before the second stage flips, about 210 ns at ss, -40 C, and power-good stayed high for up to
112 ns below 90 %. The tap is now at 14 of 26 units (rising point 93.8 %, at most 94.4 % over 20
seeds at every corner) and the pair's tail is 6 uA.

## 27. Power-good comparator dead at one seed in twenty at ss, -40 C

With one mismatch seed the brown-out detector read a live comparator as dead and the droop
detector's trip stuck high. The lockout then never released and the regulator did not start.
The detector's open copy of the bias core balanced at 0.65 of the legs' current, and its balance
current goes with the square of a 39 mV Vgs difference, so its spread was about 13 % a sigma. The
copy now balances at half the legs' current with long devices. The droop detector's load exceeded
its sense sink by 0.14 uA of 0.5 uA, about two sigma of the units' mismatch, and now by 0.3 uA.

## 28. Droop threshold against the 10 ns step

The droop detector tripped at about 0.8 V/us, so a 0 to 0.2 mA step dropped power-good for 1.1 us
with VOUT at 93.8 %. Three thresholds were tried. At 0.62 pF and 0.64 uA of margin, 1.8 V/us, the
0 to 2 mA step in 10 ns left power-good high for 1.4 to 2.1 ns below 90 %. At 1.24 pF and
1.64 uA, the larger capacitor outran the boost stage and the time grew to 4.9 to 38 ns. At 0.31 pF
and 0.3 uA, 1.8 V/us, kept, it is 0.8 to 1.4 ns. The comparator's own output falls 0.7 ns before
VOUT reaches 1.08 V, and the testbench's path through the sequencer (d_cosim and Icarus at 1 ns
precision) adds about 2.6 ns. A fourth run replaced that path in the droop bench by the
sequencer synthesised to the kit's cells and simulated on transistors, as the pd bench does.
Power-good then fell before VOUT reached 1.08 V at ss_cold and ff_hot, 0 ns high below 90 %,
and the row is met. The bench takes about 25 minutes a corner instead of 3.

## 29. Ringing cross-check that compared nothing at 1 and 2 mA

At 1 and 2 mA the step response is overdamped and the cross-check compared the loop-gain margin
with a bound, reading 0. An overdamped two-pole fit now reads zeta at every load. The
second-order relation between zeta and margin tends to 90 degrees, while the loop's margin there is
100 to 109 degrees with the Rz zero. Two loop models with a zero, identified from the step on a
capacitive and on a resistive output, did not fit the real records, which hold a fast ring near
12 MHz and a slow pole. Above 90 degrees the step is now held to 90 degrees, which still catches a
loop that really rings. The fit first also rejected a resolved zeta of 6.8 whose margin was known
to 0.12 degrees, and now gates on the margin's spread, with zeta only to a factor of two.

## 30. Metal 1 spacing after the amplifier's bias mirror was shortened

Two pins of ib landed 0.335 um apart on one track, and the layout script joined pins only within
0.33 um, the via spacing, so each got a via and their met1 strips sat 0.075 um apart. Pins are now
joined within the met1 spacing of 0.40 um.

## 31. VIN lockout release spread to the lowest VIN

The first lockout released near 1.58 V. Its pair of 20 um^2 a device and its mirror spread the
release by about 12 mV a sigma at VIN, so at 3 sigma it reached 1.614 to 1.617 V at ss, -40 C,
within 6 mV of the 1.62 V that the regulator must start from. Both points were lowered by about
20 mV on a divider of the kit's 0.69 um resistor width. In a 20-seed run of each corner the worst
seed then released at 1.575 V and held at 1.488 V.

## 32. Model released the loop 0.7 us early

The first model raised vin_ok as soon as VIN was above the lockout's rising point. On
transistors the lockout runs on the bias block and needs about 0.7 us after bias_en at tt to
settle, so the model released the loop seven clock cycles before the transistors. The pgcmp
block run now measures that start time, and the model holds vin_ok low for it after bias_en. The
model's wake-up then matched the transistors within 2.8 % at tt.

## 33. Model gate left at an old VIN while idle

While the model waited with enable low, its gate kept the VIN of the moment it went idle. A VIN
that rose before the next wake turned the pass device on at the first step after bias_en and
lifted VOUT to about 0.5 V with loop_en low. An unknown loop_en at power-up did the same, because
a real value selected by an unknown condition came out as 0 V. The model now ties the gate to
VIN on leaving the wait and counts an unknown enable as low. The sequencer's testbench found the
first case, and its pytest keeps it.

## 34. Model bench compared with a wake-up at the wrong supply

The model bench ran the transistors' wake-up from the wake bench's deck, whose own
`.param vdd=1.8` came after the corner's header and set VIN to 1.8 V at every corner, while the
model ran at the corner's VIN. At ss_cold the transistors then woke in 7.352 us rather than
7.712 us, and the error read 6.8 % rather than 1.8 %. The bench now drops the deck's supply line,
sets the corner's VIN before `.end`, checks the VIN that the run measured, and stops with an error
when the sequencer's compiled file is missing rather than running with no sequencer.

## 35. PSRR stretch row: three attempts, none kept

The stretch row psrr asks for 25 dB at 100 kHz and 1 mA; the extracted core gives 14.6 dB at
ss_cold. With the Miller capacitor from VOUT to the gate, the gate follows VOUT above the
amplifier's dominant pole, the pass device's Vsg then carries the VIN ripple, and VOUT follows VIN
except for the loop gain: PSRR at 100 kHz is close to |T(100 kHz)|, so 25 dB needs a crossing near
2 MHz at ss_cold rather than the 0.58 MHz of the design. Three changes were tried through
`signoff sim` on a scratch copy of the project. The first ran on the configuration as it is
(extracted core), with the psrr bench at ss_cold and the stb bench at ff_hot. The second and third
ran on a copy of the configuration without the layout keys (schematic core), with the psrr and stb
benches at tt, ss_cold and ff_hot, and the third also with the iq bench at tt. The design was left
as it was.

1. A MIM capacitor of 5, 10 or 15 pF from the gate to VIN in the pass cell, so that the gate
   follows VIN: PSRR fell to 14.4, 14.3 and 14.1 dB at ss_cold, since VOUT still follows VIN
   through gm_pass, and the phase margin at no load, ff_hot fell to 42.6, 36.8 and 33.6 degrees.
2. Cc cut from 6.0 to 1.8 pF (30 um a side) with Rz as it is: 24.4 dB at ss_cold and a crossing of
   1.8 MHz at tt, 1 mA, but 23.6 degrees of phase margin at no load, ff_hot, as the crossing
   passes the light-load output pole.
3. Cc at 1.57 pF (28 um a side) with a res_high_po bleeder from VOUT to ground to lift the
   light-load pole: 25.5, 27.3 and 29.2 dB at ss_cold, tt and ff_hot. A 24 kohm bleeder (iq
   139.8 uA at tt, inside the 150 uA limit) left 29.3 degrees at no load, ff_hot, against the
   binding 45 degrees. A 3.8 kohm bleeder (about 300 uA, iq 372 uA) gave 49.8 degrees, still under
   the 55 degrees of the stretch row pm_stretch, which the design meets today.

Within the quiescent-current limit and with the present amplifier, these changes leave the row out
of reach. A different amplifier or output stage was not tried. The row stays on the pending list
with its figure.

## 36. Reference detector on a degenerated NMOS

The first reference detector compared VREF with the Vgs of an NMOS carrying a bias-mirror current
through a res_high_po degeneration. Over 20 seeds its threshold spread by 13 to 16 mV a sigma
(0.511 to 0.577 V at ss_cold), because the bias current spreads by 9.5 % a sigma there and the
resistor's drop scales with it, and it took 81 ns to fall at ss_cold, as the VREF step kicked its
drain to -0.3 V through Cgd. The detector now compares VREF with a diode's Vgs through a PMOS pair
made 4:1, whose built-in offset rises with temperature as the Vgs falls.

## 37. Detector nets joined to the brown-out replica

The detector's pair first used the nets `ra` and `rb`, which the brown-out replica legs of the same
subcircuit already used. The subcircuit joined them silently, `hold` stayed high and `ref_ok`
never rose. The detector's nets are now `refa` and `refb`.

## 38. Detector second stage slow with VREF at 0 V

With VREF at 0 V the detector pair's common source sits one Vsg above ground, so its output rises
only to about 0.55 V. A 1/1 um nfet needed about that to trip, which took 86 ns at ff_hot. A short
LVT nfet trips near 0.3 V, in 33 ns.

## 39. Current limit acting at 2.27 mA

The first current limit used a 1 um sense slice and a 1 um pull-up diode against 10 um fingers.
The narrow slice carried 1.7 to 1.9 times its share of the current and the pull-up mirror gained
7.7 instead of 20, so the short-circuit current came out 2.3 times the onset: the onset fell to
2.27 mA at ss_cold, 1.62 V, while ff_hot reached 9.8 mA. The slice is now 5 um wide, the pull-up
mirror has equal 2 um fingers, and a 2 uA reference against a 24:1 sink centres the limit.

## 40. Spread of the limit's reference

The limit's reference follows the bias current, which spreads by about 10 % a sigma at ss_cold, so
over 20 seeds the onset runs from 2.93 to 4.40 mA there. The 24:1 ratio places the limit between
the 2.5 mA floor and the 4 to 12 mA window, and the mean less 3 sigma of the 100 ohm short current
is about 3.8 mA at ss_cold. The trimmed reference is the way to a tighter limit.

## 41. Decks rerun outside their run folder

A bench deck rerun by hand outside its signoff run folder lacks the run's `.spiceinit`
(`ngbehavior=hsa`), and plain ngspice then gave a 0.1 ohm short current of 8.30 mA instead of
7.09 mA at tt. Decks are rerun with the run's `spice/.spiceinit` beside them.

## 42. Droop record from power-up

The droop bench ran the kit-cell sequencer for 52 us at 1 ns steps from power-up, 16 to 19
CPU-minutes a corner, above the budget's 10 minutes a run. It now starts with VIN up and a short
wake, keeps only the steps that take VOUT below 90 % in one 21 us record with a 2 ns step limit
and the KLU solver, and the small steps run in the ride bench through d_cosim.

## 43. Droop step taken before the loop had settled

A first short droop record placed the 0 to 2 mA step 1 us after a 1 mA to 0 ramp, before the loop
had settled. It gave a dip to 0.889 V and a lead of 0.62 ns at tt, against 0.903 V and 1.27 ns
from rest. The 0 to 2 mA step now comes first, from the settled no-load state.

## 44. Step limit and the droop lead

With a 10 ns step limit the droop bench gave power-good a lead of 0.28 ns over VOUT's crossing of
90 % at ss_cold, against 0.21 ns at 1 ns. The limit is 2 ns, which gives 0.19 ns. The lead is thin
at ss_cold, and the row holds it at 0 ns.

## 45. Smallest circuit for the pg seeds

The pg bench was cut to the blocks that set power-good, with and without the pass device, to save
time on its 60 mismatch runs. It saved under 3 %, because the 10 MHz clock's edges set the number
of steps. The whole macro stays, and the record was shortened instead.

## 46. Ideal load current below ground

The first beyond bench loaded VOUT with an ideal 1 mA current source. In a 0.3 us VIN dip below
the lockout the loop is held off, and the source drove VOUT to -0.95 V. The load now turns
resistive below 0.2 V.

## 47. Reference detector's falling threshold at ff, 85 C, high resistors

The crossings sweep found the detector's falling threshold at 0.448 V at ff, 85 C, 1.98 V with
high resistors and capacitors, under the 0.45 V floor, while the three corners gave 0.47 to
0.50 V. High resistors lower the bias current and with it the diode's Vgs, and the 20 mV of
hysteresis took the falling point below the floor. The hysteresis current was halved by
lengthening its four stacked units from 2 to 4 um, which raised every falling point by about
8 mV and left the rising points as they were. The falling threshold there is now 0.456 V.

## 48. Power-good high below 90 % on falls of 0.5 to 2.7 V/us

Load steps of 0 to 2 mA with 200 to 500 ns edges and VIN falls of 1.98 to 1.62 V in 200 to 400 ns
take VOUT through 90 % at 0.5 to 2.7 V/us, and the slew bench found pg_raw high below 90 % for
159 ns in all at tt, 125 ns at ff_hot and 90 ns at ss_cold, up to 38.5 ns in one event (tt, 200 ns
VIN fall). On ramps forced on VOUT the droop path tripped only above about 1.25 V/us at ss_cold,
1.75 V/us at tt and 2.75 V/us at ff_hot, and below that the level path decided late for three reasons. The tap lagged
VOUT by about 6 ns behind its 0.8 pF load, VREF behind 10 kohm sagged by 3 to 6 mV as the
amplifier's tail followed VOUT, and d2 rested near cs with xmn in triode, so it had to slew about
0.35 V before a second stage on 0.5 uA flipped, 50 to 60 ns in all. The comparator now has a clamp
from d2 into d1 driven by o2, a 12 uA tail with a mirror twice as wide, a 6 uA second stage and an
LVT pull-down on o2 in the output gate, and 1.7 pF from VOUT to the tap makes the tap lead VOUT.
pg_raw now falls at least 2.9 ns before VOUT reaches 1.08 V (ff_hot, 200 ns step), 8.6 ns at tt
and 20.9 ns at ss_cold. The comparator draws 12 uA more at tt, the loop is released 3 clock
cycles later at ss_cold, so the wake-up there grew by 0.33 us to 8.15 us, and the rising point at
ff_hot moved up by 0.17 % of 1.2 V, because the clamp is barely off at the output gate's
threshold there. With the clamp's body on d2 instead of cs that shift was 0.34 %.

## 49. Clamped comparator held high by its own clamp

A trial with the clamp from d2 into d1 and a second stage of twice the mirror's density stayed
high with VOUT at 83 % at tt. With o2 low the clamp conducts both ways, so it joined d1 and d2,
and the stronger second stage kept o2 low at the mirror's balance. The second stage stays at the
mirror's density, where the joined nodes leave o2 rising. At half the density it moved both
thresholds up by 38 mV at the tap at ff_hot, where cs sits only 0.25 V above d1.

## 50. Comparator trials not kept

Each trial ran the slew bench or a comparator harness with the same events. The clamp into vss
starved d1, whose mirror then lagged, and left pg_raw 5 ns late at tt. A regular pfet_01v8 clamp is
off at the trip at every corner but left pg_raw 6 ns late at tt on a 1.5 V/us fall. An LVT clamp
with its body on VIN kept the ff_hot thresholds within 1 mV of the landed comparator's but was
1.6 ns slower there. A 16 uA tail gained nothing at ff_hot, a 20/6 pair was 4 ns slower, and an RC
filter of 100 kohm and 2 pF on the comparator's VREF made it 2 ns later at ff_hot, because the
pair's own common source then moved the filtered node. Tail and load units at l = 1, which would
have spared the bias node 0.6 pF, carried 40 % more current at ff_hot and moved its thresholds by
3 mV.
