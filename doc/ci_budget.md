# CI time budget

CI runs `.ci/run` in a clean clone. It builds everything, runs pytest and then runs `signoff run`
on each configuration in signoff/. The sign-off simulates every bench that a row uses at every
corner, load and seed that the rows name, and each planted fault reruns its row at every corner.
Benches that no row uses (noise, edges) are not run. The whole run must stay under 150
CPU-minutes, so that a machine with two cores ends it well inside its limit of 120 minutes, and
no single simulation may take more than 10 CPU-minutes. On 8 cores it should take no more than
30 minutes of wall time.

`.ci/run` prints one line after each stage (packages, make-all, make-test and one line for each
signoff configuration) in the form `CI: stage make-all 2 s, 2 CPU-s`, and a total at the end.
The CPU time counts every process that the stage waited for, so it adds up the simulations that
signoff runs side by side.

## 1. Source of the figures

No full `.ci/run` log has been made with the benches as they now stand. The figures below come
from single runs of each bench at the revision that last changed this document:

    signoff sim signoff/thrift_rail.toml BENCH --corner CORNER -j 1 --samples 0 --out DIR
    signoff sim signoff/thrift_rail.toml pg --corner tt -j 1 --samples 5 --out DIR
    signoff sim signoff/thrift_rail_core.toml stb bias --corner tt -j 1 --out DIR
    signoff run signoff/thrift_rail_core.toml --only drc,lvs,pex -j 1 --out DIR

Each ngspice process was timed by `/usr/bin/time` through a wrapper placed ahead of ngspice on
PATH, and the command benches, make and the layout checks were timed whole. The droop, ride and
pg benches were run at tt, ss_cold and ff_hot, and every other bench at tt only, so their totals
take the tt figure for every run. A seeded run took as long as the plain run of its corner (pg,
reg and pgcmp at tt). The machine's 8 cores were shared with other jobs, and repeated runs of one
deck differed by up to 50 %. The totals are to be checked against the stage lines of the first
full `.ci/run` log, whose figures will replace these.

## 2. Models configuration

The table below lists every bench of `signoff/thrift_rail.toml` with its simulated time, the runs
that a full sign-off makes, the CPU time of one run and the total.

| bench | simulated | runs | CPU-s a run | CPU-min |
|---|---|---|---|---|
| pgcmp | 140 µs | 3 corners, 20 seeds at ss_cold, 3 for the fault lockout_divider | 61 | 26.3 |
| pg | 49 µs | 3 corners, 20 seeds at each corner | 19 (tt), 19 (ss_cold), 22 (ff_hot) | 21.2 |
| pd | 40 µs, kit-cell sequencer | 3 corners | 480 | 24.0 |
| modes | 290 µs | 3 corners × 2 loads | 197 (no load), 174 (1 mA) | 18.6 |
| droop | 21 µs, kit-cell sequencer | 3 corners | 182 (tt), 212 (ss_cold), 230 (ff_hot) | 10.4 |
| reg | 95 µs | 3 corners, 20 seeds at tt | 10 | 3.8 |
| model | block decks and a 30 µs wake-up | 3 corners, 3 for the fault miller_area | 37 | 3.7 |
| stb | 40 µs and two AC sweeps | 3 corners × 5 loads | 7.0 | 1.8 |
| wake | 30 µs | 3 corners | 23 | 1.2 |
| flow | OpenROAD, slow and fast corners | 1 | 67 | 1.1 |
| seq | Icarus | 1, 2 for the faults pg_clear_synchronised and pg_no_async_clear | 19 | 0.9 |
| ride | 26 µs | 3 corners | 13 | 0.7 |
| load | 95 µs | 3 corners | 9.3 | 0.5 |
| bias | 24 µs | 3 corners | 7.0 | 0.4 |
| ea | 30 µs | 3 corners | 3.9 | 0.2 |
| psrr | 20 µs and an AC sweep | 3 corners | 3.7 | 0.2 |
| iq | 30 µs | tt | 3.6 | 0.1 |
| total | | 168 runs | | 115 |

The longest single run is the pd bench at 8.0 CPU-minutes. The pgcmp, pd and modes benches take
69 CPU-minutes together, more than half of the total.

## 3. Other stages

The table below lists the other stages of `.ci/run`.

| stage | content | CPU-min |
|---|---|---|
| packages | tool and kit checks, KLayout's Python module | 0.0 |
| make-all | sequencer, kit-cell netlist, output capacitor, divider, drawn core | 0.0 |
| make-test | pip install and pytest | 1.4 |
| signoff-thrift_rail_core | drc, lvs and pex of three cells (0.2), stb at 3 corners × 5 loads (1.8), bias at 3 corners (0.3), the fault ea_tail_riser (lvs) | 2.3 |

## 4. Total

The stages above add up to about 119 CPU-minutes. That leaves 31 CPU-minutes of the budget for
further benches, or five benches at three corners and 2 CPU-minutes a run.
