# thrift-rail datasheet

Capless 1.2 V low-dropout regulator hard macro, SKY130, 1.8 V devices

## 1. Description

thrift-rail regulates VOUT to 1.2 V from a VIN of 1.62 to 1.98 V for loads of 0 to 2 mA between
-40 and 85 C, on a 200 pF MIM capacitor inside the macro. It serves the always-on domain of a chip
that sleeps most of the time, so it wakes from a leakage-level power-down to a regulated output
in well under 10 us.

A PMOS pass device is driven by a PMOS-input folded-cascode error amplifier and compensated by a
Miller capacitor with a series nulling resistor from VOUT to the pass gate. A self-biased
beta-multiplier with start-up feeds the amplifier and the power-good comparator. The comparator
takes its threshold from a second tap of the feedback divider, and it also carries a VIN lockout
that holds the loop off below about 1.51 V. A SystemVerilog sequencer, clocked at 10 MHz through
one clock gate, wakes the bias, releases the loop and debounces power-good. With enable low, VOUT
is pulled to ground, the pass gate is tied to VIN and no block draws bias.

```
 VIN ──┬──────────────┬──────────────────────────────┬──────────────┐
       │              │                              │        ┌─────┴──────┐
  ┌────┴─────┐ ib_ea  │  ┌───────────────┐   gate    │        │ pass       │
  │ bias     ├────────┼─►│ ea            ├───────────┴────────┤ PMOS, gate │
  │ β-mult., │        │  │ folded casc., │◄─ inn              │ clamp, VOUT│
  │ start-up │ ib_cmp │  │ LVT pair      │   │  ┌─────────┐   │ pull-down  │
  └─┬────┬───┘──┐     │  └──▲────────────┘   │  │ miller  │   └─────┬──────┘
 bias_en bias_ok│     │     VREF 0.6 V       │  │ Cc + Rz ├── gate  │
                │     │                      fb └────┬────┘         │
                │     │                 ┌────┴───────┴─┐   VOUT ────┴──┬── 200 pF MIM
                │     │       pgtap ◄───┤ div, 26 units├───────────────┤
          ┌─────▼─────┴─┐               └──────────────┘               └── load 0 to 2 mA
          │ pgcmp, VIN  │◄── VREF
          │ lockout     │
          └─────┬───────┘ pg_raw, vin_ok, ref_ok
          ┌─────▼────────────────┐   CLK 10 MHz, EN
          │ thrift_rail_seq (SV) ├──► bias_en, loop_en, PG
          └──────────────────────┘
```

Stability is measured inside the closed loop, by Middlebrook voltage and current injection at
the break between the divider tap and the amplifier input, with the Miller loop closed. The
amplifier, its bias and the Miller network are drawn, and every figure below simulates them as
extracted inside the whole circuit. The pass device, the divider, the comparator and the output
capacitor are simulated from their schematics with estimated wire loads.

## 2. Pins

The macro's pins are listed below.

| pin | direction | function |
|---|---|---|
| VIN | supply | input supply, 1.62 to 1.98 V, also the supply of the sequencer |
| VSS | supply | ground |
| VREF | input | 0.6 V reference |
| CLK | input | 10 MHz clock of the sequencer |
| EN | input | active-high enable, asynchronous |
| VOUT | output | regulated 1.2 V, 0 to 2 mA |
| PG | output | power-good, high once VOUT has been above its rising point for 8 clock cycles |

## 3. Operating conditions

The macro meets every figure of section 4 within the conditions below.

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| VIN | 1.62 | 1.8 | 1.98 | V |
| VREF | | 0.6 | | V |
| load current | 0 | | 2 | mA |
| ambient temperature | -40 | 27 | 85 | C |
| clock | | 10 | | MHz |

