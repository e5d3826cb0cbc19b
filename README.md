# thrift-rail

thrift-rail is a capless low-dropout regulator hard macro for the always-on domain of a
power-management chip, built in SKY130 with 1.8 V devices. It regulates VOUT to 1.2 V from a VIN
of 1.62 to 1.98 V for loads of 0 to 2 mA between -40 and 85 C, on a 200 pF on-chip MIM capacitor.
A PMOS pass device is driven by a PMOS-input folded-cascode error amplifier and compensated by a
Miller capacitor with a series nulling resistor from VOUT to the pass gate. With enable low, VOUT is
pulled to ground, the pass gate is tied to VIN and no block draws bias. A SystemVerilog sequencer
wakes the bias, releases the loop and debounces power-good. A VIN lockout holds the loop off
below about 1.51 V, so that VOUT cannot follow a low supply up. Stability is shown by loop gain measured
inside the closed loop, by Middlebrook double injection at the divider tap with the Miller loop left
closed. The amplifier, its bias and the Miller network are drawn by one klayout.db script, and
the sign-off simulates them as extracted inside the whole loop.

## 1. Block diagram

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
          └─────┬───────┘ pg_raw, vin_ok
          ┌─────▼────────────────┐   CLK 10 MHz, EN
          │ thrift_rail_seq (SV) ├──► bias_en, loop_en, PG
          └──────────────────────┘
