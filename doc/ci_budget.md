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

The figures below come from the `.ci/run` log of revision f17e937, run on a clean clone with an
empty HOME on this machine's 8 cores. Its stage lines were:

    CI: stage packages 0 s, 0 CPU-s
    CI: stage make-all 2 s, 2 CPU-s
    CI: stage make-test 56 s, 83 CPU-s
    CI: stage signoff-thrift_rail 1123 s, 7546 CPU-s
    CI: stage signoff-thrift_rail_core 30 s, 174 CPU-s
    CI: total 1211 s, 7805 CPU-s

The time of each simulation is taken from its run folder, as the time between signoff writing
the run's deck and the last write of its log. Every ngspice run is single-threaded, so this is
its CPU time, raised a little where eight runs shared the machine's cores.

## 2. Models configuration

The table below lists every bench that `signoff run signoff/thrift_rail.toml` ran, with its
simulated time, its runs, the longest run and the total.

| bench | simulated | runs | longest run | CPU-min |
|---|---|---|---|---|
| pg | 49 us | 3 corners, 20 seeds at each corner | 32 s | 27.1 |
| modes | 290 us | 3 corners × 2 loads | 223 s | 20.3 |
| pd | 40 us, kit-cell sequencer | 3 corners | 330 s | 14.7 |
| droop | 21 us, kit-cell sequencer | 3 corners | 319 s | 14.0 |
| vref_slow | 200 us | 3 corners × 2 loads | 142 s | 13.8 |
| reg | 95 us | 3 corners, 20 seeds at tt | 12 s | 4.5 |
| vref | 62 us | 3 corners × 2 loads | 43 s | 4.1 |
| ilim | 109 us | 3 corners, 20 seeds at ss_cold | 14 s | 4.0 |
| lockout | 34 us | 3 corners, 20 seeds at ss_cold | 13 s | 3.9 |
| refdet | 56 us | 3 corners, 20 seeds at ss_cold and at ff_hot | 6 s | 3.2 |
| model | block decks and a 30 us wake-up | 3 corners | 51 s | 2.5 |
| line | 170 us | 3 corners × 2 loads | 22 s | 2.1 |
| stb | 40 us and two AC sweeps | 3 corners × 5 loads | 8 s | 1.8 |
| wake | 30 us | 3 corners | 29 s | 1.4 |
| flow | OpenROAD, slow and fast corners | 1 | 61 s | 1.0 |
| ride | 26 us | 3 corners | 20 s | 0.9 |
| load | 95 us | 3 corners | 11 s | 0.6 |
| bias | 24 us | 3 corners | 9 s | 0.4 |
| short | 95 us | 3 corners | 9 s | 0.4 |
| seq | Icarus | 1 | 23 s | 0.4 |
| ea | 30 us | 3 corners | 5 s | 0.3 |
| psrr | 20 us and an AC sweep | 3 corners | 4 s | 0.2 |
| iq | 30 us | tt | 4 s | 0.1 |
| total | | 246 runs | | 121.6 |

The five planted faults rerun lockout, model, short and seq on patched copies and take the rest
of the stage, about 4 CPU-minutes. The longest single run is the pd bench at ff_hot, 5.5
CPU-minutes, under the limit of 10.

## 3. Other stages

The table below lists the other stages of `.ci/run`.

| stage | content | CPU-min |
|---|---|---|
| packages | tool and kit checks, KLayout's Python module | 0.0 |
| make-all | tools check, sequencer, kit-cell netlist, output capacitor, divider, drawn core | 0.0 |
| make-test | pip install and pytest | 1.4 |
| signoff-thrift_rail_core | drc, lvs and pex of three cells, stb at 3 corners × 5 loads, bias at 3 corners, and the fault ea_tail_riser | 2.9 |

## 4. Total

The stages add up to 7805 CPU-s, about 130 CPU-minutes, against the budget of 150, and CI took
20 minutes of wall time on 8 cores. On two cores the same work takes about 65 minutes of
simulation. About 20 CPU-minutes are left for the work that follows, so its benches must be
kept short in the same ways: seeded rows on the smallest circuit, d_cosim in every row but one
short kit-cell run a corner, and long records started from the state they need.