A reference detector holds the loop off and power-good low while VREF is below a threshold of
about 0.5 V that the bias block sets. It cannot tell a VREF just above that threshold from 0.6 V,
so VREF must rise to 0.6 V at least as fast as 0.6 V in 10 us and must never rest between 0.45 and
0.56 V with EN high. A slower rise, or a drop to such a level, can leave power-good high with VOUT
between 80 and 90 % of 1.2 V.

The sign-off corners are tt (1.8 V, 27 C, typical resistors and capacitors), ss_cold (1.62 V,
-40 C, slow devices, high resistors and capacitors) and ff_hot (1.98 V, 85 C, fast devices, low
resistors and capacitors).

## 4. Electrical characteristics

The table gives each row of the specification and of the project's own with its limit and its
worst figure at each corner, taken from the sign-off run `signoff run signoff/thrift_rail.toml`
of revision 7a504ce, as `.ci/run` ran it on a clean clone with an empty HOME on
2026-12-25 (the circuits, benches and configuration have not changed since). A second run of
`.ci/run` on a clean clone of revision 0d0c844 gave the same worst figure in every row at every
corner. A dash marks a corner
at which the row is not run. Rows of a mismatch run give the worst of their 20 fixed seeds. The table is written by `doc/characteristics.py` from that run's values.

