# CI time budget

CI runs `.ci/run` in a clean clone. It builds everything, runs pytest and then runs `signoff run`
on each configuration in signoff/. The sign-off simulates every bench that a row uses at every
corner, load and seed that the rows name, and each planted fault reruns its row at every corner.
Benches that no row uses (pgcmp, noise, edges and beyond) are not run, and their figures are
records made with `make BENCH CORNER=...`. The whole run must stay under 150 CPU-minutes, so that
a machine with two cores ends it well inside its limit of 120 minutes, and no single simulation
may take more than 10 CPU-minutes. On 8 cores it should take no more than 30 minutes of wall time.

`.ci/run` prints one line after each stage (packages, make-all, make-test and one line for each
signoff configuration) in the form `CI: stage make-all 2 s, 2 CPU-s`, and a total at the end.
The CPU time counts every process that the stage waited for, so it adds up the simulations that
signoff runs side by side.

## 1. Source of the figures

The figures below come from the `.ci/run` log of revision 9fc6a51, run on a clean clone with an
empty HOME on this machine's 8 cores. Its stage lines were:

    CI: stage packages 0 s, 0 CPU-s
    CI: stage make-all 2 s, 2 CPU-s
    CI: stage make-test 49 s, 72 CPU-s
    CI: stage signoff-thrift_rail 1469 s, 9892 CPU-s
    CI: stage signoff-thrift_rail_core 31 s, 181 CPU-s
    CI: total 1551 s, 10147 CPU-s

The time of each simulation is taken from its run folder, as the time between signoff writing
the run's deck and the last write of its log. Every ngspice run is single-threaded, so this is
its CPU time, raised where eight runs shared the machine's cores.

## 2. Models configuration

The table below lists every bench that `signoff run signoff/thrift_rail.toml` ran, with its
simulated time, its runs, the longest run and the total.

| bench | simulated | runs | longest run | CPU-min |
|---|---|---|---|---|
| pg | 49 us | 3 corners, 20 seeds at each corner | 39 s | 31.7 |
| pd | 40 us, kit-cell sequencer | 3 corners | 594 s | 27.1 |
| droop | 21 us, kit-cell sequencer | 3 corners | 480 s | 23.0 |
| modes | 290 us | 3 corners × 2 loads | 224 s | 21.4 |
| vref_slow | 200 us | 3 corners × 2 loads | 211 s | 20.7 |
| reg | 95 us | 3 corners, 20 seeds at tt | 17 s | 5.4 |
| vref | 62 us | 3 corners × 2 loads | 60 s | 5.3 |
| ilim | 109 us | 3 corners, 20 seeds at ss_cold | 14 s | 4.3 |
| slew | 108 us | 3 corners | 68 s | 3.3 |
| lockout | 34 us | 3 corners, 20 seeds at ss_cold | 11 s | 3.2 |
| refdet | 56 us | 3 corners, 20 seeds at ss_cold and at ff_hot | 6 s | 3.1 |
| model | block decks and a 30 us wake-up | 3 corners | 59 s | 2.8 |
| line | 170 us | 3 corners × 2 loads | 24 s | 2.3 |
| stb | 40 us and two AC sweeps | 3 corners × 5 loads | 10 s | 2.3 |
| wake | 30 us | 3 corners | 39 s | 1.8 |
| flow | OpenROAD, slow and fast corners | 1 | 66 s | 1.1 |
| ride | 26 us | 3 corners | 19 s | 0.8 |
| load | 95 us | 3 corners | 14 s | 0.7 |
| bias | 24 us | 3 corners | 14 s | 0.6 |
| short | 95 us | 3 corners | 10 s | 0.5 |
| seq | Icarus | 1 | 22 s | 0.4 |
| psrr | 20 us and an AC sweep | 3 corners | 5 s | 0.2 |
| ea | 30 us | 3 corners | 5 s | 0.2 |
| iq | 30 us | tt | 5 s | 0.1 |
| total | | 250 runs | | 162.4 |

The five planted faults rerun lockout, model, short and seq on patched copies and take the rest
of the stage, about 2.5 CPU-minutes. The longest single run is the pd bench at ff_hot, 9.9
CPU-minutes, just under the limit of 10.

## 3. Other stages

The table below lists the other stages of `.ci/run`.

| stage | content | CPU-min |
|---|---|---|
| packages | tool and kit checks, KLayout's Python module | 0.0 |
| make-all | tools check, sequencer, kit-cell netlist, output capacitor, divider, drawn core | 0.0 |
| make-test | pip install and pytest | 1.2 |
| signoff-thrift_rail_core | drc, lvs and pex of three cells, stb at 3 corners × 5 loads, bias at 3 corners, and the fault ea_tail_riser | 3.0 |

## 4. Total

The stages add up to 10147 CPU-s, about 169 CPU-minutes, over the budget of 150, and CI took
26 minutes of wall time on 8 cores. The budget is missed and stands on the pending list. The CI
run of revision 4fa9030 measured 132 CPU-minutes, with its longest pd run at 379 s, and most of
the excess comes from the long decks running slower under eight parallel runs in this run than in
that one. The pd deck at ff_hot took 366 s alone and 594 s in this CI run. Copies of the pd,
vref_slow and droop decks were also run on the landed comparator and on the new one side by side
(two runs at a time for pd, four for the others): pd took 487 s against 514 s, vref_slow 144 s
against 151 s and droop 354 s against 347 s. The new comparator therefore adds about 5 % to those
decks, and the slew bench adds 3.3 CPU-minutes. On two cores two runs share the machine instead
of eight, so each run should take nearer its time alone, but CI was not run on two cores.
