Design review table
===================

The Aroset architecture was read by reviewers who each hunted one kind of failure, and later by a second reader who worked from the architecture and the specification alone. Each finding is a row here: the case that fails, how serious it is, the fix (or why there is none), and the test or sign-off run that covers it. "Not built yet" means the part that the row guards does not exist in the build, and the row's item is on signoff/pending until it does.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 36 30 20

   * - Row
     - Severity
     - Failing case
     - Fix or reason for none
     - Covered by
   * - S1
     - serious
     - A one-stage op-amp with a PMOS input pair cannot drive the gate of M5 up to VDD - Vsg5 (2.0 to 2.8 V over the corners), so the CTAT loop saturates at tt and at ff_hot.
     - NMOS input pair with a PMOS mirror load; Aroset checks input and output range at ss_cold and ff_hot, at 2.7 V and 3.6 V.
     - Built: the op-amp has an NMOS pair (nfet_g5v0d10v5) with a PMOS mirror load, and `aroset size` checks the tail and the output against the pair's source and the load at ss, -40 C and ff, 125 C, each at 2.7 and 3.6 V, and refuses a failed bound (tests/size.test, the size-range tests, a case just past each bound). The op and loop rows are measured after extraction at every corner.
   * - S2
     - serious
     - pfet_g5v0d10v5 mirrors near 50 nA move 1.7 to 3 %/V even at L = 20 um, so plain mirrors miss the 1 %/V line row.
     - Low-voltage cascodes on every PMOS copy. The core has them now: M1c and M2c, biased from Mbp and Rb so that M2 keeps its drain-source span near Rb times the bias current.
     - Built: M1, M2, Mp, M5 and Mc each have a cascode on vcp, and `aroset size` checks 100 mV of span over vdsat in every stack at ss, -40 C, 2.7 V (designs/betaref/sizing.md). line_sensitivity reads 0.141 to 0.199 %/V after extraction at every corner at -40, 27 and 125 C (benches/line.sp, sign-off run of the accuracy landing). `aroset size` estimates the line sensitivity at each device's own span and refuses 0.5 %/V or more (tests/size.test, the size-line tests), and tests/line_estimate.test compares the tt estimate, +0.154 %/V, with the line bench on the schematic, +0.184 %/V. The headroom check reads 145 mV for M5 and Mc, but the schematic has 24 mV, because the sizing's device run leaves out the cascode's body effect; tests/headroom.test holds both cases as listed misses.
   * - S3
     - serious
     - The VREF sigma budget left out the resistors, which alone take 0.72 to 0.77 % of VREF with few wide segments.
     - One variance budget over every device at 1 % / 1.3, 0.69 um segments, R2 of many segments.
     - Built: `aroset size` sums one VREF budget over every device, resistors included, at 1 % / 1.3 (designs/betaref/sizing.md); tests/size_crosscheck.test compares it with a 30-sample Monte Carlo of the schematic; vref_sigma after extraction read 0.747 %.
   * - S4
     - serious
     - ngspice ignores the stated temperature coefficient of res_xhigh_po, so a design tuned on flat resistors drifts 120 to 136 ppm/C in silicon while CI passes.
     - The row drift_resistor_tc on a bench that applies the stated coefficient; tables carry it; the solve centres R1/Rs between both cases.
     - Tables and solve built: the resistor table carries the simulated resistance and, beside it, the stated tc1 and tc2 evaluated at each corner's sheet resistance (tests/tables.test, tables-resistor-cases, against a hand calculation), and `aroset solve betaref` solves R1/Rs in both cases and at one ratio for both (tests/solve_kit.test; doc/aroset.rst). Built since: benches/drift_tc.tcl applies the model file's coefficient to every segment of the extracted netlist, tests/drift_tc.test checks one segment against the hand values at -40 and 125 C at res high and low, and drift_resistor_tc reads 56.8 to 73.8 ppm/C after extraction with the trim (doc/betaref.rst, section Drift and the temperature trim).
   * - S5
     - serious
     - Halving L of an nfet_03v3_nvt pair leaves every model bin, ngspice stops, and a crash counts as no catch.
     - The offset fault quarters the pair's width at the same L; bins are read from the model file and sizes outside them are refused.
     - Built: the bins are read from the model file (tests/tables.test, the tables-bin tests), `aroset size` refuses a size outside them with the device named (tests/size.test, size-outside-bin and size-inside-bin), and it only takes a pair whose quarter width stays inside a bin and reads 20 % over 1.5 mV. The fault opamp_pair_shrunk (tests/faults/opamp_pair_shrunk.patch) quarters the pair's width from 16 to 4 um at L = 4 um, inside the bin, in the sizing file, is built by `make views` and must fail spec:offset_sigma; signoff counts it in every run.
   * - S6
     - serious
     - The start-up fault can be masked: ngspice ignores an .ic on a missing net, and under a layout fault only nets labelled in the top cell keep their names.
     - Every net that a bench forces or probes is labelled on metal in the top cell; the start-up deck checks the forced state.
     - Built: every net that the benches force or probe is labelled on metal in the top cell, and benches/startup.sp forces only nets that the start-up fault leaves in place and checks the forced state on node voltages at t = 0; tests/startup_bench.test renames an .ic net in a copy and the deck reports that the state was not reached. startup_removed is caught: startup_time reads 2000 us in all 24 cases under it (sign-off run of the start-up landing).
   * - S7
     - serious
     - CI does not close on 2 cores when every fault rebuilds tables and tuning and each Monte Carlo sample is its own deck.
     - `make views` is every fault's build; Monte Carlo pairs are separate instances in one deck; a CI run pinned to 2 cores is timed.
     - `make views` as the guard-ring fault's build; doc/ci_time.md.
   * - M1
     - minor
     - With one Rs segment R1/Rs moves in 8 to 10 % steps.
     - Rs of at least 5 segments.
     - The drift search takes Rs from 5 segments up (the design has 11), and aroset::size::check_counts refuses 4 (tests/search.test).
   * - M2
     - minor
     - With about 100 R1 segments a shorted one changes R1 by under 1 %, inside LVS's tolerance.
     - R1 of at most 50 segments. The second review's case 3 questions this cap (below).
     - R1 has 36 segments and the trim's sections below them; the search refuses more than 50 (tests/search.test), and the fault r1_segment_shorted fails lvs in every sign-off run.
   * - M3
     - minor
     - Cutting M4 to 8 units is no cut when beta is 8 or less.
     - The beta fault cuts M4 to beta/3.
     - Built: tests/faults/beta_cut.patch cuts M4 from 24 to 8 units in the sizing file, built by `make views`, and must fail spec:drift; it counts now that drift is met at every corner.
   * - M4
     - minor
     - With the op-amp pair at 2/3 of the offset variance, the shrunk-pair fault is missed about 3 % of the time.
     - The pair carries at least 85 % of the offset variance; a test on the ratio.
     - Built: the pair takes 94.9 % of the offset variance (designs/betaref/sizing.md), tests/offset_bench.test compares the pair's term (1.008 mV) with the offset bench on the schematic with only the pair mismatched (0.959 mV over 30 seeds), and the fault opamp_pair_shrunk is counted by signoff.
   * - M5
     - minor
     - No DC bench sees an oscillating CTAT loop.
     - A loop bench and the row loop_phase_margin (at least 45 degrees at every corner).
     - loop_phase_margin after extraction: 63.9 to 68.5 degrees over the eight corners.
   * - M6
     - minor
     - The gates of M5 and Mc with the compensation capacitor slew for 60 to 84 us of the 100 us at 60 to 100 nA of tail.
     - The op-amp tail is sized for start-up too.
     - The tail is sized with the start-up in `aroset size`, which checks that the start-up's sink on vout wins against the load; startup_time after extraction reads 52.9 to 90.7 us (sign-off run of the start-up landing).
   * - M7
     - minor
     - A fully-on nfet_g5v0d10v5 gets negative thermal noise from the kit.
     - No such switch in the noise path.
     - The trim switches stay in R1, the noise path, because the trim needs them. tests/noise_bench.test shows the two that are on at code 9 with a not-a-number part and measures what they take: 0.005 % of the power at 1 kHz. The noise bench fails a run whose density is not above zero at some frequency (tests/noise_bench.test, noise-bench-negative), and the noise row reads 61.7 to 68.2 uV after extraction.
   * - M8
     - minor
     - MC_MM_SWITCH=1 set before the tt section gives no spread.
     - Own decks use the tt_mm section.
     - tests/offset_bench.test runs the offset bench on the tt_mm section, and `aroset mismatch` loads it; tests/mismatch.test checks the fitted spread of every device against the kit's coefficient.
   * - M9
     - minor
     - A pair's sigma is sqrt(2) times a device's.
     - Fits are compared like with like.
     - tests/mismatch.test: each fit lies within four standard errors of the kit's device coefficient, and sqrt(2), 1/sqrt(2), 2 and 1/2 times that coefficient fail. The offset budget takes sqrt(2) times the device's coefficient for a pair, and tests/offset_bench.test compares that pair term with the bench.
   * - M10
     - minor
     - The paper's 0.087 mV/C is k/q, and Vgs3 - Vgs4 carries body effect.
     - n is applied explicitly and the voltage across Rs is taken from a simulated M3/M4 pair.
     - tests/solve_paper.test (the recompute with n = 1) and tests/solve_kit.test: the solve takes V(Rs) from a pair with M4's body at VSS, prints n = V(Rs) / (VT ln(beta)), and is compared with the real core and an ideal CTAT converter at tt. The table's slope factor does not match the pair's n (1.15 against 1.49); that test is a listed miss (doc/aroset.rst). The drift search runs the same pair decks for every candidate unit and Rs (aroset search).
   * - M11
     - minor
     - lambda = 0.01 /V gives 1 %/V, not 0.9.
     - Text fixed in the Aroset architecture.
     - None needed.
   * - M12
     - minor
     - A negative current against a lone max fails.
     - Benches print currents as magnitudes.
     - benches/op.sp and benches/startup.sp print currents as magnitudes (abs).
   * - M13
     - minor
     - A CACE parameter with results for some conditions only looked complete.
     - Count the conditions that the limits imply; not-a-number goes to the fallback.
     - aroset datasheet counts the points of each row and takes a bench from CACE only with one number a figure at every point (aroset/cace.tcl). tests/datasheet.test: a stand-in cace that deletes the result of one point and one that writes text in place of a figure each send the bench to the fallback, and the datasheet names the reason.
   * - M14
     - minor
     - A GDS left in the fault copy could let the ring check pass.
     - The check reads only the GDS of its own build.
     - `make views` empties build/layout before Magic writes the GDS; the guard-ring fault in signoff's faults check.
   * - M15
     - minor
     - Pending rows on drc or lvs of a block with no layout cover nothing failing.
     - bridgefe's open rows are keyed on spec items.
     - signoff/pending keys bridgefe's rows as bridgefe:spec:ROW.
   * - M16
     - minor
     - A non-converged sweep point could be interpolated over.
     - The tables step fails.
     - tests/tables.test: missing, short, garbled and non-numeric data and a diode point whose current does not balance each stop the step, and a failed build leaves no manifest.
   * - M17
     - minor
     - "R2 about 1 MOhm" gives no written VREF target.
     - VREF near 0.6 V (designs/betaref/design.tcl, vref_target).
     - R2 is sized for VREF near 0.6 V at tt, 27 C (designs/betaref/sizing.md); the op bench reads 0.595 V on the schematic.
   * - M18
     - minor
     - bridgefe: first-stage gain near 0.6 V common mode is limited to about 5; 0.5 % excitation error needs about 0.45 mV offset sigma; 80 dB CMRR needs about 0.05 % resistor matching.
     - Topology and resistor type chosen together from the budget.
     - Not built yet (bridgefe).
   * - M19
     - minor
     - nfet_03v3_nvt conducts 0.5 to 30 uA at Vgs = 0.
     - Never used as an off switch.
     - No nfet_03v3_nvt is an off switch: the input pair is nfet_g5v0d10v5, and the native pair that was tried latched the loop because it conducts at Vgs = 0 (betaref design note, section Sizing).
   * - M20
     - minor
     - A 2 um wide start-up device leaks about 79 pA at ff and 125 C, near the 0.1 % of I1 rule.
     - Start-up devices small and long, checked at ff_hot.
     - The kick devices are 0.42/20 um (MK2, on vcp) and 0.42/2 um (MK3, on vgp); at ff, 125 C, 3.6 V MK3 leaks 15 pA into vgp, 0.012 % of I1, in an operating point of the schematic (not kept). supply_current after extraction is met; the drift rows come with the drift study.
   * - M21
     - minor
     - Area once sigma is closed is about 27,000 to 38,000 um2.
     - Prefer more segments to wider ones.
     - Stretch row area; printed by every signoff run once the full layout exists.
   * - M22
     - minor
     - With the stated resistor coefficient the PTAT current at 125 C is about 1.28 times the simulated one.
     - Current budget with the coefficient applied.
     - Built: drift_tc prints idd_ua at 125 C with the stated coefficient, 1.32 to 1.78 uA after extraction, against 1.01 to 1.42 uA flat; both are far under supply_current's 5 uA.