| row | limit | tt | ss_cold | ff_hot | status | source |
|---|---|---|---|---|---|---|
| VOUT settled at 1 mA after a wake-up of the whole circuit, logic running, typical corner (main_tt) | 1.164 to 1.236 V | 1.2 | - | - | met | transistors, core extracted |
| VOUT settled at 1 mA after a wake-up of the whole circuit, logic running (main) | 1.164 to 1.236 V | 1.2 | 1.2 | 1.2 | met | transistors, core extracted |
| loop phase margin, external load 0 to 2 mA (pm) | at least 45 deg | 58.08 | 63.35 | 55.82 | met | transistors, core extracted |
| loop gain margin, external load 0 to 2 mA (gm) | at least 10 dB | 12.42 | 12.78 | 12.5 | met | transistors, core extracted |
| phase margin from the ringing of a small load step, against the loop-gain reading (pm_ring) | at most 10 deg | 5.64 | 4.04 | 6.38 | met | transistors, core extracted |
| loop phase margin, external load 0 to 2 mA (pm_stretch, stretch) | at least 55 deg | 58.08 | 63.35 | 55.82 | met | transistors, core extracted |
| enable to VOUT within 2% of its settled value, 1 mA load (wake) | at most 10 us | 5.613 | 7.712 | 4.466 | met | transistors, core extracted |
| VOUT undershoot for a 0.1 to 2 mA load step with 10 us edges (undershoot) | at most 300 mV | 13.95 | 12.77 | 13.55 | met | transistors, core extracted |
| worst \|VOUT - 1.2 V\| over VIN 1.62 to 1.98 V and load 0 to 2 mA (vout_acc) | at most 3 % | 0.01333 | 0.01083 | 0.01917 | met | transistors, core extracted |
| the same over a fixed-seed mismatch run (vout_acc_mm) | at most 3 % | 0.5333 | - | - | met | transistors, core extracted, 20 seeds |
| enabled quiescent current from VIN, no external load, divider included (iq) | at most 150 uA | 91.39 | - | - | met | transistors, core extracted |
| power-down current from VIN with enable low (ipd) | at most 2 uA | - | - | 0.3961 | met | transistors, core extracted |
| VOUT pulled to ground with enable low (vout_off) | at most 10 mV | 0.0001351 | 9.331e-05 | 0.0001208 | met | transistors, core extracted |
| VOUT, as a share of 1.2 V, where power-good rises (pg_rise) | 90 to 95 % | 93.82 | 93.84 | 93.73 | met | transistors, core extracted |
| the same over a fixed-seed mismatch run (pg_rise_mm) | 90 to 95 % | 93.33 to 94.15 | - | - | met | transistors, core extracted, 20 seeds |
| time that power-good is high while VOUT is below 90% of 1.2 V (pg_false_high) | at most 0 ns | 0 | 0 | 0 | met | transistors, core extracted |
| the same over a fixed-seed mismatch run (pg_false_high_mm) | at most 0 ns | 0 | - | - | met | transistors, core extracted, 20 seeds |
| bias enable to the beta-multiplier current within 5% of its final value, from a dead start (bias_start) | at most 2 us | 0.409 | 0.3363 | 0.3974 | met | transistors, core extracted |
| PSRR at 100 kHz, 1 mA load (psrr, stretch) | at least 25 dB | 16.33 | 14.59 | 18.27 | missed | transistors, core extracted |
| wake-up time of the model, parameterised from block runs at the same corner, against the transistors (model_wake) | at most 15 % | 3.405 | 1.849 | 3.648 | met | model against transistors |
| failed checks of the self-checking bench around the model (seq_bench) | at most 0 | 0 | - | - | met | RTL in Icarus |
| outputs unknown after reset in Icarus (seq_reset) | at most 0 | 0 | - | - | met | RTL in Icarus |
| routing and DRC violations of the stock OpenROAD flow (flow_routed) | at most 0 | 0 | - | - | met | routed netlist, OpenROAD |
| worst setup slack at the slow and fast corners, 5% derate (flow_setup) | at least 0 ns | 77.5 | - | - | met | routed netlist, OpenROAD |
| worst hold slack at the slow and fast corners, 5% derate (flow_hold) | at least 0 ns | 0.159 | - | - | met | routed netlist, OpenROAD |
| time that power-good is high while VOUT is below 90% of 1.2 V, for a 0 to 2 mA load step with a 10 ns edge (pg_false_high_step) | at most 0 ns | 0 | 0 | 0 | met | transistors, core extracted |
| smallest Vds over Vdsat of the amplifier's signal path, at no load and at 2 mA (ea_headroom) | at least 50 mV | 110 | 93.59 | 99.59 | met | transistors, core extracted |
| highest VOUT through VIN ramps, brown-outs and a quick restart with enable high (modes_peak) | at most 1.236 V | 1.211 | 1.203 | 1.228 | met | transistors, core extracted |
| time that power-good is high while VOUT is below 90% of 1.2 V, through the same supply events (modes_pg_false_high) | at most 0 ns | 0 | 0 | 0 | met | transistors, core extracted |
| worst \|VOUT - 1.2 V\| before each next supply event, once VIN is back (modes_recovery) | at most 3 % | 0.01092 | 0.01067 | 0.01367 | met | transistors, core extracted |
| VIN at which the lockout releases, on a 40 mV/us rise (lockout_rise) | at most 1.6 V | 1.56 | 1.561 | 1.558 | met | transistors, core extracted |
| VIN at which the lockout holds the loop off, on a 40 mV/us fall (lockout_fall) | at least 1.45 V | 1.509 | 1.51 | 1.511 | met | transistors, core extracted |
| VIN at which the lockout releases, over a fixed-seed mismatch run (lockout_rise_mm) | at most 1.6 V | - | 1.578 | - | met | transistors, core extracted, 20 seeds |
| VIN at which the lockout holds the loop off, over a fixed-seed mismatch run (lockout_fall_mm) | at least 1.45 V | - | 1.486 | - | met | transistors, core extracted, 20 seeds |
| wake-up of the real-number model at 1 mA, parameterised from the block runs of the same corner (model_wake_time) | at most 10 us | 5.804 | 7.855 | 4.629 | met | model in Icarus |
| time that power-good is low through 10 ns load steps of 0 to 0.2 mA and 0.1 to 0.4 mA, which keep VOUT above its falling point (pg_false_low_step) | at most 0 ns | 0 | 0 | 0 | met | transistors, core extracted |
| VOUT, as a share of 1.2 V, where power-good rises, over a fixed-seed mismatch run (pg_rise_mm_corners) | 90 to 95 % | - | 93.43 to 94.17 | 93.24 to 94.23 | met | transistors, core extracted, 20 seeds |
| time that power-good is high while VOUT is below 90% of 1.2 V, over a fixed-seed mismatch run (pg_false_high_mm_corners) | at most 0 ns | - | 0 | 0 | met | transistors, core extracted, 20 seeds |

