# thrift-rail

thrift-rail is a capless low-dropout regulator hard macro for the always-on domain of a
power-management chip, built in SKY130 with 1.8 V devices. It regulates VOUT to 1.2 V from a VIN
of 1.62 to 1.98 V for loads of 0 to 2 mA between -40 and 85 C, on a 200 pF on-chip MIM capacitor.
A PMOS pass device is driven by a PMOS-input folded-cascode error amplifier and compensated by a
Miller capacitor with a series nulling resistor from VOUT to the pass gate. With enable low, VOUT is
pulled to ground, the pass gate is tied to VIN and no block draws bias. A SystemVerilog sequencer
wakes the bias, releases the loop and debounces power-good. A VIN lockout holds the loop off
below about 1.53 V, so that VOUT cannot follow a low supply up. Stability is shown by loop gain measured
inside the closed loop, by Middlebrook double injection at the divider tap with the Miller loop left
closed.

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

The leaf blocks are hand-written SPICE subcircuits in `cells/`, one a file. The parent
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
| `pgcmp`  | `vin vss bias_en inp inn out ib vin_ok`      | power-good comparator (1.5 mV hysteresis, brown-out and droop pull-downs) and the VIN lockout (vin_ok, 1.58 V up, 1.53 V down) |
| `cout`   | `vout vss`                                   | 110 MIM units of 30 x 30 um, written by `cells/cout.py` |

## 2. Results

Every figure below is from the schematic (no block is drawn yet), simulated in ngspice by the full
sign-off run `signoff run signoff/thrift_rail.toml` of this revision at the three corners tt
(1.8 V, 27 C), ss_cold (1.62 V, -40 C, high R and C) and ff_hot (1.98 V, 85 C, low R and C).
Mismatch rows use 20 fixed seeds at tt. The worst corner is given.

| row | limit | worst figure | where | bench |
|---|---|---|---|---|
| VOUT after wake-up at 1 mA (main_tt, main) | 1.164 to 1.236 V | 1.2012 V | ff_hot | wake |
| phase margin, 0 to 2 mA (pm) | at least 45 deg | 55.64 deg | ff_hot, no load | stb |
| gain margin, 0 to 2 mA (gm) | at least 10 dB | 14.30 dB | tt, 2 mA | stb |
| ringing against loop gain (pm_ring) | at most 10 deg | 4.86 deg | ss_cold, no load | stb |
| wake-up to 2 % at 1 mA (wake) | at most 10 us | 3.87 us | ss_cold | wake |
| undershoot, 0.1 to 2 mA in 10 us (undershoot) | at most 300 mV | 16.8 mV | tt | load |
| VOUT error over line and load (vout_acc) | at most 3 % | 0.25 % | ff_hot | reg |
| the same over mismatch (vout_acc_mm) | at most 3 % | 0.75 % | tt, 20 seeds | reg |
| enabled quiescent current (iq) | at most 150 uA | 81.0 uA | tt | iq |
| power-down current (ipd) | at most 2 uA | 0.025 uA | ff_hot | pd |
| VOUT with enable low (vout_off) | at most 10 mV | 0.14 uV | tt | pd |
| power-good rising point (pg_rise) | 90 to 95 % | 94.33 % | ss_cold | pg |
| the same over mismatch (pg_rise_mm) | 90 to 95 % | 94.64 % | tt, 20 seeds | pg |
| power-good high below 90 % (pg_false_high, _mm) | 0 ns | 0 ns | every run | pg |
| bias start from a dead start (bias_start) | at most 2 us | 0.29 us | ff_hot | bias |
| PSRR at 100 kHz, 1 mA (psrr, stretch) | at least 25 dB | 13.2 dB, unmet | ss_cold | psrr |
| phase margin (pm_stretch, stretch) | at least 55 deg | 55.64 deg | ff_hot, no load | stb |
| power-good high below 90 % after a 10 ns 0 to 2 mA step (project row) | 0 ns | 0 ns | every corner | droop |

The power-good figures are read at the VOUT pin on the debounced output of the sequencer, so the
rising point includes the 1 us debounce on a 10 mV/us ramp. The power-down current leaves out the
sequencer's logic, which is not yet simulated as kit cells. The rows still open, and every part not
built yet, are listed in `signoff/pending`, which CI prints.

## 3. Using it

The project needs the `signoff` command (the project's sign-off tool), ngspice 45 with d_cosim and
Icarus Verilog's libvvp, Icarus Verilog, make, Python 3 and the sky130A kit under `$PDK_ROOT`.
Only a last line of SIGNOFF PASS from `signoff run` is a sign-off. SIGNOFF OPEN means that every
failing item is on the pending list.

The whole circuit waking and regulating at the typical corner, printing VOUT and the wake-up time:

    make main

The tests of the loop-gain measurement and of the sequencer:

    make test

Each target installs its Python packages and builds what it needs. Single benches run with
`make BENCH CORNER=ss_cold` (wake, stb, load, reg, iq, pd, pg, bias, psrr, pgcmp), and the full
sign-off with `make signoff`. `.ci/run` does all of it, as CI runs it.

## 4. Contents

| path | contents |
|---|---|
| `cells/` | the SPICE subcircuits, the parent netlist and the output capacitor's generator |
| `rtl/thrift_rail_seq.sv` | the sequencer, run in ngspice through d_cosim |
| `benches/` | plain ngspice testbenches, one a bench of `signoff/thrift_rail.toml` |
| `meas/` | the loop-gain (`loopgain.py`) and ringing (`ring.py`) measurement, run as the stb bench's post script |
| `tests/`, `tb/` | pytest tests, their generated inputs in `tests/cases/`, and the sequencer's self-checking testbench |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | the design review table and the log of design failures |