Findings of the review after the core
-------------------------------------

One reviewer read the specification, the architecture and the work that finishes betaref (the loop, the drift study and the accuracy rows), and ran small decks on the combined library. The rows below are that review's, with what the build covers of each so far.

.. list-table::
   :header-rows: 1
   :widths: 6 8 36 30 20

   * - Row
     - Severity
     - Failing case
     - Fix or reason for none
     - Covered by
   * - S8
     - serious
     - At the limits file's process and resistor corners the best single ratio leaves 98 to 101 ppm/C in one of the two drift rows, with an ideal mirror and an ideal copy of Vgs3.
     - A temperature trim of the ratio, chosen at 27 C from the supply current by one fixed rule.
     - Built: a four-bit trim of R1 (quarter-segment steps, +-4.9 %), picked at 27 C from the supply current by designs/betaref/trim_rule.ctl in every bench that trims (tests/trim_rule.test). After extraction drift reads 59.0 to 77.6 and drift_resistor_tc 55.8 to 72.9 ppm/C at every corner (the betaref design note, section Drift and the temperature trim).
   * - S9
     - serious
     - Mirrors sized late for the VREF budget put several pF on the op-amp output and break the loop margin and the start-up after they were met.
     - The mirrors, compensation, tail and start-up are sized together in the loop work, with the gate capacitance from the kit.
     - Built: the mirrors are sized in the same `aroset size` run as the capacitor, the tail and the start-up, with gate capacitance from device operating points; vref_sigma (0.721 %), loop_phase_margin (49.6 degrees worst) and startup_current (0.965 worst) are met after extraction; startup_time was missed then and is met since the start-up landing (52.9 to 90.7 us).
   * - S10
     - serious
     - A plain loop deck cannot break the op-amp output net inside the extracted cell, so a closed-loop estimate would stand as phase margin.
     - loop is a command bench that moves the gates on the output net to a new net and joins them through a Tian probe.
     - Built: benches/loop.tcl is a command bench on $SIGNOFF_NETLIST with a Tian probe; tests/loop_bench.test compares it at tt with the overshoot of a small step on the schematic and checks that the margin falls with the capacitor removed.
   * - M23
     - minor
     - The core's own line dependence (0.11 to 0.17 %/V on VREF) is left out of a line estimate of the PMOS copies alone.
     - The line estimate includes it.
     - Built: the core term is M4's gds/ID at its span over the loop's V(Rs) with M4's body effect, 0.153 of the +0.154 %/V at tt (designs/betaref/sizing.md); tests/line_estimate.test against the line bench.
   * - M24
     - minor
     - The stated tc1 depends on the resistor corner, so one value of -2.47e-3 misjudges res high and low.
     - The coefficient's expression is evaluated at each corner's sheet resistance.
     - The tables evaluate it at each corner (-2.62e-3 at high, -2.32e-3 at low, read from the model file; doc/aroset.rst), and the solve uses them. drift_tc keeps tc1 as the kit's expression of the sheet resistance, so ngspice evaluates it at each corner (tests/drift_tc.test, at res high and low).
   * - M25
     - minor
     - The drift search moves I1, the tail and M3's density.
     - supply_current, startup_time and loop_phase_margin stay constraints of the search.
     - The size step after the tune sizes the pair, the capacitor and the start-up for the chosen core; the new core needed a shorter pair (16/4 um) and nine capacitor units. supply_current and loop_phase_margin stay met after extraction (sign-off run of this landing). startup_time was missed then and is met since the start-up landing; the search does not judge it.
   * - M26
     - minor
     - A forced-state check on supply current misfires for a start-up that injects current.
     - The deck checks node voltages just after the start.
     - benches/startup.sp checks the forced state on node voltages, not on the supply current; tests/startup_bench.test.
   * - M27
     - minor
     - No work item built the noise bench.
     - The noise bench comes with the accuracy work.
     - Built: benches/noise.tcl on benches/noise.sp, with the thermal noise of every resistor body added because ngspice gives the kit's body none; the noise row reads 61.7 to 68.2 uV after extraction (sign-off run of the accuracy landing), and tests/noise_bench.test checks the integral and the bodies of R2, R1, Rs, and the degeneration of Mp and Mc against a hand calculation at 1 kHz.
   * - M28
     - minor
     - libs.tech/ngspice and libs.tech/combined bin the same devices differently, so a probe on the wrong library gives wrong bins.
     - Every deck, table and probe uses the combined library.
     - Every deck of the project, the size step's device decks and the benches included, uses the combined library.