The model rows compare the real-number model with the transistors at the same corner (section 12).
The seq rows run the RTL in Icarus around the model, and the flow rows the routed netlist in
OpenROAD (section 14); neither has a process corner of its own, so each runs once. In the whole
circuit the amplifier, the bias block and the Miller network are extracted from their layouts, and
the pass device, the divider, the comparator and the output capacitor are simulated from their
schematics. The sequencer runs as its RTL in Icarus through ngspice's d_cosim, except in the pd and
droop benches, which run its synthesised netlist as the kit's standard cells on transistors, so the
power-down row includes the logic's leakage and the clock gate's switching current.

The drawn core is judged once more by `signoff run signoff/thrift_rail_core.toml`, which adds
DRC, LVS and extraction of the three cells and the extracted stability and bias start rows. It
ends in SIGNOFF PASS, with the same phase margin of 55.82 degrees (ff_hot, no load) and gain
margin of 12.42 dB (tt, 2 mA). The run of `signoff/thrift_rail.toml` ends in SIGNOFF PASS too, as
signoff prints a missed stretch row as a note.

Every row of the specification is met except the stretch row psrr, 14.59 dB at ss_cold against
25 dB (section 8). It stays on the project's pending list, which CI prints, with its figure.

## 5. Stability

The loop gain below is measured by the stb bench at each corner, with no load and at 2 mA, on the
extracted core. The phase is unwrapped from its low-frequency value, so a margin is read at the
first unity crossing without a jump of 360 degrees.

![Loop gain magnitude and unwrapped phase](figures/loop_gain.png)

The table gives the phase margin, the gain margin and the difference between the phase margin read
from the ringing of a small load step and the loop-gain reading, at each corner and load, from the
same sign-off run as section 4. The phase margin is least at no load, where the pass device's pole
is lowest, and the gain margin is least at 2 mA.

| corner | load | phase margin | gain margin | ringing against loop gain |
|---|---|---|---|---|
| tt | 0 | 58.08 deg | 33.14 dB | 4.30 deg |
| tt | 50 uA | 75.47 deg | 27.80 dB | 1.53 deg |
| tt | 200 uA | 92.95 deg | 21.33 dB | 5.64 deg |
| tt | 1 mA | 103.84 deg | 14.13 dB | 1.00 deg |
| tt | 2 mA | 105.51 deg | 12.42 dB | 0.47 deg |
| ss_cold | 0 | 63.35 deg | 33.94 dB | 4.04 deg |
| ss_cold | 50 uA | 82.14 deg | 27.74 dB | 3.84 deg |
| ss_cold | 200 uA | 97.09 deg | 21.01 dB | 3.69 deg |
| ss_cold | 1 mA | 104.91 deg | 14.31 dB | 0.70 deg |
| ss_cold | 2 mA | 106.05 deg | 12.78 dB | 0.34 deg |
| ff_hot | 0 | 55.82 deg | 31.78 dB | 3.88 deg |
| ff_hot | 50 uA | 70.73 deg | 27.41 dB | 0.18 deg |
| ff_hot | 200 uA | 88.57 deg | 21.61 dB | 6.38 deg |
| ff_hot | 1 mA | 102.16 deg | 14.39 dB | 1.40 deg |
| ff_hot | 2 mA | 104.43 deg | 12.50 dB | 0.64 deg |

## 6. Wake-up and power-down

Enable opens the sequencer's clock gate. Two cycles later `bias_en` rises and the bias block
starts. The state machine leaves reset two cycles after both `bias_ok` and `vin_ok` are high,
and it raises `loop_en` 24 cycles later. The amplifier then slews the gate down and VOUT up
through the Miller capacitor. Power-good rises once `pg_raw` has been high for 8 cycles. Enable
low clears every flop at once, the gate clamp ties the pass gate to VIN, and VOUT is pulled to
ground.

