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

The figures below come from the `.ci/run` log of revision 4fa9030, run on a clean clone with an
empty HOME on this machine's 8 cores. Its stage lines were:

    CI: stage packages 1 s, 0 CPU-s
    CI: stage make-all 2 s, 2 CPU-s
    CI: stage make-test 59 s, 86 CPU-s
    CI: stage signoff-thrift_rail 1136 s, 7583 CPU-s
    CI: stage signoff-thrift_rail_core 36 s, 219 CPU-s
    CI: total 1234 s, 7890 CPU-s

The time of each simulation is taken from its run folder, as the time between signoff writing
the run's deck and the last write of its log. Every ngspice run is single-threaded, so this is
its CPU time, raised a little where eight runs shared the machine's cores.

## 2. Models configuration

The table below lists every bench that `signoff run signoff/thrift_rail.toml` ran, with its
simulated time, its runs, the longest run and the total.

| bench | simulated | runs | longest run | CPU-min |
|---|---|---|---|---|
| pg | 49 us | 3 corners, 20 seeds at each corner | 29 s | 25.7 |
| modes | 290 us | 3 corners × 2 loads | 205 s | 19.7 |
| pd | 40 us, kit-cell sequencer | 3 corners | 379 s | 17.4 |
| droop | 21 us, kit-cell sequencer | 3 corners | 332 s | 14.3 |
| vref_slow | 200 us | 3 corners × 2 loads | 128 s | 12.4 |
| reg | 95 us | 3 corners, 20 seeds at tt | 16 s | 5.4 |
| vref | 62 us | 3 corners × 2 loads | 41 s | 4.0 |
| ilim | 109 us | 3 corners, 20 seeds at ss_cold | 10 s | 3.6 |
| lockout | 34 us | 3 corners, 20 seeds at ss_cold | 9 s | 3.1 |
| refdet | 56 us | 3 corners, 20 seeds at ss_cold and at ff_hot | 5 s | 3.0 |
| model | block decks and a 30 us wake-up | 3 corners | 59 s | 2.9 |
| line | 170 us | 3 corners × 2 loads | 22 s | 2.1 |
| stb | 40 us and two AC sweeps | 3 corners × 5 loads | 9 s | 2.0 |
| wake | 30 us | 3 corners | 36 s | 1.7 |
| flow | OpenROAD, slow and fast corners | 1 | 71 s | 1.2 |
| ride | 26 us | 3 corners | 16 s | 0.8 |
| load | 95 us | 3 corners | 15 s | 0.7 |
| bias | 24 us | 3 corners | 10 s | 0.5 |
| short | 95 us | 3 corners | 8 s | 0.4 |
| seq | Icarus | 1 | 24 s | 0.4 |
| ea | 30 us | 3 corners | 6 s | 0.3 |
| psrr | 20 us and an AC sweep | 3 corners | 5 s | 0.2 |
| iq | 30 us | tt | 5 s | 0.1 |
| total | | 246 runs | | 121.7 |

The five planted faults rerun lockout, model, short and seq on patched copies and take the rest
of the stage, about 4 CPU-minutes. The longest single run is the pd bench, 6.3 CPU-minutes,
under the limit of 10.

## 3. Other stages

The table below lists the other stages of `.ci/run`.

| stage | content | CPU-min |
|---|---|---|
| packages | tool and kit checks, KLayout's Python module | 0.0 |
| make-all | tools check, sequencer, kit-cell netlist, output capacitor, divider, drawn core | 0.0 |
| make-test | pip install and pytest | 1.4 |
| signoff-thrift_rail_core | drc, lvs and pex of three cells, stb at 3 corners × 5 loads, bias at 3 corners, and the fault ea_tail_riser | 3.7 |

## 4. Total

The stages add up to 7890 CPU-s, about 132 CPU-minutes, against the budget of 150, and CI took
21 minutes of wall time on 8 cores. On two cores the same work takes about 66 minutes of
simulation. About 20 CPU-minutes are left for the work that follows, so its benches must be
kept short in the same ways: seeded rows on the smallest circuit, d_cosim in every row but one
short kit-cell run a corner, and long records started from the state they need.
