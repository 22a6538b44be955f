# CI time

CI must end within 60 minutes, also on a machine with 2 cores. Each landing that adds simulation runs renews this page.

## Last timed run

A fresh clone of main at commit "Design note: the trim lookup names the rule file's vector ..." (the betaref documents landing) ran `env -i PATH=... PDK_ROOT=/opt/pdk PYTHON_EXE=... HOME=<empty> CI=true taskset -c 0,1 bash .ci/run` on this project's 8-core machine. From minute 1 to minute 33 a second fresh clone of the same commit ran the same command on cores 2 to 7.

| Figure | Value |
|---|---|
| wall time | 52 min 1 s |
| of which CACE, the views and the model | under 1 min |
| of which the tables, solve and mismatch fits | about 4 min 45 s |
| of which the Tcl tests | 14 min 55 s |
| of which sizecheck | about 1 min |
| of which signoff spec of betaref | 1404 s (2 at once) |
| of which signoff faults of betaref | 449 s |
| last test line | 608 passed, 0 failed (five listed misses) |
| sizecheck | sizing.tcl, sizing.md and trim_rule.ctl equal the committed files |
| verdicts | SIGNOFF PASS for betaref, faults 6 of 6 caught; SIGNOFF OPEN for bridgefe; rc 0 |

The run is inside the 60 minutes and the 54-minute plan. The second clone on cores 2 to 7 ended rc 0 in 31 min 58 s with the same verdicts and 608 passed.

The spec step's runs, as the time from each run's command file to its log (the run time of each bench, two at once):

| Bench | Runs | Run time (s) | Longest run (s) |
|---|---|---|---|
| drift_tc | 8 | 583 | 184 |
| drift | 8 | 543 | 245 |
| startup_tc | 24 | 516 | 47 |
| startup | 24 | 382 | 26 |
| recovery | 24 | 367 | 24 |
| line | 24 | 118 | 16 |
| op | 62 | 113 | 6 |
| noise | 8 | 48 | 18 |
| offset | 30 | 45 | 2 |
| loop | 8 | 33 | 14 |
| model | 3 | 27 | 16 |
| psrr | 3 | 5 | 2 |

This landing adds one run to the Tcl tests: benches/op.sp at tt, 125 C on the schematic, beside the two drift_tc runs and the drift.sp run of tests/drift_tc.test's whole run, a few seconds of CPU time. It adds no sign-off run. The run before it, of the start-up fix with the stated resistor coefficient, took 62 min 33 s under the same command, with 1479 s of signoff spec, 464 s of faults and 20 min 39 s of Tcl tests, and its second clone ran beside it from minute 8 to minute 46. The two runs differ by far more than the one op run, and what made the Tcl tests 5 min 44 s and the tables step about 3 min shorter here was not isolated.

The start-up fix added the startup_tc bench's 24 runs and took the third copy out of the startup deck, which carried it through its transient only for the final values. At tt, 27 C on the hand-over landing's extracted netlist one startup run took 33.0 s of CPU time with the third copy and 15.8 s without it, so at that point 72 runs of the new deck cost less CPU time than 48 of the old (1,138 against 1,584 s): the 24 startup runs, the 24 startup_tc runs and the 24 runs of the startup_removed fault, against the 24 startup runs and 24 fault runs before.

Earlier timed runs, each on the machine of its own landing: the start-up fix with the stated resistor coefficient 62 min 33 s (above), the hand-over landing 90 min 7 s (2194 s of signoff spec, 1022 s of faults, pinned, with a second clone beside it from minute 39), the datasheet landing 50 min 38 s (1363 s of signoff spec, 472 s of faults, pinned and idle), the start-up landing 33 min 17 s (784 s of signoff spec).

One change of the hand-over landing costs more than its own runs. The drawn template lists its instances in another order than the grid generator did, so the schematic netlist holds the same devices and nets in another order. The DC temperature sweeps on the schematic then converge less often without gmin stepping: tests/drift_tc.test took 355 s against 63 s in the comparison run, with 116 gmin steppings in its whole run against 18. tests/datasheet.test took 118 s against 81 s. The extracted netlist, which signoff simulates, comes from the layout and did not change. Putting the template's instances in the grid's order would give the former netlist line for line; that is left to the work on CI room.