| event | clock cycles | time at 10 MHz |
|---|---|---|
| enable to `bias_en` | 2 | 0.1 to 0.2 us |
| `bias_ok` and `vin_ok` to the state machine's release | 2 | 0.2 us |
| release to `loop_en` | 24 | 2.4 us |
| `pg_raw` high to `PG` | 8 to 10 | 0.8 to 1.0 us |

The waveform shows the wake-up at 1 mA at each corner, with the sequencer's signals at tt, from
the wake bench on the extracted core.

![Wake-up at 1 mA](figures/wake.png)

The power-down waveform below is from the pd bench at tt, in which the sequencer runs as the
kit's standard cells on transistors.

![Power-down](figures/power_down.png)

## 7. Load steps

The first record is the specification's step of 0.1 to 2 mA with 10 us edges. The second steps
0 to 2 mA and back with edges of 10 ns, 1 us and 10 us, which lie outside the specification and
are given for reference. Both are from the extracted core at tt.

![Load steps](figures/load_steps.png)

The table gives the VOUT dip on the 0 to 2 mA step and the peak on the release for each edge, from
`signoff sim signoff/thrift_rail.toml edges --corner CORNER` on the extracted core.

| edge | corner | dip at 0 to 2 mA | peak at 2 mA to 0 |
|---|---|---|---|
| 10 ns | tt | 296 mV | 186 mV |
| 10 ns | ss_cold | 264 mV | 166 mV |
| 10 ns | ff_hot | 316 mV | 201 mV |
| 1 us | tt | 102 mV | 102 mV |
| 1 us | ss_cold | 88 mV | 93 mV |
| 1 us | ff_hot | 104 mV | 101 mV |
| 10 us | tt | 35 mV | 35 mV |
| 10 us | ss_cold | 32 mV | 34 mV |
| 10 us | ff_hot | 32 mV | 32 mV |

A 10 ns step of 2 mA is far faster than the loop, whose unity crossing lies near 0.5 to 1 MHz,
and 2 mA drawn from the 200 pF capacitor alone lowers VOUT by 10 mV in each nanosecond until the
pass device catches up. Power-good falls on
the 10 ns step before VOUT reaches 90 % (row pg_false_high_step).

## 8. Supply rejection

PSRR at 1 mA, from the psrr bench at each corner on the extracted core, is plotted below. It
misses the stretch row of 25 dB at 100 kHz, because the loop's crossing near 0.5 to 1 MHz leaves
too little loop gain there. A crossing near 2 MHz would meet it, and the phase margin at light
load does not allow one within the quiescent-current limit. On the schematic core, a smaller
Miller capacitor with a 48 uA bleeder on VOUT reached 25.5 dB at ss_cold but left 29 degrees of
phase margin at no load, ff_hot (log of design failures, entry 35).

![PSRR](figures/psrr.png)

## 9. Output noise

ngspice has no periodic noise analysis, so the figures below are estimates from its small-signal
.noise analysis about the enabled operating point at 1 mA, from the noise bench
(`signoff sim signoff/thrift_rail.toml noise --corner CORNER`) on the extracted core. The
sequencer is not in the noise bench, so the switching current of its cells on VIN, which reaches
VOUT through the supply rejection of section 8, is not included. The reference is an ideal 0.6 V source behind the bench's
5 kohm, whose noise is included and reaches VOUT with the loop's gain of 2.

| corner | density at 1 kHz | density at 100 kHz | total, 10 Hz to 1 MHz |
|---|---|---|---|
| tt | 423 nV/sqrt(Hz) | 129 nV/sqrt(Hz) | 104 uV rms |
| ss_cold | 402 nV/sqrt(Hz) | 117 nV/sqrt(Hz) | 91 uV rms |
| ff_hot | 436 nV/sqrt(Hz) | 134 nV/sqrt(Hz) | 113 uV rms |