```

The leaf blocks are SPICE subcircuits in `cells/`, one a file, hand-written except the divider and
the output capacitor, whose regular netlists are written by `cells/div.py` and `cells/cout.py`. The parent
`cells/thrift_rail.spice` wires them with the output capacitor and estimated wire loads, with ports
`vin vss vref bias_en loop_en vout pg_raw bias_ok vin_ok`. The sequencer's state machine is held in
reset until both `bias_ok` and `vin_ok` are high, and it releases the loop 24 cycles later.

| cell     | ports                                        | function                                               |
|----------|----------------------------------------------|--------------------------------------------------------|
| `bias`   | `vin vss bias_en ib_ea ib_cmp bias_ok`       | beta-multiplier with start-up, sinks 4 uA and 1 uA, raises bias_ok |
| `ea`     | `vin vss bias_en loop_en inp inn out ib`     | folded cascode, pfet_01v8_lvt pair, 10 uA tail; loop_en low stops its output sinking |
| `pass`   | `vin vss gate vout loop_en`                  | 560/0.25 um PMOS, gate clamp and VOUT pull-down         |
| `miller` | `vout gate`                                  | 6.0 pF MIM in series with 16 kohm res_high_po           |
| `div`    | `vout pgtap fb vss`                          | 26 res_high_po units, fb at unit 13, pgtap at unit 14   |
| `pgcmp`  | `vin vss bias_en inp inn out ib vin_ok`      | power-good comparator (1.5 mV hysteresis, brown-out and droop pull-downs) and the VIN lockout (vin_ok, 1.556 V up, 1.513 V down) |
| `cout`   | `vout vss`                                   | 110 MIM units of 30 x 30 um, written by `cells/cout.py` |

## 2. Results

The amplifier, the bias block and the Miller network are drawn (section 2.2). Every figure in the
table below comes from the full sign-off run `signoff run signoff/thrift_rail.toml` of this
revision as CI runs it, at the corners tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, high R and C) and
ff_hot (1.98 V, 85 C, low R and C). In that run the three drawn cells are simulated as extracted
from their layouts, and the pass device, divider, comparator and output capacitor from their
schematics. The schematic column is the same configuration run once with the three layout keys
removed, on the same circuits. Mismatch rows use 20 fixed seeds. The worst figure is given.

| row | limit | extracted core | where | schematic | bench |
|---|---|---|---|---|---|
| VOUT after wake-up at 1 mA (main_tt, main) | 1.164 to 1.236 V | 1.2001 V | every corner | 1.2001 V | wake |
| phase margin, 0 to 2 mA (pm, pm_extracted) | at least 45 deg | 55.82 deg | ff_hot, no load | 54.94 deg | stb |
| gain margin, 0 to 2 mA (gm, gm_extracted) | at least 10 dB | 12.42 dB | tt, 2 mA | 13.21 dB | stb |
| ringing against loop gain (pm_ring, pm_ring_extracted) | at most 10 deg | 6.38 deg | ff_hot, 200 uA | 7.31 deg | stb |
| wake-up to 2 % at 1 mA (wake) | at most 10 us | 7.71 us | ss_cold | 7.63 us | wake |
| undershoot, 0.1 to 2 mA in 10 us (undershoot) | at most 300 mV | 13.9 mV | tt | 13.8 mV | load |
| VOUT error over line and load (vout_acc) | at most 3 % | 0.019 % | ff_hot | 0.019 % | reg |
| the same over mismatch (vout_acc_mm) | at most 3 % | 0.53 % | tt, 20 seeds | 0.57 % | reg |
| enabled quiescent current (iq) | at most 150 uA | 91.3 uA | tt | 91.2 uA | iq |
| power-down current (ipd) | at most 2 uA | 0.396 uA | ff_hot | 0.396 uA | pd |
| VOUT with enable low (vout_off) | at most 10 mV | 0.14 uV | tt | 0.14 uV | pd |
| power-good rising point (pg_rise) | 90 to 95 % | 93.84 % | ss_cold | 93.84 % | pg |
| the same over mismatch (pg_rise_mm, at tt) | 90 to 95 % | 94.15 % | tt, 20 seeds | 94.08 % | pg |
| the same at ss_cold and ff_hot (project row) | 90 to 95 % | 94.23 % | ff_hot, 20 seeds | | pg |
| power-good high below 90 % (pg_false_high, _mm, project rows at ss_cold and ff_hot) | 0 ns | 0 ns | every run | 0 ns | pg |
| bias start from a dead start (bias_start, bias_start_extracted) | at most 2 us | 0.41 us | tt | 0.28 us | bias |
| phase margin (pm_stretch, pm_stretch_extracted; stretch) | at least 55 deg | 55.82 deg | ff_hot, no load | 54.94 deg, unmet | stb |
| PSRR at 100 kHz, 1 mA (psrr; stretch) | at least 25 dB | 14.6 dB, unmet | ss_cold | 14.7 dB | psrr |
| amplifier saturation margin (project row) | at least 50 mV | 93.6 mV | ss_cold | 92.8 mV | ea |
| VOUT peak through VIN ramps, brown-outs and a restart (project row) | at most 1.236 V | 1.2278 V | ff_hot, no load | 1.2285 V | modes |
| power-good high below 90 % through the same (project row) | 0 ns | 0 ns | every run | 0 ns | modes |
| VOUT back in the 3 % band after each event (project row) | at most 3 % | 0.014 % | ff_hot, no load | 0.013 % | modes |
| lockout release (project row) | at most 1.60 V | 1.558 V | ss_cold | 1.558 V | pgcmp |
| lockout hold (project row) | at least 1.45 V | 1.512 V | tt | 1.512 V | pgcmp |
| the same over mismatch at every corner (project rows) | 1.45 to 1.60 V | 1.488 to 1.575 V | 20 seeds a corner | 1.488 to 1.575 V | pgcmp |
| power-good low through 0 to 0.2 mA and 0.1 to 0.4 mA steps in 10 ns (project row) | 0 ns | 0 ns | every corner | 0 ns | droop |
| power-good high below 90 % after a 0 to 2 mA step in 10 ns (project row) | 0 ns | 1.35 ns, unmet | ff_hot | 1.41 ns | droop |

The power-good figures are read at the VOUT pin on the debounced output of the sequencer, so the
rising point includes the 1 us debounce on a 10 mV/us ramp. The power-down current includes the
sequencer. `make logic` synthesises it to sky130_fd_sc_hd cells, and the pd bench runs them on VIN,
each extracted from the kit's layout, with the 10 MHz clock still running into the clock gate. The
ipd figures come from `signoff sim signoff/thrift_rail.toml pd --corner ff_hot` on this revision,
with and without the layout keys, rather than from the full run. Of the 0.396 uA, the logic takes
0.362 uA, since the analog blocks alone drew 0.034 uA with the sequencer in d_cosim, and most of
that is drawn by the clock gate, whose clock input keeps switching. The same bench gave 0.158 uA at
tt and 0.124 uA at ss_cold. The 10 ns step row misses because the testbench's path through the
sequencer (d_cosim and Icarus at 1 ns precision) adds about 2.6 ns to the comparator's output, which
itself falls 0.7 ns before VOUT reaches 1.08 V. Three thresholds of the droop detector were tried,
and the log of design failures (entry 28) records them. The rows still open, and every part not
built yet, are listed in `signoff/pending`, which CI prints.

Load steps of 0 to 2 mA and back with fast edges, outside the specification's 10 us edges, were
recorded by `make edges CORNER=...` at tt, ss_cold and ff_hot on the extracted core and are listed
below, the range over the three corners.

| edge | VOUT dip at 0 to 2 mA | VOUT peak at 2 mA to 0 |
|---|---|---|
| 10 ns | 264 to 316 mV | 166 to 201 mV |
| 1 us | 88 to 104 mV | 93 to 102 mV |
| 10 us | 32 to 35 mV | 32 to 35 mV |

### 2.1 Crossings

`make crossings` runs the shortest bench of each block once more, outside CI, in plain ngspice at
six crossings of process, temperature, VIN and the resistor and capacitor corners, with the drawn
cells extracted. On this revision all 36 runs met their rows. The closest figures were an amplifier
saturation margin of 80.5 mV (ss, -40 C, 1.62 V, low R and C), a gain margin of 11.91 dB at 2 mA
(ff, -40 C, 1.98 V) and a wake-up of 6.52 us (ss, -40 C, 1.62 V). Its record, with every figure and
the amplifier's saturation table, is in `doc/crossings.md`.

### 2.2 Drawn core

`layout/core.py` draws the three cells with klayout.db on the kit's layers, and `make layout`
writes them to `build/gds/`. The input pair is cross-coupled in two rows with dummies, the sinks
and the top mirror are interdigitated with dummies, the bias core's 1:4 pair is common-centroid
with its sinks in the same row, its six resistor segments lie side by side between dummies, and
Rz lies beside Cc. NMOS are in p+ rings on vss and PMOS in n-well rings on vin. The sign-off run
`signoff run signoff/thrift_rail_core.toml` gives the areas and wiring capacitance below, with
zero DRC errors and an LVS match for each cell.

| cell | area | extracted wiring | picture |
|---|---|---|---|
| ea | 4820 um^2 | 598 fF | `doc/layout_ea.png` |
| bias | 2996 um^2 | 303 fF | `doc/layout_bias.png` |
| miller | 3664 um^2 | 312 fF | `doc/layout_miller.png` |

The parent keeps its estimated wire loads. Each of them sits on a net between two blocks, which
no drawn cell contains, so none is carried by the layout yet.

## 3. Using it

The project needs the `signoff` command (the project's sign-off tool), ngspice 45 with d_cosim and
Icarus Verilog's libvvp, Icarus Verilog, Yosys with read_slang, make, Python 3, KLayout's Python
module and the sky130A kit under `$PDK_ROOT`. Only a last line of SIGNOFF PASS from `signoff run` is
a sign-off. SIGNOFF OPEN means that every failing item is on the pending list.

The whole circuit waking and regulating at the typical corner, printing VOUT and the wake-up time:

    make main

The tests of the loop-gain measurement and of the sequencer:

    make test

Each target installs its Python packages and builds what it needs. `make layout` draws the core
into `build/gds/`. Single benches run with `make BENCH CORNER=ss_cold` (wake, stb, load, reg, iq,
pd, pg, bias, psrr, pgcmp, ea, modes, droop, edges), and the full sign-off of both configurations
with `make signoff`. `make crossings` runs the crossings sweep, outside CI, and rewrites its
record. `.ci/run` does all of it but the crossings, as CI runs it.

## 4. Contents

| path | contents |
|---|---|
| `cells/` | the SPICE subcircuits, the parent netlist and the output capacitor's generator |
| `layout/core.py` | the klayout.db script that draws ea, bias and miller |
| `rtl/thrift_rail_seq.sv` | the sequencer, run in ngspice through d_cosim, and as kit cells in the pd bench |
| `flow/` | the sequencer's synthesis to kit cells and the writer of their SPICE netlist, run by `make logic` |
| `benches/` | plain ngspice testbenches, one a bench of `signoff/thrift_rail.toml` |
| `meas/` | the loop-gain (`loopgain.py`) and ringing (`ring.py`) measurement, run as the stb bench's post script |
| `tests/`, `tb/` | pytest tests, their generated inputs in `tests/cases/`, the planted faults in `tests/faults/`, and the sequencer's self-checking testbench |
| `sweep/crossings.py` | the crossings sweep behind `make crossings` |
| `signoff/` | the two sign-off configurations, the locked limits and the pending list |
| `doc/` | the design review table, the log of design failures, the crossings record and the layout pictures with their script |