Findings of the review of the start-up repair
---------------------------------------------

One reviewer read the specification and the changed plan (the start-up in four parts, the PSRR row, the floorplan, the drawn schematic template, the block files, the datasheet and the hand-over) and ran decks on the schematic netlist of the accuracy landing with the combined library.

.. list-table::
   :header-rows: 1
   :widths: 6 8 36 30 20

   * - Row
     - Severity
     - Failing case
     - Fix or reason for none
     - Covered by
   * - S11
     - serious
     - A tail boost of four times I1 during start-up: the diode side of the op-amp's load stack carries at most 107 to 144 nA at 2.7 V with vda 0.3 V above the tail, so vda collapses and the loop settles in its second state near VREF = 1.2 to 1.5 V.
     - No tail boost. The boost is a sink on vout (two M3 units through Mpass and Mgate while vsu is high), and `aroset size` checks at every 2.7 V corner that the sink wins against what the load sources into vout while the start-up acts (half the tail that Mtl passes and Mvdn's pull-down of vda). The architecture's load-stack form of the check does not hold for this circuit (Mvdn 112 to 117 nA against 86 to 105 nA at the hot 2.7 V corners) and is listed in the sizing report, not judged; a weaker Mvdn made the extracted start slower (102 to 130 us). The sink adds no transconductance, so the loop keeps its regular margin while it acts.
     - tests/size.test (the sink just inside and just past half the tail and the pull-down at ss, 125 C, 2.7 V, both orders, a missing and a garbled figure); startup_time and startup_current after extraction (sign-off run of this landing).
   * - S12
     - serious
     - Without .ic on the sense nodes the initial solution puts them high, the kick acts within nanoseconds, and a forced-state check at 0.3 us fails, so every working start prints 2000 us.
     - benches/startup.sp forces only nets that the start-up fault leaves in place (vgp, vcp, vout, vda, vgn, vr1, vtb, vtail), checks the state at t = 0 and measures settling from t = 0.
     - tests/startup_bench.test (a misspelt .ic net reports at t = 0 that the state was not reached; the netlist without the start-up devices prints 2000 us with the state reached); startup_removed caught in the sign-off run of this landing.
   * - S13
     - serious
     - A Verilog-A model of temperature, supply and code alone cannot hold 1 mV of the extracted netlist at three corners.
     - models/betaref.va takes the process and the resistor corner as instance parameters, with coefficients fitted at each of the 15 combinations from the datasheet's model data. The model bench passes the corner of the header that signoff gives to both sides. The tolerances stay.
     - Rows model_vref, model_supply_current and model_startup_time at tt, ss_cold and ff_hot after extraction (sign-off run of this landing); tests/model.test (a coefficient doubled, 2 mV at one end code in both orders, the trim bits reversed, a missing .osdi); the model against the netlist at 60 points between the data's points (betaref design note, section Verilog-A model).
   * - M29
     - minor
     - The start-up estimate at ss_cold and ff_hot_low_supply misses the worst extracted starts, and settling from a full error takes 103 us alone at the first build's 22 us time constant.
     - `aroset size` estimates at the bench's worst cases (ff_cold_high_res at 125 C, ss_cold at -40 and 125 C), starts the linear term from the release error, and refuses a release error over release_error_max, now 25 % for the 12 to 14 us time constant of the four-unit loop.
     - tests/size_crosscheck.test (the estimate against the startup bench at ff_cold_high_res, 125 C); tests/size.test (the release bound just inside and just past).
   * - M30
     - minor
     - The block-file move relocates files that three fault patches edit.
     - The patches are re-targeted with the move. The drawn template came first: startup_removed.patch now takes the start-up out of designs/betaref/betaref.sch instead of the generator, and every unit array of the template takes its bound from a sizing key (M4[<M4.units>:1]), so beta_cut changes schematic and layout together. The move of the block files out of aroset/ has not happened yet.
     - startup_removed, beta_cut and opamp_pair_shrunk caught in the sign-off run of the template's landing (6 of 6 faults); tests/compare.test holds the template's netlist to the former grid's, device by device and net by net.
   * - M31
     - minor
     - betaref's sign-off used 20.4 minutes on 2 cores before the offset, pair-fault, line, noise, psrr and start-up fault runs.
     - psrr_1k runs at tt and two extremes only; CI recounted and timed.
     - doc/ci_time.md.
   * - M32
     - minor
     - With the stated resistor coefficient, the start at ss_cold, -40 C took 105.3 us.
     - Three capacitor units on vout instead of four, 89.8 us.
     - Row startup_time_resistor_tc (benches/startup_tc.tcl); tests/startup_tc.test.
   * - M33
     - minor
     - The design note's trim formula gave code 7 for 1.0014 uA, where the rule file picks code 6.
     - The note's step 3 is the lookup in the rule file's boundaries.
     - tests/trim_rule.test checks the pick; no test reads the note.

Cases of the second review
--------------------------

These cases came from a second reading of the Aroset architecture and the specification, with nothing simulated. Each was checked against the build where a part exists.

.. list-table::
   :header-rows: 1
   :widths: 6 8 36 30 20

   * - Case
     - Severity
     - Failing case
     - Fix or reason for none
     - Covered by
   * - 1
     - serious
     - bridgefe needs bias current but brings in only VREF, a high-impedance node. A self-biased generator inside it has a zero-current state, and every planned bridgefe bench starts from a DC operating point, so a block that never starts could pass every row.
     - bridgefe gets its own bias generator with a start-up circuit, and excite_step starts from a VDD ramp from zero with betaref driving VREF, printing a failing figure when EXC does not settle.
     - Not built yet: the rule is in doc/bridgefe.rst and the row unbuilt-bridgefe:startup is on signoff/pending.
   * - 2
     - serious
     - REF of a three-op-amp or two-op-amp difference stage feeds a matched resistor. A 10 kOhm source on REF unbalances a 400 kOhm resistor by 2.5 % and CMRR falls to about 60 dB; tied to VREF it loads the few-MOhm node. An ideal bench source on REF hides both.
     - REF is a high-impedance input buffered inside bridgefe and counted in its 60 uA, and the diff benches drive REF through a stated source resistance.
     - Not built yet: the rule is in doc/bridgefe.rst and the row unbuilt-bridgefe:ref_input is on signoff/pending.
   * - 3
     - serious as stated
     - The claim: with M4's body at VSS the drop across Rs is VT ln(beta), 82 mV at 27 C, not n VT ln(beta); zero drift would then need R1/Rs of 14 to 17.5 and R1 beyond its 50 segments.
     - Wrong for this kit as simulated. The core at tt and 27 C drops 122.3 mV across Rs, 1.49 times VT ln(beta), within 0.1 % of n VT ln(beta) with n from the steepest point of a unit's gm/ID, and it stays at 1.51 with Rs of 20 segments. The solve takes the drop and its slope from a simulated M3/M4 pair in any case. doc/betaref.rst, section "The drop across Rs", has the numbers.
     - tests/core_hand.test (the comparison with n VT ln(beta) / Rs) and tests/rs_drop.test (the three cases).