![Output noise](figures/noise.png)

## 10. Power-good and lockout

Power-good rises between 90 and 95 % of 1.2 V and is never high while VOUT is below 90 %. The
rising points below are read at the VOUT pin on the debounced output, so they include the
1 us debounce on a 10 mV/us ramp. The lockout points are read on VIN ramps of 40 mV/us.

The table gives the rising point, from the row pg_rise at each corner and from 20 fixed mismatch
seeds at each corner (rows pg_rise_mm at tt and pg_rise_mm_corners at ss_cold and ff_hot), and
the falling point, which the pg bench prints in the same runs (fall_pct) and no row judges. Both
are given as a share of 1.2 V, from the sign-off run of section 4.

| corner | rising point | rising, 20 seeds: mean, sigma, least to most | falling point | falling, 20 seeds: mean, sigma, least to most |
|---|---|---|---|---|
| tt | 93.82 % | 93.82 %, 0.21 %, 93.33 to 94.15 % | 92.59 % | 92.62 %, 0.21 %, 92.18 to 92.96 % |
| ss_cold | 93.84 % | 93.87 %, 0.22 %, 93.43 to 94.17 % | 92.62 % | 92.66 %, 0.22 %, 92.20 to 92.98 % |
| ff_hot | 93.73 % | 93.77 %, 0.24 %, 93.24 to 94.23 % | 92.49 % | 92.52 %, 0.24 %, 92.04 to 92.99 % |

The rising point's mean + 3 sigma is 94.52 % at worst (ss_cold) and the falling point's
mean - 3 sigma 91.81 % at worst (ff_hot), both inside 90 to 95 %. Power-good was never high while
VOUT was below 90 % in any of these 63 runs, nor through the supply events of the modes bench.

The VIN lockout holds the loop off below its falling point and releases it above its rising point.
The table gives both from the pgcmp bench at each corner and over 20 mismatch seeds at ss_cold,
where the release spreads highest (rows lockout_rise, lockout_fall, lockout_rise_mm and
lockout_fall_mm).

| corner | release on a rising VIN | hold on a falling VIN |
|---|---|---|
| tt | 1.560 V | 1.509 V |
| ss_cold | 1.561 V | 1.510 V |
| ff_hot | 1.558 V | 1.511 V |
| ss_cold, 20 seeds: mean, sigma | 1.560 V, 11.4 mV | 1.509 V, 11.5 mV |
| ss_cold, 20 seeds: least to most | 1.537 to 1.578 V | 1.486 to 1.525 V |

The release lies at least 42 mV below the lowest VIN of 1.62 V over the seeds, and the hold at
least 75 mV above the 1.41 V at which the amplifier stops working.

## 11. Duty-cycle current

Long sleep and wake records use the real-number model of section 12, because a transistor run of
1000 cycles is far beyond a CI budget. Each cycle is 100 us on with a 1 mA resistive load and then
off with no load, and each record runs 1000 cycles. The average VIN current includes the load.

The table gives the records of `make duty CORNER=tt`, `CORNER=ss_cold` and `CORNER=ff_hot` on
revision 0d0c844, whose circuits and model are those of section 4. Each command runs the model bench at its corner, which writes the model's
parameters from the block runs, and then `model/duty.py`, which runs the three records in Icarus
with the RTL sequencer. In every record power-good rose once in each of the 1000 cycles and was
never high while VOUT was below 90 %.

| corner | 0.1 % duty | 1 % duty | 10 % duty | enable to power-good |
|---|---|---|---|---|
| tt | 1.045 uA | 10.44 uA | 104.4 uA | 6.45 us |
| ss_cold | 1.008 uA | 10.08 uA | 100.8 uA | 8.35 us |
| ff_hot | 1.113 uA | 10.82 uA | 107.9 uA | 5.35 us |

