# thrift-rail datasheet

Capless 1.2 V low-dropout regulator hard macro, SKY130, 1.8 V devices

## 1. Description

thrift-rail regulates VOUT to 1.2 V from a VIN of 1.62 to 1.98 V for loads of 0 to 2 mA between
-40 and 85 C, on a 200 pF MIM capacitor inside the macro. It serves the always-on domain of a chip
that sleeps most of the time, so it wakes from a leakage-level power-down to a regulated output
in well under 10 us.

A PMOS pass device is driven by a PMOS-input folded-cascode error amplifier and compensated by a
Miller capacitor with a series nulling resistor from VOUT to the pass gate. A sense slice of the
pass device limits the output current to between 4 and 12 mA. A self-biased beta-multiplier with
start-up feeds the amplifier and the power-good comparator. The comparator takes its threshold
from a second tap of the feedback divider, and it carries a VIN lockout, which holds the loop off
below about 1.51 V, and a reference detector, which holds it off while VREF is below about 0.5 V.
A SystemVerilog sequencer, clocked at 10 MHz through one clock gate, wakes the bias, releases the
loop and debounces power-good. With enable low, VOUT is pulled to ground, the pass gate is tied to
VIN and no block draws bias.

```
 VIN ──┬───────────────┬──────────────────────────────┬────────────────────┐
  ┌────┴─────┐ ib_ea   │  ┌──────────────┐   gate     │    ┌───────────────┴───┐
  │ bias     ├─────────┼─►│ ea           ├────────────┴────┤ pass: PMOS, gate  │
  │ β-mult., │         │  │ folded casc. │◄── inn          │ clamp, pull-down, │
  │ start-up │ ib_cmp  │  └──▲───────────┘     │  ┌──────┐ │ current limit     │
  └─┬────┬───┘──┐      │    VREF 0.6 V         │  │miller│ └───┬────────────▲──┘
 bias_en bias_ok│      │                       fb └──────┘     │ VOUT       │ ilim
                │      │                ┌──────┴────────┐      ├── 200 pF   │ 2 uA
                │      │      pgtap ◄───┤ div, 26 units ├──────┤            │
          ┌─────▼──────┴───┐            └───────────────┘      └── load     │
          │ pgcmp: power-  │◄── VREF                                        │
          │ good, lockout, ├────────────────────────────────────────────────┘
          │ VREF detector  │
          └─────┬──────────┘ pg_raw, vin_ok, ref_ok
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
| VIN slew, VOUT within 3 % | | | 90 | mV/us |
| VREF | | 0.6 | | V |
| VREF rise, 0 to 0.6 V | | | 10 | us |
| load current | 0 | | 2 | mA |
| capacitance added on VOUT by the load | | | 0 | pF |
| ambient temperature | -40 | 27 | 85 | C |
| clock | | 10 | | MHz |

The stability figures hold for the macro's own 200 pF alone. Capacitance that the load adds on
VOUT lowers the phase margin at light load and can take it below 45 degrees.

The reference detector holds the loop off and power-good low while VREF is below a threshold of
about 0.5 V that the bias block sets. It cannot tell a VREF just above that threshold from 0.6 V,
so VREF must rise from 0 to 0.6 V within 10 us and must never rest between 0.45 and 0.56 V with
EN high. A slower rise, or a drop to such a level, can leave power-good high with VOUT down to
81.7 % of 1.2 V (section 10). VIN slews of up to 90 mV/us keep VOUT within 3 % at every corner,
and 360 mV/us does not (section 12). The specification itself bounds no slew.

The sign-off corners are tt (1.8 V, 27 C, typical resistors and capacitors), ss_cold (1.62 V,
-40 C, slow devices, high resistors and capacitors) and ff_hot (1.98 V, 85 C, fast devices, low
resistors and capacitors).

## 4. Electrical characteristics

The table gives each row of the specification and of the project's own with its limit and its worst
figure at each corner, from the sign-off run `signoff run signoff/thrift_rail.toml` of revision
9fc6a51, as `.ci/run` ran it on a clean clone with an empty HOME. `doc/record.py` kept that run's
values in `doc/record/`, and `doc/characteristics.py` writes the table from them. Unless a section
says otherwise, every figure of this datasheet comes from the same run. "not run" marks a corner at
which the row is not run. Rows of a mismatch run give the worst of their 20 fixed seeds. The plotted figures are drawn
by `make plots` on revision 9fc6a51, whose circuits are those of the run.

<!-- characteristics: generated by doc/characteristics.py from doc/record/thrift_rail.values.csv; do not edit -->

| row | limit | tt | ss_cold | ff_hot | status | source |
|---|---|---|---|---|---|---|
| VOUT settled at 1 mA after a wake-up of the whole circuit, logic running, typical corner (main_tt) | 1.164 to 1.236 V | 1.2 V | not run | not run | met | transistors, core extracted |
| VOUT settled at 1 mA after a wake-up of the whole circuit, logic running (main) | 1.164 to 1.236 V | 1.2 V | 1.2 V | 1.2 V | met | transistors, core extracted |
| loop phase margin, external load 0 to 2 mA (pm) | at least 45 deg | 59.66 deg | 65.06 deg | 57.36 deg | met | transistors, core extracted |
| loop gain margin, external load 0 to 2 mA (gm) | at least 10 dB | 14.42 dB | 13.75 dB | 14.69 dB | met | transistors, core extracted |
| phase margin from the ringing of a small load step, against the loop-gain reading (pm_ring) | at most 10 deg | 5.46 deg | 5.5 deg | 7.52 deg | met | transistors, core extracted |
| loop phase margin, external load 0 to 2 mA (pm_stretch, stretch) | at least 55 deg | 59.66 deg | 65.06 deg | 57.36 deg | met | transistors, core extracted |
| enable to VOUT within 2% of its settled value, 1 mA load (wake) | at most 10 us | 5.841 us | 8.148 us | 4.69 us | met | transistors, core extracted |
| VOUT undershoot for a 0.1 to 2 mA load step with 10 us edges (undershoot) | at most 300 mV | 13.84 mV | 12.68 mV | 13.45 mV | met | transistors, core extracted |
| worst \|VOUT - 1.2 V\| over VIN 1.62 to 1.98 V and load 0 to 2 mA (vout_acc) | at most 3 % | 0.01333 % | 0.01083 % | 0.01917 % | met | transistors, core extracted |
| the same over a fixed-seed mismatch run (vout_acc_mm) | at most 3 % | 0.5683 % | not run | not run | met | transistors, core extracted, 20 seeds |
| enabled quiescent current from VIN, no external load, divider included (iq) | at most 150 uA | 106.7 uA | not run | not run | met | transistors, core extracted |
| power-down current from VIN with enable low (ipd) | at most 2 uA | not run | not run | 0.4238 uA | met | transistors, core extracted |
| VOUT pulled to ground with enable low (vout_off) | at most 10 mV | 0.0001279 mV | 9.218e-05 mV | 0.0001212 mV | met | transistors, core extracted |
| VOUT, as a share of 1.2 V, where power-good rises (pg_rise) | 90 to 95 % | 93.81 % | 93.8 % | 93.91 % | met | transistors, core extracted |
| the same over a fixed-seed mismatch run (pg_rise_mm) | 90 to 95 % | 93.15 to 94.15 % | not run | not run | met | transistors, core extracted, 20 seeds |
| time that power-good is high while VOUT is below 90% of 1.2 V (pg_false_high) | at most 0 ns | 0 ns | 0 ns | 0 ns | met | transistors, core extracted |
| the same over a fixed-seed mismatch run (pg_false_high_mm) | at most 0 ns | 0 ns | not run | not run | met | transistors, core extracted, 20 seeds |
| bias enable to the beta-multiplier current within 5% of its final value, from a dead start (bias_start) | at most 2 us | 0.4089 us | 0.3359 us | 0.3981 us | met | transistors, core extracted |
| PSRR at 100 kHz, 1 mA load (psrr, stretch) | at least 25 dB | 16.34 dB | 14.6 dB | 18.27 dB | missed | transistors, core extracted |
| wake-up time of the model, parameterised from block runs at the same corner, against the transistors (model_wake) | at most 15 % | 2.829 % | 1.362 % | 3.018 % | met | model against transistors |
| failed checks of the self-checking bench around the model (seq_bench) | at most 0 | 0 | not run | not run | met | RTL in Icarus |
| outputs unknown after reset in Icarus (seq_reset) | at most 0 | 0 | not run | not run | met | RTL in Icarus |
| routing and DRC violations of the stock OpenROAD flow (flow_routed) | at most 0 | 0 | not run | not run | met | routed netlist, OpenROAD |
| worst setup slack at the slow and fast corners, 5% derate (flow_setup) | at least 0 ns | 77.5 ns | not run | not run | met | routed netlist, OpenROAD |
| worst hold slack at the slow and fast corners, 5% derate (flow_hold) | at least 0 ns | 0.158 ns | not run | not run | met | routed netlist, OpenROAD |
| time that power-good is high while VOUT is below 90% of 1.2 V, for a 0 to 2 mA load step with a 10 ns edge (pg_false_high_step) | at most 0 ns | 0 ns | 0 ns | 0 ns | met | transistors, core extracted |
| time that power-good (pg_raw) is high while VOUT is below 90% of 1.2 V, for 0 to 2 mA load steps with 200, 300, 400 and 500 ns edges, a 0.1 to 2 mA step with a 200 ns edge, and VIN falls of 1.98 to 1.62 V in 200, 300 and 400 ns at 1 mA (pg_false_high_slew) | at most 0 ns | 0 ns | 0 ns | 0 ns | met | transistors, core extracted |
| smallest Vds over Vdsat of the amplifier's signal path, at no load and at 2 mA (ea_headroom) | at least 50 mV | 110 mV | 93.59 mV | 99.59 mV | met | transistors, core extracted |
| highest VOUT through VIN ramps, brown-outs and a quick restart with enable high (modes_peak) | at most 1.236 V | 1.21 V | 1.203 V | 1.227 V | met | transistors, core extracted |
| time that power-good is high while VOUT is below 90% of 1.2 V, through the same supply events (modes_pg_false_high) | at most 0 ns | 0 ns | 0 ns | 0 ns | met | transistors, core extracted |
| worst \|VOUT - 1.2 V\| before each next supply event, once VIN is back (modes_recovery) | at most 3 % | 0.01092 % | 0.01067 % | 0.01367 % | met | transistors, core extracted |
| VIN at which the lockout releases, on a 40 mV/us rise (lockout_rise) | at most 1.6 V | 1.56 V | 1.561 V | 1.558 V | met | transistors, core extracted |
| VIN at which the lockout holds the loop off, on a 40 mV/us fall (lockout_fall) | at least 1.45 V | 1.509 V | 1.51 V | 1.511 V | met | transistors, core extracted |
| VIN at which the lockout releases, over a fixed-seed mismatch run (lockout_rise_mm) | at most 1.6 V | not run | 1.573 V | not run | met | transistors, core extracted, 20 seeds |
| VIN at which the lockout holds the loop off, over a fixed-seed mismatch run (lockout_fall_mm) | at least 1.45 V | not run | 1.491 V | not run | met | transistors, core extracted, 20 seeds |
| wake-up of the real-number model at 1 mA, parameterised from the block runs of the same corner (model_wake_time) | at most 10 us | 6.007 us | 8.259 us | 4.831 us | met | model in Icarus |
| time that power-good is low through 10 ns load steps of 0 to 0.2 mA and 0.1 to 0.4 mA, which keep VOUT above its falling point (pg_false_low_step) | at most 0 ns | 0 ns | 0 ns | 0 ns | met | transistors, core extracted |
| load that takes VOUT 1% below its no-load level, on 0.25 mA/us ramps at the corner's VIN and at 1.62 V (ilim_onset) | at least 2.5 mA | 4.686 mA | 3.687 mA | 6.11 mA | met | transistors, core extracted |
| the same over a fixed-seed mismatch run (ilim_onset_mm) | at least 2.5 mA | not run | 3.004 mA | not run | met | transistors, core extracted, 20 seeds |
| VIN current less the quiescent current with VOUT shorted to ground through 0.1 ohm (ilim_short) | 4 to 12 mA | 7.299 mA | 5.586 mA | 10.02 mA | met | transistors, core extracted |
| the same through 10 ohm (ilim_10ohm) | 4 to 12 mA | 7.225 mA | 5.541 mA | 9.872 mA | met | transistors, core extracted |
| the same through 100 ohm (ilim_100ohm) | 4 to 12 mA | 6.587 mA | 5.143 mA | 8.446 mA | met | transistors, core extracted |
| peak-to-peak VIN current over the last 3 us of each short, against the limited current (ilim_ripple) | at most 1 % | 0.1321 % | 0.1245 % | 0.1325 % | met | transistors, core extracted |
| VIN current less the quiescent current through a 0.1 ohm short applied at 1 mA (short_current) | 4 to 12 mA | 7.288 mA | 5.575 mA | 10.01 mA | met | transistors, core extracted |
| release of the short to VOUT back within 3% of 1.2 V (short_recovery) | at most 20 us | 1.145 us | 1.68 us | 0.8022 us | met | transistors, core extracted |
| VOUT crossing 90% of 1.2 V to power-good (pg_raw) low, as shorts of 0.1, 10 and 100 ohm are applied (short_pg_lag) | at most 10 ns | 0.98 ns | 1.39 ns | 0.91 ns | met | transistors, core extracted |
| time that pg_raw is high while VOUT is below 90%, from 10 ns after each crossing through the short and its recovery (short_pg_false_high) | at most 0 ns | 0 ns | 0 ns | 0 ns | met | transistors, core extracted |
| VOUT, as a share of 1.2 V, where power-good rises, over a fixed-seed mismatch run (pg_rise_mm_corners) | 90 to 95 % | not run | 93.14 to 94.14 % | 93.33 to 94.33 % | met | transistors, core extracted, 20 seeds |
| time that power-good is high while VOUT is below 90% of 1.2 V, over a fixed-seed mismatch run (pg_false_high_mm_corners) | at most 0 ns | not run | 0 ns | 0 ns | met | transistors, core extracted, 20 seeds |
| worst \|VOUT - 1.2 V\| through VIN steps of 1.62 to 1.98 V and back with 10 us edges (line_error) | at most 3 % | 0.8583 % | 0.9583 % | 0.7283 % | met | transistors, core extracted |
| time that power-good is high while VOUT is below 90% of 1.2 V, through the same VIN steps (line_pg_false_high) | at most 0 ns | 0 ns | 0 ns | 0 ns | met | transistors, core extracted |
| VREF at which ref_ok rises, on a 10 mV/us ramp (ref_rise) | 0.45 to 0.55 V | 0.492 V | 0.5168 V | 0.5053 V | met | transistors, core extracted |
| VREF at which ref_ok falls, on a 10 mV/us ramp (ref_fall) | 0.45 to 0.55 V | 0.478 V | 0.504 V | 0.4922 V | met | transistors, core extracted |
| VREF at which ref_ok rises, over a fixed-seed mismatch run (ref_rise_mm) | 0.45 to 0.55 V | not run | 0.504 to 0.5374 V | 0.4933 to 0.526 V | met | transistors, core extracted, 20 seeds |
| VREF at which ref_ok falls, over a fixed-seed mismatch run (ref_fall_mm) | 0.45 to 0.55 V | not run | 0.491 to 0.525 V | 0.4808 to 0.5126 V | met | transistors, core extracted, 20 seeds |
| VREF stepping from 0.6 to 0 V in 1 ns, from its half-way point to ref_ok at VIN/2 (ref_delay) | at most 50 ns | 31.47 ns | 30.53 ns | 31.54 ns | met | transistors, core extracted |
| time that ref_ok is high after enable while the bias block has not yet raised bias_ok, VREF present (ref_early) | at most 0 ns | 0 ns | 0 ns | 0 ns | met | transistors, core extracted |
| time that power-good is high while VOUT is below 90% of 1.2 V, with VREF at 0 V at enable, arriving in 10 us 30 us later, and lost in a 10 ns step (vref_pg_false_high) | at most 0 ns | 0 ns | 0 ns | 0 ns | met | transistors, core extracted |
| highest VOUT through the same late and lost reference (vref_peak) | at most 1.236 V | 1.206 V | 1.202 V | 1.208 V | met | transistors, core extracted |
| time that power-good is high while VOUT is below 90% of 1.2 V, with VREF on a 0.6 V/ms ramp from 0.45 to 0.555 V and in a 10 ns step from 0.6 to 0.52 V (vref_slow_pg_false_high) | at most 0 ns | 8.013e+04 ns | 3.859e+04 ns | 5.745e+04 ns | missed | transistors, core extracted |

<!-- characteristics: end -->

The model rows compare the real-number model with the transistors at the same corner (section 15).
The seq rows run the RTL in Icarus around the model, and the flow rows the routed netlist in
OpenROAD (section 17); neither has a process corner of its own, so each runs once. In the whole
circuit the amplifier, the bias block and the Miller network are extracted from their layouts, and
the pass device, the divider, the comparator and the output capacitor are simulated from their
schematics. The sequencer runs as its RTL in Icarus through ngspice's d_cosim, with its inputs read
against VIN/2 and its outputs driven at VIN, except in the pd and droop benches, which run its
synthesised netlist as the kit's standard cells on transistors, so the power-down row includes
the logic's leakage and the clock gate's switching current.

The drawn core is judged once more by `signoff run signoff/thrift_rail_core.toml`, which adds
DRC, LVS and extraction of the three cells and the extracted stability and bias start rows. Both
runs end as section 21 states.

Every row of the specification is met except the stretch row psrr (section 8). The project's row
vref_slow_pg_false_high is missed by design until the trimmed reference lands (section 10). Both
stay on the project's pending list, which CI prints, with their figures.

## 5. Stability

The loop gain below is measured by the stb bench at each corner, with no load and at 2 mA, on the
extracted core, with no capacitance on VOUT beyond the macro's 200 pF. The phase is unwrapped
from its low-frequency value, so a margin is read at the first unity crossing without a jump of
360 degrees.

![Loop gain magnitude and unwrapped phase](figures/loop_gain.png)

The table gives the phase margin, the gain margin and the difference between the phase margin read
from the ringing of a small load step and the loop-gain reading, at each corner and load (rows
pm, gm and pm_ring). The phase margin is least at no load, where the pass device's pole is lowest,
and the gain margin is least at 2 mA.

| corner | load | phase margin | gain margin | ringing against loop gain |
|---|---|---|---|---|
| tt | 0 | 59.66 deg | 42.18 dB | 3.68 deg |
| tt | 50 uA | 77.39 deg | 34.95 dB | 2.85 deg |
| tt | 200 uA | 95.03 deg | 26.89 dB | 5.46 deg |
| tt | 1 mA | 105.90 deg | 17.42 dB | 0.88 deg |
| tt | 2 mA | 107.57 deg | 14.42 dB | 0.40 deg |
| ss_cold | 0 | 65.06 deg | 41.78 dB | 3.15 deg |
| ss_cold | 50 uA | 84.19 deg | 33.91 dB | 5.50 deg |
| ss_cold | 200 uA | 99.28 deg | 25.73 dB | 3.57 deg |
| ss_cold | 1 mA | 107.12 deg | 16.61 dB | 0.62 deg |
| ss_cold | 2 mA | 108.24 deg | 13.75 dB | 0.29 deg |
| ff_hot | 0 | 57.36 deg | 40.20 dB | 3.38 deg |
| ff_hot | 50 uA | 72.57 deg | 34.47 dB | 0.97 deg |
| ff_hot | 200 uA | 90.59 deg | 27.22 dB | 7.52 deg |
| ff_hot | 1 mA | 104.12 deg | 17.80 dB | 1.23 deg |
| ff_hot | 2 mA | 106.36 deg | 14.69 dB | 6.46 deg |

## 6. Wake-up and power-down

Enable opens the sequencer's clock gate. Two cycles later `bias_en` rises and the bias block
starts. The state machine leaves reset two cycles after `bias_ok`, `vin_ok` and `ref_ok` are all
high, and it raises `loop_en` 24 cycles later. The amplifier then slews the gate down and VOUT up
through the Miller capacitor. Power-good rises once `pg_raw` has been high for 8 cycles. Enable
low clears every flop at once, the gate clamp ties the pass gate to VIN, and VOUT is pulled to
ground.

| event | clock cycles | time at 10 MHz |
|---|---|---|
| enable to `bias_en` | 2 | 0.1 to 0.2 us |
| `bias_ok`, `vin_ok` and `ref_ok` to the state machine's release | 2 | 0.2 us |
| release to `loop_en` | 24 | 2.4 us |
| `pg_raw` high to `PG` | 8 to 10 | 0.8 to 1.0 us |

The table gives the wake bench's figures at 1 mA at each corner: enable to VOUT within 2 % of its
settled value (row wake), the amplifier's slew from `loop_en`, and enable to power-good.

| corner | wake-up | slew | enable to PG |
|---|---|---|---|
| tt | 5.841 us | 1.66 us | 6.42 us |
| ss_cold | 8.148 us | 2.82 us | 8.62 us |
| ff_hot | 4.690 us | 0.99 us | 5.32 us |

The waveform shows the wake-up at 1 mA at each corner, with the sequencer's signals at tt, from
the wake bench on the extracted core.

![Wake-up at 1 mA](figures/wake.png)

The power-down current includes the sequencer, which the pd bench runs as the kit's standard
cells on VIN, each extracted from the kit's layout, with the 10 MHz clock still running into the
clock gate. Most of it is drawn by the clock gate, whose clock input keeps switching. The pd bench
gives a power-down current of 0.156 uA at tt, 0.124 uA at ss_cold and 0.424 uA at ff_hot,
with VOUT held within 0.13 uV of ground. The power-down waveform below is from the pd bench at tt.

![Power-down](figures/power_down.png)

## 7. Load steps

The first record is the specification's step of 0.1 to 2 mA with 10 us edges. The second steps
0 to 2 mA and back with edges of 10 ns, 1 us and 10 us, which lie outside the specification and
are given for reference. Both are from the extracted core at tt.

![Load steps](figures/load_steps.png)

The table gives the VOUT dip on the 0 to 2 mA step and the peak on the release for each edge, from
`signoff sim signoff/thrift_rail.toml edges --corner CORNER` on revision 9fc6a51 with the core
extracted. No row judges them, so the sign-off does not run the edges bench.

| edge | corner | dip at 0 to 2 mA | peak at 2 mA to 0 |
|---|---|---|---|
| 10 ns | tt | 284 mV | 178 mV |
| 10 ns | ss_cold | 251 mV | 159 mV |
| 10 ns | ff_hot | 302 mV | 193 mV |
| 1 us | tt | 99 mV | 100 mV |
| 1 us | ss_cold | 85 mV | 92 mV |
| 1 us | ff_hot | 101 mV | 100 mV |
| 10 us | tt | 34 mV | 35 mV |
| 10 us | ss_cold | 31 mV | 33 mV |
| 10 us | ff_hot | 32 mV | 32 mV |

A 10 ns step of 2 mA is far faster than the loop, whose unity crossing lies near 0.5 to 1 MHz,
and 2 mA drawn from the 200 pF capacitor alone lowers VOUT by 10 mV in each nanosecond until the
pass device catches up. Power-good falls before VOUT reaches 90 % on the 10 ns step (row
pg_false_high_step, droop bench) and on steps with 200 to 500 ns edges (row pg_false_high_slew,
section 10), and it rides the 10 ns steps of 0 to 0.2 mA and 0.1 to 0.4 mA, which keep VOUT above
its falling point (row pg_false_low_step, ride bench).

## 8. Supply rejection

PSRR at 1 mA, from the psrr bench at each corner on the extracted core, is plotted below. It misses
the stretch row of 25 dB at 100 kHz, with 16.34 dB at tt, 14.60 dB at ss_cold, 18.27 dB at ff_hot,
because the loop's crossing near 0.5 to 1 MHz leaves too little loop gain there. A crossing near 2
MHz would meet it, and the phase margin at light load does not allow one within the
quiescent-current limit. On the schematic core, a smaller Miller capacitor with a 48 uA bleeder on
VOUT reached 25.5 dB at ss_cold but left 29 degrees of phase margin at no load, ff_hot (log of
design failures, entry 35).

![PSRR](figures/psrr.png)

## 9. Output noise

ngspice has no periodic noise analysis, so the figures below are estimates from its small-signal
.noise analysis about the enabled operating point at 1 mA, from the noise bench
(`signoff sim signoff/thrift_rail.toml noise --corner CORNER` on revision 9fc6a51) on the
extracted core. The sequencer is not in the noise bench, so the switching current of its cells on
VIN, which reaches VOUT through the supply rejection of section 8, is not included. The reference
is an ideal 0.6 V source behind the bench's 5 kohm, whose noise is included and reaches VOUT with
the loop's gain of 2.

| corner | density at 1 kHz | density at 100 kHz | total, 10 Hz to 1 MHz |
|---|---|---|---|
| tt | 423 nV/sqrt(Hz) | 129 nV/sqrt(Hz) | 103 uV rms |
| ss_cold | 402 nV/sqrt(Hz) | 117 nV/sqrt(Hz) | 90 uV rms |
| ff_hot | 436 nV/sqrt(Hz) | 134 nV/sqrt(Hz) | 113 uV rms |

![Output noise](figures/noise.png)

## 10. Power-good, lockout and reference detector

Power-good rises between 90 and 95 % of 1.2 V and is never high while VOUT is below 90 %. The
rising points below are read at the VOUT pin on the debounced output, so they include the
1 us debounce on a 10 mV/us ramp.

The table gives the rising point, from the row pg_rise at each corner and from 20 fixed mismatch
seeds at each corner (rows pg_rise_mm at tt and pg_rise_mm_corners at ss_cold and ff_hot), and
the falling point, which the pg bench prints in the same runs (fall_pct) and no row judges. Both
are given as a share of 1.2 V.

| corner | rising point | rising, 20 seeds: mean, sigma, least to most | falling point | falling, 20 seeds: mean, sigma, least to most |
|---|---|---|---|---|
| tt | 93.81 % | 93.80 %, 0.25 %, 93.15 to 94.15 % | 92.66 % | 92.68 %, 0.25 %, 92.07 to 93.00 % |
| ss_cold | 93.80 % | 93.82 %, 0.26 %, 93.14 to 94.14 % | 92.70 % | 92.72 %, 0.26 %, 92.09 to 93.06 % |
| ff_hot | 93.91 % | 93.96 %, 0.27 %, 93.33 to 94.33 % | 92.87 % | 92.91 %, 0.26 %, 92.31 to 93.23 % |

The rising point's mean + 3 sigma is 94.77 % at worst (ff_hot) and the falling point's
mean - 3 sigma 91.93 % at worst (tt), both inside 90 to 95 %. Power-good was never high while
VOUT was below 90 % in any of these 63 runs, nor through the supply events of the modes bench.

Power-good falls through two paths. The level path compares the tap with VREF. While power-good
is high, a clamp holds its first stage close to the trip, so it falls 5 to 8 ns after a 10 mV step
of overdrive (`signoff sim signoff/thrift_rail.toml pgcmp --corner CORNER` on revision 9fc6a51).
The droop path pulls power-good low a few nanoseconds into a fast fall of VOUT, such as that of a
2 mA load step with a 10 ns edge (row pg_false_high_step). A 1.7 pF capacitor from VOUT to the tap
makes the tap lead a falling VOUT instead of lagging behind the comparator's load.

The slew bench runs falls between those two: 0 to 2 mA load steps with edges of 200, 300, 400 and
500 ns, a 0.1 to 2 mA step with a 200 ns edge, and VIN falls of 1.98 to 1.62 V in 200, 300 and
400 ns at 1 mA, with VIN behind 0.5 ohm, VREF behind 10 kohm and static enables (row
pg_false_high_slew). The table gives, for each event, the time by which pg_raw fell before VOUT
crossed 1.08 V, or VOUT's least value where it stayed above 90 %.

| event | tt | ss_cold | ff_hot |
|---|---|---|---|
| 0 to 2 mA in 200 ns | 19.4 ns | 32.9 ns | 2.9 ns |
| 0 to 2 mA in 300 ns | 8.6 ns | 39.6 ns | 7.4 ns |
| 0 to 2 mA in 400 ns | 12.4 ns | above 90 % (1.082 V) | 12.6 ns |
| 0 to 2 mA in 500 ns | 20.4 ns | above 90 % (1.091 V) | 19.1 ns |
| 0.1 to 2 mA in 200 ns | above 90 % (1.082 V) | above 90 % (1.095 V) | 17.7 ns |
| VIN 1.98 to 1.62 V in 200 ns, 1 mA | 10.6 ns | 51.3 ns | 12.6 ns |
| VIN 1.98 to 1.62 V in 300 ns, 1 mA | 25.9 ns | 20.9 ns | 33.2 ns |
| VIN 1.98 to 1.62 V in 400 ns, 1 mA | 45.9 ns | 37.3 ns | 62.7 ns |

pg_raw fell before VOUT reached 90 % in every event at every corner. The closest case is the
200 ns step at ff_hot, where pg_raw led by 2.9 ns. Over 20 mismatch seeds at ff_hot (`signoff sim
signoff/thrift_rail.toml slew --corner ff_hot --samples 20` on revision 9fc6a51, outside CI),
pg_raw was high below 90 % for 0 ns in every seed, and its least lead was 1.0 ns, on the same step.

The VIN lockout holds the loop off below its falling point and releases it above its rising point,
read on VIN ramps of 40 mV/us. The table gives both from the lockout bench at each corner and over
20 mismatch seeds at ss_cold, where the release spreads highest (rows lockout_rise, lockout_fall,
lockout_rise_mm and lockout_fall_mm).

| corner | release on a rising VIN | hold on a falling VIN |
|---|---|---|
| tt | 1.560 V | 1.509 V |
| ss_cold | 1.561 V | 1.510 V |
| ff_hot | 1.558 V | 1.511 V |
| ss_cold, 20 seeds: mean, sigma | 1.559 V, 9.9 mV | 1.508 V, 9.7 mV |
| ss_cold, 20 seeds: least to most | 1.541 to 1.573 V | 1.491 to 1.522 V |

The release lies at least 46 mV below the lowest VIN of 1.62 V over the seeds, and the hold at
least 80 mV above the 1.41 V at which the amplifier stops working.

The reference detector raises `ref_ok` while VREF lies above its threshold. The threshold is the
Vgs of a diode on one unit of the bias current plus the built-in offset of a PMOS pair made 4:1,
so it follows the bias block and neither VREF nor VIN. It draws about 2.7 uA at tt from the
comparator's share and nothing in power-down, and `ref_ok` stays low while the bias starts. The
table gives the refdet bench's figures at each corner and over 20 seeds at ss_cold and ff_hot
(rows ref_rise, ref_fall, ref_delay, ref_rise_mm and ref_fall_mm). The delay runs from a 1 ns
VREF step of 0.6 to 0 V to `ref_ok` at VIN/2.

| corner | rising threshold | falling threshold | hysteresis | falling delay |
|---|---|---|---|---|
| tt | 0.492 V | 0.478 V | 13.9 mV | 31.5 ns |
| ss_cold | 0.517 V | 0.504 V | 12.8 mV | 30.5 ns |
| ff_hot | 0.505 V | 0.492 V | 13.1 mV | 31.5 ns |
| ss_cold, 20 seeds: least to most | 0.504 to 0.537 V | 0.491 to 0.525 V | | 21.0 to 36.7 ns |
| ff_hot, 20 seeds: least to most | 0.493 to 0.526 V | 0.481 to 0.513 V | | 28.1 to 40.0 ns |

In the whole circuit, with the sequencer running (vref bench, rows vref_pg_false_high and
vref_peak), VREF held at 0 V at enable and arriving 30 us later with a 10 us ramp keeps the loop
off until VREF is at 0.6 V, and a 10 ns step of VREF from 0.6 to 0 V while regulating clears
power-good before VOUT crosses 90 %. The table gives the figures at 0 and 2 mA.

| corner | load | power-good high below 90 % | VOUT peak | power-good's lead over VOUT crossing 90 % on the VREF step |
|---|---|---|---|---|
| tt | 0 | 0 ns | 1.2055 V | 84.4 ns |
| tt | 2 mA | 0 ns | 1.2002 V | 32.1 ns |
| ss_cold | 0 | 0 ns | 1.2025 V | 94.5 ns |
| ss_cold | 2 mA | 0 ns | 1.2001 V | 30.7 ns |
| ff_hot | 0 | 0 ns | 1.2079 V | 73.1 ns |
| ff_hot | 2 mA | 0 ns | 1.2003 V | 25.6 ns |

A VREF that rises slowly through the threshold, or settles just above it, is taken for a good
reference. The vref_slow bench ramps VREF at 0.6 V/ms from 0.45 to 0.555 V with EN high, then steps
it from 0.6 to 0.52 V while regulating. Power-good then stays high with VOUT below 90 %, as the
table shows, and the row vref_slow_pg_false_high (at most 0 ns) is a listed miss until the window
against the trimmed reference lands.

| corner | load | high below 90 % on the ramp | high below 90 % in the 10 us after the step | least VOUT with power-good high |
|---|---|---|---|---|
| tt | 0 | 80.1 us | 9.26 us | 81.8 % |
| tt | 2 mA | 80.0 us | 9.60 us | 81.7 % |
| ss_cold | 0 | 38.6 us | 9.10 us | 82.0 % |
| ss_cold | 2 mA | 38.5 us | 9.18 us | 85.6 % |
| ff_hot | 0 | 57.4 us | 9.41 us | 81.8 % |
| ff_hot | 2 mA | 57.3 us | 9.68 us | 84.1 % |

## 11. Current limit and short circuit

A sense slice of 1/112 of the pass width shares the pass device's gate and source. Its current is
mirrored 24:1 and compared with 2 uA from the comparator's bias mirror, and the surplus is mirrored
20 times onto the gate, which it pulls towards VIN. Below the limit the pull-up is off, and the
sense path draws about 1.1 % of the load current. The table gives the ilim bench's figures at
each corner (rows ilim_onset, ilim_short, ilim_10ohm, ilim_100ohm and ilim_ripple): the onset is
the load at which VOUT has fallen by 1 % on a slow load ramp, and the limited current is the pass
current into VOUT shorted to ground through 0.1, 10 and 100 ohm.

| corner | onset | 0.1 ohm | 10 ohm | 100 ohm | ripple of the limited current | peak as the short is applied |
|---|---|---|---|---|---|---|
| tt | 4.69 mA | 7.30 mA | 7.23 mA | 6.59 mA | 0.13 % | 43 mA |
| ss_cold | 3.69 mA | 5.59 mA | 5.54 mA | 5.14 mA | 0.12 % | 37 mA |
| ff_hot | 6.11 mA | 10.02 mA | 9.87 mA | 8.45 mA | 0.13 % | 45 mA |

Over 20 seeds at ss_cold (row ilim_onset_mm), where the onset is lowest, the onset ran from 3.00 to
4.50 mA (mean 3.67 mA, sigma 0.41 mA), the 0.1 ohm current from 4.67 to 6.75 mA and the 100 ohm
current from 4.34 to 6.14 mA. The limit follows the bias current, which spreads by about 10 % a
sigma there, so the mean less 3 sigma of the 100 ohm current is 3.6 mA, below 4 mA. No row binds
the limited current over mismatch.

The short bench regulates at 1 mA with static enables and shorts VOUT to ground through 0.1 ohm for
20 us, then through 10 and 100 ohm for 10 us each, releasing each short (rows short_current,
short_recovery, short_pg_lag and short_pg_false_high). The table gives the VIN current during the
0.1 ohm short less the quiescent current, the recovery to within 3 % of 1.2 V after its release,
power-good's lag behind VOUT crossing 90 % (the worst of the three shorts), and the VOUT peak on
each release.

| corner | short-circuit current | recovery | power-good lag | release peak, 0.1 ohm | release peak, 10 ohm | release peak, 100 ohm |
|---|---|---|---|---|---|---|
| tt | 7.29 mA | 1.14 us | 0.98 ns | 1.2001 V | 1.2001 V | 1.2001 V |
| ss_cold | 5.58 mA | 1.68 us | 1.39 ns | 1.2001 V | 1.2001 V | 1.2001 V |
| ff_hot | 10.01 mA | 0.80 us | 0.91 ns | 1.2001 V | 1.2001 V | 1.2057 V |

A 0.1 ohm short collapses 200 pF in well under a nanosecond, faster than any comparator, so the
row bounds power-good's lag at 10 ns instead of 0 ns. Power-good was never high below 90 % after
that lag, through the short or the recovery. Without the limit the same short drew 52.8 mA at tt
and 80.3 mA at ff_hot and VOUT peaked at 1.72 and 1.96 V on release. With it the release leaves
almost no overshoot, because the Miller capacitor lifts the gate as VOUT recovers from 0 V.

## 12. Line transients

The line bench steps VIN from 1.62 to 1.98 V and back with edges of 10 us, 4 us, 1 us and 100 ns,
at 0 and 1 mA with static enables. The 10 us edges are rows (line_error, at most 3 %, and
line_pg_false_high, 0 ns) and the others are recorded. The table gives the lowest and highest VOUT
for each edge and load, over the three corners, and the time that power-good was high below 90 %.

| edge | VIN slew | load | least VOUT | most VOUT | worst error | power-good high below 90 % |
|---|---|---|---|---|---|---|
| 10 us | 36 mV/us | 0 | 1.189 V (ss_cold) | 1.212 V (ss_cold) | 0.96 % | 0.0 ns |
| 10 us | 36 mV/us | 1 mA | 1.189 V (ss_cold) | 1.211 V (ss_cold) | 0.92 % | 0.0 ns |
| 4 us | 90 mV/us | 0 | 1.172 V (ss_cold) | 1.227 V (ss_cold) | 2.34 % | 0.0 ns |
| 4 us | 90 mV/us | 1 mA | 1.172 V (ss_cold) | 1.225 V (ss_cold) | 2.33 % | 0.0 ns |
| 1 us | 360 mV/us | 0 | 1.075 V (ss_cold) | 1.294 V (ss_cold) | 10.39 % | 0.0 ns |
| 1 us | 360 mV/us | 1 mA | 1.088 V (ss_cold) | 1.285 V (ss_cold) | 9.36 % | 0.0 ns |
| 100 ns | 3.6 V/us | 0 | 1.067 V (ff_hot) | 1.389 V (ff_hot) | 15.78 % | 0.0 ns |
| 100 ns | 3.6 V/us | 1 mA | 0.899 V (ss_cold) | 1.412 V (ff_hot) | 25.08 % | 0.0 ns |

VOUT stays within 3 % for VIN slews of up to 90 mV/us at every corner. With 1 us edges
(360 mV/us) it leaves the band, and with 100 ns edges it moves by up to 25.1 %, outside
anything the specification asks. Power-good fell before VOUT reached 90 % on every edge, the
100 ns edges included.

## 13. Beyond the rating

The beyond bench runs the whole circuit with the sequencer and enable high through cases outside
the specification: VIN hot-plugged from 0 V in 200 ns and in 1 us, VIN cut to 0 V in 1 us, VIN
dips of 0.3 us to 1.3 and 1.0 V with 20 ns edges, and a load stepping 0 to 5 mA in 1 us with
power-good high. Its figures come from `signoff sim signoff/thrift_rail.toml beyond --corner
CORNER` on revision 9fc6a51 with the core extracted. No row judges them.

| case | figure | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| hot-plug in 200 ns | VOUT peak | 1.200 V | 1.200 V | 1.200 V |
| hot-plug in 200 ns | power-good high below 90 % | 0.0 ns | 0.0 ns | 0.0 ns |
| hot-plug in 1 us | VOUT peak | 1.200 V | 1.200 V | 1.200 V |
| hot-plug in 1 us | power-good high below 90 % | 0.0 ns | 0.0 ns | 0.0 ns |
| cut to 0 V in 1 us | power-good high below 90 % | 0.0 ns | 0.0 ns | 0.0 ns |
| dip to 1.3 V | least VOUT | -0.014 V | -0.020 V | -0.009 V |
| dip to 1.3 V | power-good high below 90 % | 0.0 ns | 0.0 ns | 0.0 ns |
| dip to 1.3 V | VOUT 20 us later | 1.200 V | 1.200 V | 1.200 V |
| dip to 1.0 V | least VOUT | -0.014 V | -0.020 V | -0.009 V |
| dip to 1.0 V | power-good high below 90 % | 0.0 ns | 0.0 ns | 0.0 ns |
| dip to 1.0 V | VOUT 20 us later | 1.200 V | 1.200 V | 1.200 V |
| 0 to 5 mA in 1 us | least VOUT | 1.062 V | 0.641 V | 1.056 V |
| 0 to 5 mA in 1 us | power-good high below 90 % | 0.0 ns | 0.0 ns | 0.0 ns |

Every hot-plug woke cleanly to 1.2 V with no overshoot. A dip below the lockout releases the
loop, so VOUT is pulled down and the macro wakes again once VIN returns. In the dips VIN falls at
16 to 49 V/us and in the cut at 1.6 to 2.0 V/us, far faster than the line slew of section 3, and
power-good still fell before VOUT reached 90 % in every case, the 0 to 5 mA step included. At
ss_cold the current limit acts below 5 mA, so VOUT falls to the limit's level and power-good
falls with it.

Within the rating, power-good fell before VOUT reached 90 % on every load step and VIN edge that
the benches run: 0 to 2 mA with a 10 ns edge (row pg_false_high_step), 0 to 2 mA with 200 to
500 ns edges and 0.1 to 2 mA in 200 ns (row pg_false_high_slew, section 10), and VIN falls of
100 ns to 10 us (section 12 and the same row). Load steps of 0 to 2 mA with 1 us and 10 us edges
keep VOUT above 90 % (section 7). Load edges between 10 and 200 ns and between 500 ns and 1 us
were not run.

## 14. Duty-cycle current

Long sleep and wake records use the real-number model of section 15, because a transistor run of
1000 cycles is far beyond a CI budget. Each cycle is 100 us on with a 1 mA resistive load and then
off with no load, and each record runs 1000 cycles. The average VIN current includes the load.

The table gives the records of `make duty CORNER=tt`, `CORNER=ss_cold` and `CORNER=ff_hot` on
revision 9fc6a51, whose circuits and model are those of section 4. Each command runs the model
bench at its corner, which writes the model's parameters from the block runs, and then
`model/duty.py`, which runs the three records in Icarus with the RTL sequencer. In every record
power-good rose once in each of the 1000 cycles and was never high while VOUT was below 90 %.

| corner | 0.1 % duty | 1 % duty | 10 % duty | enable to power-good |
|---|---|---|---|---|
| tt | 1.058 uA | 10.57 uA | 105.7 uA | 6.65 us |
| ss_cold | 1.014 uA | 10.14 uA | 101.4 uA | 8.75 us |
| ff_hot | 1.159 uA | 11.04 uA | 109.8 uA | 5.55 us |

Almost all of each figure is the 1 mA load itself and the regulator's quiescent current while on.
The model's power-down current is that of the analog blocks alone, taken from the block runs. It
leaves out the sequencer's standard cells, which the pd bench runs on transistors: the whole
macro's power-down current of section 6 is to be added to each figure for the true average, which
moves the 0.1 % figures by about 12 to 37 %.

## 15. Real-number model

`model/thrift_rail.sv` models the analog blocks with their equations: the bias start as a
delay, the amplifier as a transconductance limited by its sink and source currents, the pass
device as a square law on a smoothed overdrive with a drain slope, the Miller branch as Cc in
series with Rz, the output node with the divider and the load, the comparator's thresholds and
delay, the lockout's hysteresis and the reference detector's thresholds and delay. The model
bench takes every parameter from block runs at the corner that it runs at, with the drawn core
extracted, and compares the model's wake-up at 1 mA with the transistors' wake-up (rows
model_wake and model_wake_time).

| corner | model wake-up | transistor wake-up | error |
|---|---|---|---|
| tt | 6.007 us | 5.841 us | 2.83 % |
| ss_cold | 8.259 us | 8.148 us | 1.36 % |
| ff_hot | 4.831 us | 4.690 us | 3.02 % |

The model's wake-up is the time from enable to VOUT within 2 % of its settled value, as in the
wake bench. It runs with the RTL sequencer in Icarus. The specification allows the model's
wake-up to differ from the transistors' by at most 15 %. `model/params_tt.txt`, the parameters of
the sequencer's testbench, is written by `make model-params` from the same block runs at tt.

## 16. Layout

The amplifier, the bias block and the Miller network are drawn by `layout/core.py`. Each cell has
zero DRC errors and an LVS match in the sign-off of the drawn core. The input pair is
cross-coupled in two rows with dummies, the sinks and the top mirror are interdigitated with
dummies, the bias core's 1:4 pair is common-centroid with its sinks in the same row, its six
resistor segments lie side by side between dummies, and Rz lies beside Cc. NMOS are in p+ rings
on vss and PMOS in n-well rings on vin. The Miller cell's resistor ring is its vss pin, so the
resistor bodies and the substrate capacitance of its nodes land on vss in the extracted netlist.
The table gives the areas and the extracted wiring capacitance from the same run.

| cell | area | extracted wiring |
|---|---|---|
| ea | 4820 um^2 | 598 fF |
| bias | 2996 um^2 | 303 fF |
| miller | 3664 um^2 | 312 fF |

The parent keeps its estimated wire loads. Each of them sits on a net between two blocks, which no
drawn cell contains, so none is carried by the layout yet.

![Amplifier](layout_ea.png)

![Bias block](layout_bias.png)

![Miller network](layout_miller.png)

## 17. Sequencer

The sequencer is synthesised to the kit's sky130_fd_sc_hd cells and taken through the stock
OpenROAD flow at the kit's slow and fast corners with a 5 % derate, by `flow/run.sh` (command
bench `flow`, rows flow_routed, flow_setup and flow_hold).

Yosys reads the RTL with its slang front end, so the clock gate is the kit's
`sky130_fd_sc_hd__dlclkp_1`. The slow corner is ss at 100 C and 1.60 V, the fast corner ff at
-40 C and 1.95 V, each with its own Liberty, against the 10 MHz clock and a derate of 5 % early and
late on cells and nets. The five analog inputs (`en`, `bias_ok`, `vin_ok`, `ref_ok` and `pg_raw`)
are asynchronous and have an input delay of a fifth of the period and no hold check, and the
outputs an output delay of a fifth of the period. After routing, the script times the final
database in openroad once for each corner, with only that corner's Liberty loaded and the
parasitics that the flow extracted with OpenRCX's nominal rules, and adds the router's DRC
violations, the antenna violations and the unrouted nets into one count. The table gives the
summary that the script wrote.

| figure | limit | value |
|---|---|---|
| routing DRC, antenna and unrouted violations | 0 | 0 |
| worst setup slack, slow and fast corners | at least 0 ns | 77.497 ns |
| worst hold slack, slow and fast corners | at least 0 ns | 0.158 ns |
| run time of the whole script | | 63 s |

The setup slack is set by the 20 ns output delay on `loop_en`, not by the logic. The least hold
slack lies between the two stages of each synchroniser at the fast corner. The sequencer's
timing in clock cycles is given in section 6.

## 18. Sequencer testbench

`tb/seq_tb.sv` runs the sequencer around the real-number model of the analog blocks, on the
model's typical-corner parameters (`model/params_tt.txt`), with a 10 MHz clock whose first rising
edge is at 21 ns. The bench drives en, VIN, VREF and the load. Each output is compared with a
reference that counts clock edges from the sequencer's inputs. bias_en is due on the second edge
with en high, loop_en on the 26th edge with en, bias_ok, vin_ok and ref_ok high, and pg on the
8th edge in a row that sees the synchronised pg_raw and loop_en high with no dip of pg_raw since
the edge before. Every fall is due at the instant of its cause. Throughout the run, pg must never
be high while VOUT is below 1.08 V (90 % of 1.2 V), VOUT must stay below 1.236 V, loop_en must
never be high while en, bias_ok, vin_ok or ref_ok is low, and the gated clock must not tick with
en low.

A wake is clean when each output rises once and none falls, bias_en 2 edges after en, loop_en 26
edges after the reset's release, pg 10 edges after pg_raw rises (or 8 after loop_en if pg_raw was
already high), and VOUT is within 2 % of 1.2 V 3 us after pg. The scenes are listed below.

| scene | stimulus | checked besides the reference |
|---|---|---|
| power-up | en high from time zero with every flop unknown, VIN at 1.8 V or ramping from 0 V in 10 us (one run each) | loop_en and pg low at once, clean wake |
| enable pulses | en high for 50, 150 and 400 ns and 1 us from power-down | outputs low 1 ps after en falls, clean next wake |
| enable gaps | en low for 50 ns, 200 ns and 1 us in the synchroniser, before bias_ok, before vin_ok, in the wait, in the slew, while pg counts and with pg high | outputs low 1 ps after en falls, clean next wake |
| quick restarts | en low for 100 and 300 ns after a wake, at 0 and 1 mA, with VOUT still above 0.1 V | clean wake |
| lockout in the wait | VIN to 1.40 V in 200 ns, to 1.53 V inside the lockout's hysteresis, and to 1.0 V in 5 us through the wait | loop_en held low, released 26 edges after vin_ok returns, no restart at 1.53 V |
| brown-out with pg high | VIN to 1.0 V in 5 us and to 1.45 V in 1 us, and back | loop_en and pg fall at the instant vin_ok falls, bias_en stays high, clean wake |
| late reference | VREF at 0 V at enable, ramping to 0.6 V in 10 us from 30 us later | loop_en and pg held low with VREF at 0 V, clean wake |
| lost reference | VREF stepped to 0 V for 1 us in each phase of a wake | loop_en and pg fall at the instant ref_ok falls, bias_en stays high, clean wake |
| pg_raw dips | pg_raw held low for 2 to 600 ns with pg high, and for 500, 30 and 2 ns while pg counts | pg falls at once, rises 8 edges after a dip that no edge sampled and 10 after one that an edge sampled |
| load step | 0 to 2 mA in 1 us with pg high, back to 0 in 10 us | pg falls with the model's pg_raw and rises 10 edges after it returns |

The pg_raw dips are forced low by the bench between the model and the sequencer. The load steps
tried on the model (1 to 4 mA in 100 ns and in 1 us) held pg_raw low for 165 to 420 ns, longer
than a clock period, and the bench's own load step gives the 165 ns dip. With 100 ns edges the
model's pg_raw, which has one comparator delay and no droop path, left pg high down to 1.06 V at
1 mA, so the bench's load step uses a 1 us edge.

`tb/seq_reset_tb.sv` is the reset test. It starts two copies of the sequencer from X in Icarus,
one with en high and one with en low, with bias_ok, vin_ok, ref_ok and pg_raw low as the analog
blocks hold them at power-up, and counts every output found X or Z. Outputs cleared by an
asynchronous reset are sampled from 1 ns. bias_en of the enabled copy is sampled from 200 ns,
because its two-flop synchroniser has no reset while en is high and is filled only by the rising
edges at 50 and 150 ns. The enabled copy is then taken through a wake, sampled on every falling
edge to 6.1 us.

The seq bench (`bash tb/seq.sh`, rows seq_bench and seq_reset) ran both power-up runs of the
testbench with 695 checks each and 0 failures, and the reset test with 0 unknown outputs.
`tests/test_seq_bench.py` keeps a fault of the model that the bench once found: while the model
idled with en low, its gate stayed at the VIN of the moment it went idle, so a VIN that rose
before the next wake turned the pass device on at the first step after bias_en. The model now
ties the gate to VIN when it leaves its idle wait, and counts an unknown enable as low.

## 19. Planted faults

Each planted fault is a patch in `tests/faults/` whose first lines say that it is a deliberate
test bug. signoff applies it to a copy of the project, rebuilds what it names and runs the row
that should catch it at every corner that the row runs at. The table gives how each was caught in
the sign-off runs of section 4.

| fault | slip | configuration | caught by |
|---|---|---|---|
| `ea_tail_riser.patch` | the amplifier's tail riser left out of the layout | drawn core | lvs:ea: 21 nets in the layout, 20 in the schematic |
| `pg_no_async_clear.patch` | the asynchronous clear of power-good dropped | whole circuit | spec:seq_reset: 2 (at most 0) at tt |
| `pg_clear_synchronised.patch` | power-good cleared from the synchronised pg_raw | whole circuit | spec:seq_bench: 34 (at most 0) at tt |
| `ilim_sense_ratio.patch` | the current limit's sense slice drawn as a whole 10 um finger, twice its width | whole circuit | spec:short_current: 2.865757 mA (at least 4, at most 12) at ss_cold |
| `lockout_divider.patch` | the lockout divider's upper segment 355 um long, not 455 um | whole circuit | spec:lockout_fall: 1.328442 V (at least 1.45) at ff_hot |
| `miller_area.patch` | the Miller capacitor drawn at 1 fF/um^2, about 12 pF | whole circuit | spec:model_wake_time: 11.7185 us (at most 10) at ss_cold |

## 20. Crossings

`make crossings` runs the shortest bench of each block once more, outside CI, in plain ngspice at
six crossings of process, temperature, VIN and the resistor and capacitor corners, with the drawn
cells extracted. On revision 8b7d3dd all 60 runs met their rows, the slew bench's power-good row,
the lockout, reference detector and current limit among them. The closest figures were the
detector's falling threshold of 0.456 V and its falling delay of 46.9 ns (ff, 85 C, 1.98 V, high R
and C), its rising threshold of 0.540 V (ss, -40 C, 1.62 V, low R and C), an amplifier saturation
margin of 80.5 mV (ss, -40 C, 1.62 V, low R and C), a gain margin of 13.55 dB at 2 mA (ff, -40 C,
1.98 V) and a current-limit onset of 3.86 mA (ff, -40 C, 1.98 V). An earlier run of the sweep found the detector's falling threshold at 0.448
V at the first of these crossings, and its hysteresis was halved (log of design failures, entry
47). Its record, with every figure and the amplifier's saturation table, is in `doc/crossings.md`.

## 21. Sign-off status and CI time

`.ci/run` on a clean clone of revision 9fc6a51 with an empty HOME, on 8 cores, ended as follows.
`signoff run signoff/thrift_rail.toml` ended in SIGNOFF OPEN, with 57 of its 58 rows met and the
project's row vref_slow_pg_false_high failing as listed on the pending list. The stretch row psrr
is missed and printed as a note. `signoff run signoff/thrift_rail_core.toml` ended in SIGNOFF
PASS. Every planted fault was caught. The whole of CI took 1551 s of wall time and 10147 CPU-s,
about 169 CPU-minutes, over the budget of 150. The CI budget, `doc/ci_budget.md`, gives each
bench's share and the cause, and the miss stands on the pending list.
