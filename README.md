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
          └─────┬───────┘ pg_raw, vin_ok, ref_ok
          ┌─────▼────────────────┐   CLK 10 MHz, EN
          │ thrift_rail_seq (SV) ├──► bias_en, loop_en, PG
          └──────────────────────┘
```

The leaf blocks are SPICE subcircuits in `cells/`, one a file, hand-written except the divider and
the output capacitor, whose regular netlists are written by `cells/div.py` and `cells/cout.py`. The parent
`cells/thrift_rail.spice` wires them with the output capacitor and estimated wire loads, with ports
`vin vss vref bias_en loop_en vout pg_raw bias_ok vin_ok ref_ok`. The sequencer's state machine is
held in reset until `bias_ok`, `vin_ok` and `ref_ok` are all high, and it releases the loop 24
cycles later.

| cell     | ports                                        | function                                               |
|----------|----------------------------------------------|--------------------------------------------------------|
| `bias`   | `vin vss bias_en ib_ea ib_cmp bias_ok`       | beta-multiplier with start-up, sinks 4 uA and 1 uA, raises bias_ok |
| `ea`     | `vin vss bias_en loop_en inp inn out ib`     | folded cascode, pfet_01v8_lvt pair, 10 uA tail; loop_en low stops its output sinking |
| `pass`   | `vin vss gate vout loop_en ilim`             | 560/0.25 um PMOS, current limit, gate clamp and VOUT pull-down |
| `miller` | `vout gate`                                  | 6.0 pF MIM in series with 16 kohm res_high_po           |
| `div`    | `vout pgtap fb vss`                          | 26 res_high_po units, fb at unit 13, pgtap at unit 14   |
| `pgcmp`  | `vin vss bias_en inp inn out ib vin_ok ref_ok ilim` | power-good comparator (brown-out and droop pull-downs), the VIN lockout (vin_ok), the reference detector (ref_ok) and the current limit's 2 uA reference (ilim) |
| `cout`   | `vout vss`                                   | 110 MIM units of 30 x 30 um, written by `cells/cout.py` |

## 2. Results

The amplifier, the bias block and the Miller network are drawn (section 2.2). Every figure in the
table below comes from the full sign-off run `signoff run signoff/thrift_rail.toml` of this
revision as CI runs it, at the corners tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, high R and C) and
ff_hot (1.98 V, 85 C, low R and C). In that run the three drawn cells are simulated as extracted
from their layouts, and the pass device, divider, comparator and output capacitor from their
schematics. The schematic column is the same configuration run once with the three layout keys
removed, on the same circuits. The pd, droop and model benches changed after that run, so their
rows were run again without the layout keys with `signoff sim`, at the corners named in the
column. Mismatch rows use 20 fixed seeds. The worst figure is given.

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
| enabled quiescent current (iq) | at most 150 uA | 91.4 uA | tt | 91.2 uA | iq |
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
| VOUT peak through VIN ramps, brown-outs and a restart (project row) | at most 1.236 V | 1.2282 V | ff_hot, no load | 1.2285 V | modes |
| power-good high below 90 % through the same (project row) | 0 ns | 0 ns | every run | 0 ns | modes |
| VOUT back in the 3 % band after each event (project row) | at most 3 % | 0.014 % | ff_hot, no load | 0.013 % | modes |
| lockout release, 40 mV/us (project row) | at most 1.60 V | 1.561 V | ss_cold | 1.561 V | pgcmp |
| lockout hold, 40 mV/us (project row) | at least 1.45 V | 1.509 V | tt | 1.509 V | pgcmp |
| the same over mismatch (project rows) | 1.45 to 1.60 V | 1.486 to 1.578 V | ss_cold, 20 seeds | not run | pgcmp |
| power-good low through 0 to 0.2 mA and 0.1 to 0.4 mA steps in 10 ns (project row) | 0 ns | 0 ns | every corner | 0 ns (ss_cold and ff_hot run) | droop |
| power-good high below 90 % after a 0 to 2 mA step in 10 ns (project row) | 0 ns | 0 ns | every corner | 0 ns (ss_cold and ff_hot run) | droop |
| model's wake-up against the transistors' (model_wake) | at most 15 % | 3.65 % | ff_hot | 3.69 % (ss_cold and ff_hot run) | model |
| model's wake-up at 1 mA (project row) | at most 10 us | 7.85 us | ss_cold | 7.78 us (ss_cold and ff_hot run) | model |
| failed checks of the sequencer's bench around the model (seq_bench) | 0 | 0 | RTL, once | | seq |
| outputs unknown after reset (seq_reset) | 0 | 0 | RTL, once | | seq |
| routing, antenna and unrouted violations (flow_routed) | 0 | 0 | routed, once | | flow |
| setup slack, slow and fast corners, 5 % derate (flow_setup) | at least 0 ns | 77.496 ns | slow corner | | flow |
| hold slack, slow and fast corners, 5 % derate (flow_hold) | at least 0 ns | 0.159 ns | fast corner | | flow |

The power-good figures are read at the VOUT pin on the debounced output of the sequencer, so the
rising point includes the 1 us debounce on a 10 mV/us ramp. The power-down current includes the
sequencer. `make logic` synthesises it to sky130_fd_sc_hd cells, and the pd bench runs them on VIN,
each extracted from the kit's layout, with the 10 MHz clock still running into the clock gate. The
ipd figures come from `signoff sim signoff/thrift_rail.toml pd --corner ff_hot` on this revision,
with and without the layout keys, rather than from the full run. Of the 0.396 uA, the logic takes
0.362 uA, since the analog blocks alone drew 0.034 uA with the sequencer in d_cosim, and most of
that is drawn by the clock gate, whose clock input keeps switching. The same bench gave 0.158 uA at
tt and 0.124 uA at ss_cold. The droop bench runs the sequencer as kit cells too, because power-good's fall on
the 10 ns step is a matter of a nanosecond, and d_cosim's path to Icarus, in steps of 1 ns, added
about 2.6 ns to it and left power-good high 0.8 to 1.4 ns below 90 % (log of design failures,
entry 28). The rows still open, and every part not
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

### 2.3 Sequencer logic

`flow/run.sh` takes the sequencer through the stock OpenROAD-flow-scripts flow on the sky130hd
platform and writes only under `build/flow/`. Yosys reads the RTL with its slang front end, so the
clock gate is the kit's `sky130_fd_sc_hd__dlclkp_1` cell. The flow repairs timing at the kit's slow
(ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty corners with a hold margin of 0.1 ns,
against a 10 MHz clock and a 5 % derate, early and late, on cells and nets. The four analog inputs
are asynchronous, so they are given an input delay of a fifth of the period and no hold check,
and the outputs an output delay of a fifth of the period. After routing, the script times the
final database in openroad once for each corner, with only that corner's Liberty loaded and the
parasitics that the flow extracted with OpenRCX's nominal rules (the same at both corners), and
adds the router's DRC violations, the antenna violations and the unrouted nets into one count.

The figures below come from the command bench `flow` of the sign-off run of section 2, which
runs `bash flow/run.sh` (also `make flow`) once and judges the rows flow_routed, flow_setup and
flow_hold on the worst of the two corners. The slacks of each corner, the cell count and the die
are from the summary that the script writes to `build/flow/summary.txt`.

| figure | limit | value |
|---|---|---|
| routing DRC, antenna and unrouted violations | 0 | 0 |
| setup slack, slow corner | at least 0 ns | 77.496 ns |
| setup slack, fast corner | at least 0 ns | 78.997 ns |
| hold slack, slow corner | at least 0 ns | 0.632 ns |
| hold slack, fast corner | at least 0 ns | 0.159 ns |
| cells, without tap and fill cells | | 65 |
| die | | 50.37 x 50.37 um (2537 um^2) |
| run time of the whole script, 2 threads | | 65 s |

The setup slack is set by the 20 ns output delay on `loop_en`, not by the logic. The least hold
slack lies between the two stages of each synchroniser at the fast corner.

### 2.4 Sequencer testbench

`tb/seq_tb.sv` runs the sequencer around the real-number model of the analog blocks, on the
model's typical-corner parameters (`model/params_tt.txt`), with a 10 MHz clock whose first rising
edge is at 21 ns. The bench drives en, VIN and the load. Each output is compared with a reference
that counts clock edges from the sequencer's inputs. bias_en is due on the second edge with en
high, loop_en on the 26th edge with en, bias_ok and vin_ok high, and pg on the 8th edge in a row
that sees the synchronised pg_raw and loop_en high with no dip of pg_raw since the edge before.
Every fall is due at the instant of its cause. Throughout the run, pg must never be high while VOUT
is below 1.08 V (90 % of 1.2 V), VOUT must stay below 1.236 V, loop_en must never be high while en,
bias_ok or vin_ok is low, and the gated clock must not tick with en low.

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
| pg_raw dips | pg_raw held low for 2 to 600 ns with pg high, and for 500, 30 and 2 ns while pg counts | pg falls at once, rises 8 edges after a dip that no edge sampled and 10 after one that an edge sampled |
| load step | 0 to 2 mA in 1 us with pg high, back to 0 in 10 us | pg falls with the model's pg_raw and rises 10 edges after it returns |

The pg_raw dips are forced low by the bench between the model and the sequencer. The load steps
tried on the model (1 to 4 mA in 100 ns and in 1 us) held pg_raw low for 165 to 420 ns, longer
than a clock period, and the bench's own load step gives the 165 ns dip. With 100 ns edges the
model's pg_raw, which has one comparator delay of 72 ns and no droop path, left pg high down to
1.06 V at 1 mA, so the bench's load step uses a 1 us edge.

`tb/seq_reset_tb.sv` is the reset test. It starts two copies of the sequencer from X in Icarus,
one with en high and one with en low, with bias_ok, vin_ok and pg_raw low as the analog blocks
hold them at power-up, and counts every output found X or Z. Outputs cleared by an asynchronous
reset are sampled from 1 ns. bias_en of the enabled copy is sampled from 200 ns, because its
two-flop synchroniser has no reset while en is high and is filled only by the rising edges at 50
and 150 ns. The enabled copy is then taken through a wake, sampled on every falling edge to 6.1 us.

`signoff sim signoff/thrift_rail.toml seq --corner tt` on this revision gave the figures below.
Both planted logic faults in `tests/faults/` were run on a patched copy with `bash tb/seq.sh`.

| design | failures | reset_unknowns |
|---|---|---|
| as it is (614 checks in each of the two runs) | 0 | 0 |
| pg cleared from the synchronised pg_raw (`pg_clear_synchronised.patch`) | 34 | 0 |
| asynchronous clear of pg removed (`pg_no_async_clear.patch`) | 402 | 2 |

The bench found a fault of the model, now mended. While the model idled with en low, its gate
stayed at the VIN of the moment it went idle, so a VIN that rose before the next wake turned the
pass device on at the first step after bias_en and lifted VOUT to about 0.5 V with loop_en low.
The model now ties the gate to VIN when it leaves its idle wait, and counts an unknown enable as
low. `tests/test_seq_bench.py` keeps the case.

### 2.5 Real-number model

`model/thrift_rail.sv` is a real-number model of the analog blocks, written as their equations.
The bias block raises bias_ok a start time after bias_en, and the lockout raises vin_ok its own
start time later, with VIN hysteresis. The amplifier drives the gate with gm times the error at
the divider tap, limited by a sink current that follows the gate voltage and by a source
current. The pass device is a square law on a smoothed overdrive with a drain slope, the Miller
branch is Cc in series with Rz, and the output node carries Cout, the divider and the load. The
comparator trips at its measured offsets with its measured delay. The model takes 1 ns Heun
steps while the loop runs, 20 ns steps while the gate is clamped, and none at all once it has
settled or is off, when it books the supply charge of the wait in one sum.

The model bench, `python3 model/bench.py` run by signoff as the command bench `model`, simulates
each block alone through the netlist that signoff gives at the corner it runs (the drawn core
extracted), writes every parameter from those runs into its run folder, runs the model's wake-up
at 1 mA in Icarus with the RTL sequencer, runs the transistors' wake-up from the wake bench's own
deck, and prints `wake_err_pct`. Nothing is shared with another bench. The table gives the
figures of the sign-off run of section 2 (rows model_wake and model_wake_time).

| corner | model wake-up | transistor wake-up | error | limit |
|---|---|---|---|---|
| tt | 5.804 us | 5.613 us | 3.41 % | at most 15 % |
| ss_cold | 7.855 us | 7.712 us | 1.85 % | at most 15 % |
| ff_hot | 4.629 us | 4.467 us | 3.65 % | at most 15 % |

`make duty CORNER=tt` runs the same block runs and then 1000 sleep and wake cycles of the model at
0.1, 1 and 10 % duty (`model/duty.py`). Each cycle is 100 us on with a 1 mA resistive load and then
off with no load. The figures are in the datasheet, `doc/datasheet.md`, section 11.

### 2.6 Planted faults

Each planted fault is a patch in `tests/faults/` whose first lines say that it is a deliberate test
bug. signoff applies it to a copy of the project, rebuilds what it names and runs the row that
should catch it at every corner that the row runs at. In the sign-off run of section 2 each was
caught as below.

| fault | slip | configuration | caught by |
|---|---|---|---|
| `ea_tail_riser.patch` | the amplifier's tail riser left out of the layout | drawn core | lvs of ea: 21 nets in the layout, 20 in the schematic |
| `lockout_divider.patch` | the lockout divider's upper segment 355 um long, not 455 um | whole circuit | lockout_fall: 1.328 V at ff_hot, against at least 1.45 V |
| `miller_area.patch` | the Miller capacitor drawn at 1 fF/um^2, about 12 pF | whole circuit | model_wake_time: 11.31 us at ss_cold, against at most 10 us |
| `pg_clear_synchronised.patch` | power-good cleared from the synchronised pg_raw | whole circuit | seq_bench: 34 failed checks |
| `pg_no_async_clear.patch` | the asynchronous clear of power-good dropped | whole circuit | seq_reset: 2 unknown outputs |

The datasheet, `doc/datasheet.md`, gives every figure with its corner and its source.

## 3. Using it

The project needs the `signoff` command (the project's sign-off tool), ngspice 45 with d_cosim and
Icarus Verilog's libvvp, Icarus Verilog, Yosys with read_slang, make, Python 3, KLayout's Python
module and the sky130A kit under `$PDK_ROOT`. Only a last line of SIGNOFF PASS from `signoff run` is
a sign-off. SIGNOFF OPEN means that every failing item is on the pending list.

The whole circuit waking and regulating at the typical corner, printing VOUT and the wake-up time:

    make main

The tests of the loop-gain measurement and of the sequencer:

    make test

The sequencer's testbench around the model and its reset test, without the kit:

    make seq

Each target installs its Python packages and builds what it needs. `make layout` draws the core
into `build/gds/`, and `make flow` takes the sequencer through OpenROAD into `build/flow/`. Single
benches run with `make BENCH CORNER=ss_cold` (wake, stb, load, reg, iq, pd, pg, bias, psrr, noise,
pgcmp, ea, modes, droop, edges), and the full sign-off of both configurations with `make signoff`.
`make duty CORNER=tt` writes the model's duty-cycle records into `build/duty-tt/`, and `make plots`
runs the datasheet's benches and redraws its figures. `make crossings` runs the crossings sweep,
outside CI, and rewrites its record. `.ci/run` does all of it but the crossings, the duty records
and the plots, as CI runs it.

## 4. Contents

| path | contents |
|---|---|
| `cells/` | the SPICE subcircuits, the parent netlist and the output capacitor's generator |
| `layout/core.py` | the klayout.db script that draws ea, bias and miller |
| `rtl/thrift_rail_seq.sv` | the sequencer, run in ngspice through d_cosim, and as kit cells in the pd bench |
| `flow/` | the OpenROAD flow script of the sequencer with its ORFS settings, constraints and final timing script, and the synthesis to kit cells with the writer of their SPICE netlist for the pd bench (`make logic`) |
| `model/` | the real-number model, its testbenches, the model bench with its block decks, the duty-cycle records and the typical-corner parameters |
| `benches/` | plain ngspice testbenches, one a bench of `signoff/thrift_rail.toml` |
| `meas/` | the loop-gain (`loopgain.py`) and ringing (`ring.py`) measurement, run as the stb bench's post script |
| `tests/`, `tb/` | pytest tests, their generated inputs in `tests/cases/`, the planted faults in `tests/faults/`, the sequencer's self-checking testbenches and reset test, and `tb/seq.sh`, the seq bench |
| `sweep/crossings.py` | the crossings sweep behind `make crossings` |
| `signoff/` | the two sign-off configurations, the locked limits and the pending list |
| `doc/` | the datasheet with its figures, the scripts that draw them (`plots.py`, `plot_layout.py`) and write its table of characteristics (`characteristics.py`), the design review table, the log of design failures and the crossings record |
