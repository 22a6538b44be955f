# CI time

CI must end within 60 minutes, also on a machine with 2 cores. Each landing that adds simulation runs renews this page.

## Last timed run

A fresh clone of main (commit "CI time: test run count"), with a read-only copy of the shared folder beside it and HOME set to an empty folder, ran `env -i PATH=... PDK_ROOT=/opt/pdk HOME=<empty> CI=true taskset -c 0,1 bash .ci/run` on this project's 8-core machine, pinned to 2 cores.

| Figure | Value |
|---|---|
| wall time | 7 min 7 s |
| user time | 9 min 26 s |
| of which `make tables` and `make mismatch` | 262.4 s for 33 runs and 33.0 s for 12 runs, 2 at once |
| last test line | 261 passed, 0 failed (one listed miss) |
| verdicts | SIGNOFF OPEN for betaref and for bridgefe; faults 2 of 2 caught |

## The tables step alone

`make tables` builds every table of designs/sweep_plan.tcl from nothing: 33 ngspice runs (a gm/ID sweep and a Vgs(T) deck for each of 3 devices at 5 process corners, and one resistor deck for each of 3 resistor corners). It was timed twice on an otherwise idle machine, at commit "Tables: every sweep point must balance against its drain source; sweeps at reltol 1e-5":

| Command | Runs at once | ngspice runs (s) | wall time (s) | user time (s) |
|---|---|---|---|---|
| `time make tables` | 8 | 88.2 | 99.0 | 365 |
| `time taskset -c 0,1 make tables` | 2 | 224.7 | 236.0 | 361 |

The last 10 s of each are Tcl reading the data files and writing 36 MB of tables. The runs are one to two orders longer than the 4 to 5 s that reading the combined library takes, because each deck holds 68 to 272 instances over hundreds of points. This is a benchmark, not a timed test: nothing in CI depends on a time.

## Runs in one CI run

| Step | Runs |
|---|---|
| `make tables` | 33 ngspice runs, as above |
| `make mismatch` | 12 ngspice runs, one for each device and size, 250 pairs each |
| signoff spec, betaref op bench | 55 ngspice runs: 24 for supply_current (8 corners at -40, 27 and 125 C), 30 mismatch samples for vref_sigma, 1 at tt for the stretch rows |
| signoff spec, bridgefe | none (no bench yet) |
| signoff drc, lvs, pex, lef | one Magic extraction, Magic's DRC and KLayout's DRC deck, one netgen match |
| signoff faults | guard_ring_deleted: one copy built with `make views`, then the ring check; dvgs_sign_flipped: tests/solve_paper.test on a patched copy, no ngspice run |
| Tcl tests | 28 ngspice runs (tests/mismatch.test 3, whose check of the real fits reads what `make mismatch` wrote, tests/solve_kit.test 6, tests/tables.test 5, tests/core_hand.test 2, tests/ngspice_traps.test 2, tests/rs_drop.test 1, tests/netlist.test 1 that must fail, and 8 small runs of tests/jobs.test that load no kit), 9 Magic layout runs (tests/layout_errors.test), the ring check on 34 small GDS cases |
| build | one xschem netlist, one Magic layout run |

The architecture's budget of about 370 runs for both blocks with their faults stays the planning figure. This landing adds 80 runs, and the CI run above took about 7 minutes of its 60 on 2 cores.
