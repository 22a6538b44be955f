# CI time

CI must end within 60 minutes, also on a machine with 2 cores. Each landing that adds simulation runs renews this page.

## Last timed run

A fresh clone of main at commit "Drift sweep: retries from 25 C in 0.5 C steps, ..." (the last code change of the drift landing) ran this command on this project's 8-core machine, pinned to 2 cores: `env -i PATH=... PDK_ROOT=/opt/pdk HOME=<empty> CI=true taskset -c 0,1 bash .ci/run`. A read-only copy of the shared folder sat beside the clone, and HOME was an empty folder.

| Figure | Value |
|---|---|
| wall time | 31 min 14 s |
| user time | 44 min 40 s |
| of which signoff spec of betaref | 530 s (62 op runs, 24 startup runs, 8 loop runs, 8 drift runs, 8 drift_tc runs, 2 at once) |
| of which signoff faults of betaref | 691 s (beta_cut's 8 drift runs take most of it; at ff_cold_high_res its sweep uses all six retries) |
| last test line | 378 passed, 0 failed (one listed miss) |
| sizecheck | sizing.tcl, sizing.md and trim_rule.ctl equal the committed files |
| verdicts | SIGNOFF OPEN for betaref and for bridgefe; faults 4 of 5 caught, startup_removed pending |

The run before it in this landing, at commit "betaref drift: the drift and drift_tc benches ...", failed at drift_tc fs (10000 ppm/C: the earlier retry sweeps from 27 C in 1 C steps found no regulated state at -25 C). The issue before this one timed 20 min 39 s.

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
| `make solve` | 5 ngspice runs, one pair deck for each process corner |
| `make mismatch` | 12 ngspice runs, one for each device and size, 250 pairs each |
| signoff spec, betaref | 62 op runs (24 for supply_current at 8 corners and 3 temperatures, 30 mismatch samples for vref_sigma, 8 for the corner records, each with the trim step), 24 startup runs (8 corners at -40, 27 and 125 C, three copies of the block each), 8 loop runs (a command bench, two AC analyses each), 8 drift and 8 drift_tc runs (the trim step and two sweeps, and retry sweeps where a step fails) |
| signoff spec, bridgefe | none (no bench yet) |
| signoff drc, lvs, pex, lef | one Magic extraction, Magic's DRC and KLayout's DRC deck, one netgen match |
| signoff faults | guard_ring_deleted and r1_segment_shorted: one copy each built with `make views`, then the ring check or lvs; dvgs_sign_flipped: tests/solve_paper.test on a patched copy; beta_cut: one copy built with `make views`, then the 8 drift runs; startup_removed: not run, its row is missed |
| Tcl tests | about 90 ngspice runs: tests/size_crosscheck.test 32 (30 Monte Carlo samples of the op bench, one op bench, one startup bench), tests/solve_paper.test 9 (the device decks of `aroset size`), tests/loop_bench.test 5, tests/startup_bench.test 2, and the earlier 28 (tables, mismatch, solve, core hand check, traps, rs_drop, netlist, jobs); 10 Magic layout runs; the ring check on 34 small GDS cases |
| sizecheck | `aroset size` once more into build/sizecheck: 9 ngspice runs of device decks, no search or tune run |
| build | one xschem netlist, one Magic layout run |

The architecture's budget of about 370 runs for both blocks with their faults stays the planning figure. This landing adds about 150 runs, most of them the startup and Monte Carlo runs, and the CI run above took 23 of its 60 minutes on 2 cores.
