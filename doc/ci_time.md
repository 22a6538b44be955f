# CI time

CI must end within 60 minutes, also on a machine with 2 cores. Each landing that adds simulation runs renews this page.

## Last timed run

A fresh clone of main (commit "Ring check: devices in one hole of the ring; Rs drop cases as a test; docs"), with a copy of the shared folder beside it and HOME set to an empty folder, ran `env HOME=<empty> CI=true taskset -c 0,1 bash .ci/run` on this project's 8-core machine, pinned to 2 cores.

| Figure | Value |
|---|---|
| wall time | 36.7 s |
| user time | 40.8 s |
| last test line | 129 passed, 0 failed |
| verdicts | SIGNOFF OPEN for betaref and for bridgefe |

## Runs in one CI run

| Step | Runs |
|---|---|
| signoff spec, betaref op bench | 55 ngspice runs: 24 for supply_current (8 corners at -40, 27 and 125 C), 30 mismatch samples for vref_sigma, 1 at tt for the stretch rows |
| signoff spec, bridgefe | none (no bench yet) |
| signoff drc, lvs, pex, lef | one Magic extraction, Magic's DRC and KLayout's DRC deck, one netgen match |
| signoff faults | one copy built with `make views` (guard_ring_deleted), then the ring check |
| Tcl tests | 4 ngspice runs (tests/core_hand.test 2, tests/rs_drop.test 1, tests/netlist.test 1 that must fail), 9 Magic layout runs (tests/layout_errors.test), the ring check on 34 small GDS cases |
| build | one xschem netlist, one Magic layout run |

signoff printed 4 to 5 s for its spec check with the 55 op runs, and the whole run used 40.8 s of CPU, so the architecture's estimate of about 4 s a run for reading the combined library did not show here. We did not look into how signoff runs them. The budget of the architecture (about 370 runs for both blocks with their faults) is kept as the planning figure until a run with more benches is timed.