Almost all of each figure is the 1 mA load itself and the regulator's quiescent current while on.
The model's power-down current is that of the analog blocks alone, taken from the block runs
(0.28 nA at tt). It leaves out the sequencer's standard cells, which the pd bench runs on
transistors: the whole macro's power-down current of section 4 (0.158 uA at tt, 0.124 uA at ss_cold and 0.396 uA at ff_hot, from `signoff sim signoff/thrift_rail.toml pd --corner CORNER`) is to be added to each
figure for the true average, which moves the 0.1 % figures by 12 to 36 %.

## 12. Real-number model

`model/thrift_rail.sv` models the analog blocks with their equations: the bias start as a
delay, the amplifier as a transconductance limited by its sink and source currents, the pass
device as a square law on a smoothed overdrive with a drain slope, the Miller branch as Cc in
series with Rz, the output node with the divider and the load, the comparator's thresholds and
delay, and the lockout's hysteresis. The model bench takes every parameter from block runs at the
corner that it runs at, with the drawn core extracted, and compares the model's wake-up at 1 mA
with the transistors' wake-up.

The table gives the model bench's figures at each corner, from its
run in the sign-off run of section 4, which `signoff sim signoff/thrift_rail.toml model --corner
CORNER` repeats for one corner. The specification allows the model's wake-up to differ from the transistors' by at
most 15 %.

| corner | model wake-up | transistor wake-up | error |
|---|---|---|---|
| tt | 5.804 us | 5.613 us | 3.41 % |
| ss_cold | 7.855 us | 7.712 us | 1.85 % |
| ff_hot | 4.629 us | 4.467 us | 3.65 % |

The model's wake-up is the time from enable to VOUT within 2 % of its settled value, as in the
wake bench. It runs with the RTL sequencer in Icarus. The model is slower than the transistors
at every corner by 0.14 to 0.19 us.

## 13. Layout

The amplifier, the bias block and the Miller network are drawn by `layout/core.py`. Each cell
has zero DRC errors and an LVS match in the sign-off of the drawn core.

| cell | area | extracted wiring |
|---|---|---|
| ea | 4820 um^2 | 598 fF |
| bias | 2996 um^2 | 303 fF |
| miller | 3664 um^2 | 312 fF |

![Amplifier](layout_ea.png)

![Bias block](layout_bias.png)

![Miller network](layout_miller.png)

## 14. Sequencer

The sequencer is synthesised to the kit's sky130_fd_sc_hd cells and taken through the stock
OpenROAD flow at the kit's slow and fast corners with a 5 % derate, by `flow/run.sh`.

Yosys reads the RTL with its slang front end, so the clock gate is the kit's
`sky130_fd_sc_hd__dlclkp_1`. The slow corner is ss at 100 C and 1.60 V, the fast corner ff at
-40 C and 1.95 V, each with its own Liberty, against the 10 MHz clock and a derate of 5 % early and
late on cells and nets. The four analog inputs are asynchronous and have an input delay of a fifth
of the period and no hold check. The parasitics come from OpenRCX's nominal rules at both corners.
The table gives the summary that the script wrote in the sign-off run of section 4 (command bench
`flow`, rows flow_routed, flow_setup and flow_hold).

| figure | limit | value |
|---|---|---|
| routing DRC, antenna and unrouted violations | 0 | 0 |
| setup slack, slow corner | at least 0 ns | 77.496 ns |
| setup slack, fast corner | at least 0 ns | 78.997 ns |
| hold slack, slow corner | at least 0 ns | 0.632 ns |
| hold slack, fast corner | at least 0 ns | 0.159 ns |
| cells, without tap and fill cells | | 65 |
| die | | 50.37 x 50.37 um |
| run time of the whole script, 2 threads | | 65 s |

The setup slack is set by the 20 ns output delay on `loop_en`, not by the logic. The sequencer's
timing in clock cycles is given in section 6.