The job runner waited on the oldest run before the hand-over landing: the shell gave its place to ngspice, so the pipe that the runner watches closed at once, and closing it blocked until that run ended. A long run then held every later place idle. The runner now lets the shell wait, and tests/jobs.test holds it. The steps that run jobs in parallel (tables, mismatch fits, solve, sizing) may run faster for it, which its timed run did not isolate.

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
| signoff spec, betaref | 62 op runs (24 for supply_current at 8 corners and 3 temperatures, 30 mismatch samples for vref_sigma, 8 for the corner records, each with the trim step), 24 startup runs (8 corners at -40, 27 and 125 C, two copies of the block each after the trim step), 24 startup_tc runs (the same deck with the stated resistor coefficient, a command bench), 8 loop runs (a command bench, two AC analyses each), 8 drift and 8 drift_tc runs (the trim step and two sweeps, and retry sweeps where a step fails) |
| signoff spec, bridgefe | none (no bench yet) |
| signoff drc, lvs, pex, lef | one Magic extraction, Magic's DRC and KLayout's DRC deck, one netgen match |
| signoff spec, betaref, accuracy rows | 24 line runs (8 corners at -40, 27 and 125 C, three operating points each after the trim step), 30 offset runs (seeds at tt), 8 noise runs (a command bench, two noise analyses each, with and without the resistor bodies' noise) |
| signoff spec, betaref, start-up rows | 24 recovery runs (8 corners at -40, 27 and 125 C, a 242 us transient of two copies each after the trim step), 3 psrr runs (tt, ss_cold and ff_hot, one AC sweep each after the trim step) |
| signoff faults | guard_ring_deleted and r1_segment_shorted: one copy each built with `make views`, then the ring check or lvs; dvgs_sign_flipped: tests/solve_paper.test on a clean and on a patched copy, neither built; beta_cut: one copy built with `make views`, then the 8 drift runs; opamp_pair_shrunk: one copy built with `make views`, then the 30 offset runs; startup_removed: its 24 startup runs, which reach the forced state and print the never-settled time |
| CACE | `make cace`: CACE 2.13.0 and its packages from PyPI into build/cace, about 20 s |
| Tcl tests | about 180 ngspice runs: tests/datasheet.test 18 (the op deck at tt and ff_hot on the schematic netlist: 8 through CACE in four CACE runs, 8 through the fallback, 2 that fail at once), tests/offset_bench.test 32 (two quiet seeds and 30 seeds with the pair alone), tests/headroom.test 6 (benches/headroom.sh), tests/noise_bench.test 5, tests/line_estimate.test 1, tests/size_crosscheck.test 32 (30 Monte Carlo samples of the op bench, one op bench, one startup bench), tests/size.test 9 (the device decks of `aroset size`, in the sizing run after the recompute, which was in solve_paper.test), tests/loop_bench.test 5, tests/startup_bench.test 4, tests/startup_tc.test 3 (the bench with the coefficient at zero and startup.sp on the schematic, and a small cell that ngspice stops on at once), tests/recovery_bench.test 8, tests/psrr_bench.test 6, tests/jobs.test one more, and the earlier 28 (tables, mismatch, solve, core hand check, traps, rs_drop, netlist, jobs); 10 Magic layout runs; the ring check on 34 small GDS cases |
| sizecheck | `aroset size` once more into build/sizecheck: 12 ngspice runs of device decks (the 9 before and the start-up's three worst cases), no search or tune run |
| signoff spec, betaref, model rows | 3 model runs (tt, ss_cold and ff_hot, a command bench: the check deck on the extracted netlist and on the compiled model, three operating points and a 200 us start each) |
| Tcl tests of the hand-over views | tests/model.test about 30 ngspice runs of the compiled model and stand-in (no transistors) and 12 OpenVAF compiles; tests/lef.test one Magic layout run; tests/compare.test and tests/schematic.test xschem netlists of the template and its patched copy |
| build | one xschem netlist, one Magic layout run, one OpenVAF compile |

The architecture's budget of about 370 runs for both blocks with their faults stays the planning figure. The drift landing added about 150 runs, most of them the startup and Monte Carlo runs, and the accuracy landing about 160 more (the offset samples of the bench, the fault and the test, the line and noise runs), and the start-up landing about 60 more (the recovery and psrr runs, the start-up fault's runs and the new tests), and the datasheet landing 18 in its tests. The CI run above took 51 of its 60 minutes on 2 cores.
