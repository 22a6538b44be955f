Aroset: tables, mismatch fits and the zero-drift solve
======================================================

Aroset sizes from the kit's own data. Three steps measure that data with ngspice on the combined library (libs.tech/combined, the one signoff simulates with), and a fourth turns it into the ratio R1/Rs of betaref:

.. list-table::
   :header-rows: 1

   * - Step
     - Writes
   * - `aroset tables`
     - build/tables/DEVICE/sweep_PROCESS.tsv (ID/W, gm/ID, gds/ID and Vth), build/tables/DEVICE/vgs_PROCESS.tsv (Vgs(T) of diodes), build/tables/res_xhigh_po/resistance.tsv and build/tables/manifest.tsv
   * - `aroset mismatch`
     - build/tables/mismatch.tsv and build/tables/mismatch_manifest.tsv
   * - `aroset solve --paper`
     - nothing; prints the paper's R1/Rs
   * - `aroset solve betaref`
     - build/solve/betaref.tsv (drift at every corner), betaref_pairs.tsv and betaref_slope.tsv

Both sweep steps read designs/sweep_plan.tcl. Each run works in its own folder with `set num_threads=1`, and the runs are spread over the cores by `--jobs` (the Makefile passes `JOBS`, by default the number of cores). Every figure below was made by the command named with it, on this project's 8-core machine.

Tables
------

Grid
~~~~

The plan names three devices, nfet_g5v0d10v5, pfet_g5v0d10v5 and nfet_03v3_nvt, at one width each (10 um). The lengths are not typed in. Aroset reads every `.model` card of the device from continuous/models_fet.spice, takes lmin, lmax, wmin and wmax, and puts the lower edge and the geometric middle of each length bin on the grid, adding the plan's own lengths (5, 10 and 20 um for the thick-oxide devices, 0.9 um for nfet_03v3_nvt). Every grid point is checked against the bins before a run starts. That gives 17 lengths from 0.5 to 20 um for the thick-oxide devices and 0.5, 0.548, 0.6, 0.738 and 0.9 um for nfet_03v3_nvt, whose bins end at 0.908 um.

The same bins refuse a size anywhere in Aroset (`aroset::kit::bin_of`). An inner edge belongs to the bin above it, and the outer edges count as inside. We read that rule off ngspice itself: L = 20.2 um (lmax of the top bin) and W = 101 um of nfet_03v3_nvt simulate, while 20.21 um and 0.91 um stop with "could not find a valid modelname". ngspice takes a hair more (20.2001 um still simulates), and Aroset is the stricter of the two.

Sweeps
~~~~~~

One deck holds every length and VDS of one device at one process corner (68 instances), and sweeps VGS in 20 mV steps at -40, 27 and 125 C. VDS is 0.1, 0.5, 1.65 and 3.3 V, and the body sits at the source. ID, gm, gds and Vth are the model's own (@m[id], @m[gm], @m[gds], @m[vth]). PMOS values are stored as magnitudes.

A second deck holds diode-connected devices at every length and at 16 current densities from 0.1 nA/um to 10 uA/um, and writes Vgs from -40 to 125 C in 5 C steps at each process corner. A third deck, one per resistor corner (nom, high, low), holds a 35 um segment of each of the kit's five res_xhigh_po widths at 0.1 V.

Two things of ngspice shaped these decks:

- A `dc temp` sweep of a diode leaves Vgs some tenths of a millivolt away from an operating point at the same temperature: 0.53 mV at -35 C and 0.39 mV at 125 C (tt, 220 nA, 10/5 um, tests/ngspice_traps.test). The decks therefore step the temperature in a control loop (`option temp`, then `op`), which matched fresh operating points.
- ngspice 45 takes no seed from `set rndseed` in .spiceinit: in a probe deck, not kept, two runs with it drew different thresholds. `.option seed=N` in the deck fixes the draw (tests/mismatch.test, mismatch-seed), so every deck that draws a random number carries it, and the run helper no longer writes rndseed.

Convergence
~~~~~~~~~~~

ngspice can print a point that has not converged without any message. A B-source with strong positive feedback, swept past its fold, printed 5.5011 V at 5.5 V in, which misses its own equation by 1.5 V, with the default options and no error (tests/ngspice_traps.test). The tables step therefore does not trust the absence of an error. A run fails when ngspice prints an error line, when a vector that the deck asks for does not exist (ngspice only warns of that), when the data file holds fewer points than the plan, and when a value is no finite number below 1e20 in size. Each point must also balance. In the diode tables the device's drain terminal current (channel, impact ionisation and drain junction) must equal the forced current, and in the sweeps the channel and impact-ionisation current must equal the current of the drain's voltage source, both within 0.1 % and 10 pA. Below L = 2 um the kit's impact ionisation takes a share of the drain current, which is why the channel current alone does not balance: the first build stopped on pfet_g5v0d10v5 at ff, -40 C and L = 2 um, 0.45 % short, and a probe deck, not kept, gave isub = 1.93 uA of 100 uA (2 %) in that diode at 2 V. At ngspice's default reltol of 1e-3 a swept point of pfet_g5v0d10v5 (sf, 125 C, L = 2 um) was taken with its currents 0.1 % apart, so the sweeps run at reltol = 1e-5. A point that fails any of these checks stops the step, and no table is written over it.

Files and manifest
~~~~~~~~~~~~~~~~~~

Every table is TSV whose header names each column with its unit as a suffix (l_um, vgs_v, idw_a_per_um, gm_id_per_v, r_sim_ohm, tc1_per_c). The manifest records the kit folder, the library, one SHA-256 over the library and every file of libs.tech/combined/continuous, the plan's path and hash, the length grid of each device and the run count. Each reader of the tables compares the manifest with the kit and the plan as they are now and refuses a stale table with the key that changed. The manifest is deleted before a build starts and written after every table, so a build that fails leaves nothing that looks complete.

What the tables show
~~~~~~~~~~~~~~~~~~~~

The resistor tables bear out finding S4 of the design review. A 0.69 x 35 um segment at res nom simulates at 110.402, 110.407 and 110.376 kOhm at -40, 25 and 125 C, flat within 0.03 %. The model file states tc1 = -1.47e-3 - 5e-7 Rsheet (-2.47e-3, -2.62e-3 and -2.32e-3 /C at 2000, 2300 and 1700 Ohm/sq) and tc2 = 2.7e-6 /C2 about 25 C, and the table puts the resistance with that coefficient applied beside the simulated one: 129.39 kOhm at -40 C and 86.12 kOhm at 125 C. Aroset reads the coefficient's expression from the model file and evaluates it at the corner's sheet resistance. The coefficient of the segment body is applied to the whole segment, whose two heads carry 0.2 % of its resistance at this length.

For nfet_g5v0d10v5 at 10/5 um, VDS = 1.65 V (`aroset tables`, then the lookups of aroset/tables.tcl):

.. list-table::
   :header-rows: 1

   * - Figure
     - -40 C
     - 27 C
     - 125 C
   * - largest gm/ID, at VGS = 0 (/V)
     - 43.5
     - 33.7
     - 24.7
   * - n from it
     - 1.144
     - 1.147
     - 1.182
   * - gm/ID at 22 nA/um (/V)
     - 23.1
     - 18.1
     - 13.8

The table is at tt. The other four process corners give the same gm/ID at 22 nA/um within 0.3 %, and the same largest gm/ID within 0.3 % at -40 and 27 C and within 3 % at 125 C. In the kit's model the subthreshold slope is steepest deep in weak inversion, at currents of femtoamperes, and gm/ID falls to about half of that near M3's density. There it corresponds to a local n of 2.1. dVgs/dT of the diode at a fixed 22 nA/um is -1.47 mV/C from -40 to 125 C at every corner.

Second computations
~~~~~~~~~~~~~~~~~~~

tests/tables.test builds a small plan (one device at tt, three temperatures) and checks two kinds of figure against an independent computation:

- gm/ID deep in weak inversion (VGS = 0.2 V, 27 C) against 1/(n VT) with n from the slope of ln(ID) between the sweep's neighbouring points: 31.405 /V from the table, 31.377 /V from the slope (n = 1.232). The bound is 1 %.
- One table point (VGS = 0.7 V, VDS = 1.65 V, 27 C) against a separate ngspice operating point of the same device: ID and gm/ID must agree within 0.1 %.

The same file tests the plan and bin checks at each edge of each device, a garbled plan line, an unknown device, the made-up kit nokit, missing, short, garbled and non-numeric ngspice data, a diode point and a sweep point that do not balance, a stale manifest (plan and model hash), a missing manifest, a missing and a garbled table, and a build that fails.

Mismatch fits
-------------

`aroset mismatch` simulates 250 independent pairs at each of three sizes for every device in the kit's tt_mm section (finding M8), one deck per device and size with its own fixed seed. In probe decks, not kept, 500 instances took 8 s and 330 MB, and 3000 took 190 s and 1.9 GB, because ngspice copies the model cards into every instance. The transistors' thresholds are read at VGS = 1 V, VDS = 0.1 V, and each resistor segment's current at 0.1 V.

The fit is sigma(dVth of a pair) = sqrt(2) A_VT / sqrt(WL) for the transistors, and the relative sigma of one res_xhigh_po segment, taken as sigma(dR/R of a pair) / sqrt(2), against 1/sqrt(WL). It is compared, like with like (finding M9), with the coefficient that the kit states for one device: sw_mm_vth0 of models_global.spice for the thick-oxide devices, 1.37 x 6.0e-3 x (0.026 x 10/W + 0.974) V um for nfet_03v3_nvt (worked out from its delvto expression at each width, so 8.131 mV um over the three widths used), and sw_mm_sky130_fd_pr__res_xhigh_po for the resistor. `tclsh bin/aroset mismatch` printed:

.. list-table::
   :header-rows: 1

   * - Device
     - Sizes W x L (um)
     - Fitted
     - Kit
     - Ratio
   * - nfet_g5v0d10v5
     - 10 x 5, 4 x 2, 2 x 1
     - 8.063 mV um
     - 8.200 mV um
     - 0.983
   * - pfet_g5v0d10v5
     - 4 x 20, 4 x 4, 2 x 1
     - 12.350 mV um
     - 12.000 mV um
     - 1.029
   * - nfet_03v3_nvt
     - 10 x 0.5, 20 x 0.7, 40 x 0.9
     - 8.185 mV um
     - 8.131 mV um
     - 1.007
   * - res_xhigh_po
     - 0.69 x 35, 0.35 x 10, 2.85 x 20
     - 4.737 % um
     - 4.640 % um
     - 1.021

The tolerance follows from the sample count. The relative standard error of a sample sigma from N samples is about 1/sqrt(2(N - 1)), and 750 pairs for each device give 2.6 %. The fit must lie within four standard errors of the kit's value (1 +- 0.103), which a correct model misses for about one seed in 16,000, while a pair's sigma taken for a device's (a factor of 1.41) misses by 11 standard errors or more. The plan check refuses a pair count whose tolerance would let a factor of 1.41 pass. tests/mismatch.test checks each fit that `make mismatch` wrote against the kit's value, and checks that sqrt(2), 1/sqrt(2), 2 and 1/2 times the kit's value all fail. The resistor heads are 0.2 to 0.6 % of the segment resistance at these sizes, so they dilute the body's relative sigma by that much, and their own mismatch adds under 0.01 %. We left both in the comparison, inside its tolerance.

Zero-drift solve
----------------

The paper's condition
~~~~~~~~~~~~~~~~~~~~~

The beta-multiplier reference paper, section 3, sets alpha1 (R1/Rs) ln(beta) dVT/dT + alpha2 dVgs3/dT = 0. With its inputs (alpha1 = 1/3, alpha2 = 1, beta = 24, dVT/dT = 0.087 mV/C and dVgs3/dT = -0.3 mV/C) `tclsh bin/aroset solve --paper` prints R1/Rs = 3.255. The paper's dVT/dT is k/q, so n = 1 there. tests/solve_paper.test recomputes it to three decimals, and `aroset size` refuses to run when the recompute fails. The planted fault dvgs_sign_flipped flips the sign of dVgs3/dT in the solver, and signoff's faults check runs that test on the patched copy and needs it to fail saying "3.255".

The kit solve
~~~~~~~~~~~~~

For the kit the ratio is solved over temperature and corners, not from the slopes at one temperature. `aroset solve betaref` works in three parts:

1. The drop across Rs from a simulated M3/M4 pair with M4's body at VSS (finding M10). One deck a process corner holds a pair for each resistor corner and case: M3 and M4 of the sizing file's unit (10/5 um, 1 and 24 units), an ideal mirror, and an ideal Rs of five segments whose value is set at each temperature from the resistor table, flat or with the stated coefficient. These are analysis decks, never the block. The pair gives V(Rs) and I1 from -40 to 125 C.
2. Vgs3(T) from the Vgs tables at M3's PTAT current density, I1(T) / 10 um.
3. All resistors are one type, so R2/Rs is constant in temperature and VREF is proportional to V(Rs) + x Vgs3 with x = (alpha2/alpha1)(Rs/R1). The box drift, (max - min) / (mean x 165 C), is taken at each distinct process and resistor corner of the specification (tt/nom, ss/high, ff/low, ss/low, ff/high, sf/nom, fs/nom) in both resistor cases, and R1/Rs is chosen by a scan and a golden-section search to make the worst one least.

`tclsh bin/aroset solve betaref` printed:

.. list-table::
   :header-rows: 1

   * - Ratio chosen for
     - R1/Rs
     - Worst box drift (ppm/C)
     - Worst corners
   * - flat resistors
     - 10.318
     - 40.2
     - ss/low, ff/high
   * - stated coefficient
     - 9.052
     - 31.2
     - ss/low, ff/high
   * - both cases at one ratio
     - 9.733
     - 100.9
     - ss/low stated, ff/high flat

At tt the flat case drifts 19.8 ppm/C at its own ratio and 141.2 ppm/C at the stated case's ratio, and the stated case 10.2 and 128.8 ppm/C the other way round. The single ratio for both leaves 100.9 ppm/C, just over the limit of both drift rows, with nothing but an ideal mirror and an ideal CTAT copy around the core. This is the 98 to 101 ppm/C of finding S8, and the reason for the temperature trim that the drift work adds.

The pair's drop at 27 C is 122.1 to 122.4 mV at every corner, which is n = V(Rs) / (VT ln(beta)) = 1.485 to 1.489. The table's slope factor (from the largest gm/ID) is 1.146 to 1.151, so the two differ by 30 %, and at M3's density the local n is 2.1. In this kit's model no single slope factor of the tables predicts the drop, which bears out taking it from the simulated pair. The test that compares the two within 10 % fails and is listed in tests/misses. From the slopes at 27 C alone, with the pair's n and dVgs3/dT along the PTAT bias (-1.29 mV/C at tt, flat), the paper's condition gives R1/Rs = 9.50, against 10.32 from the whole temperature range.

The Vgs3 that the tables give at the pair's current differs from the pair's own M3 by at most 0.42 mV (ss, res low, 125 C). That is the interpolation between the densities of the 1-2-5 grid, where Vgs bends upward in ln(density) as M3 leaves weak inversion. A chord between two points gave up to 0.60 mV, and the lookup therefore fits a parabola through three. We also built the tables once with six densities a decade (1, 1.5, 2, 3, 5, 7): the difference fell to 0.07 mV, and the three ratios moved by 0.2 % or less (10.332, 9.035 and 9.733) and the worst drifts by 0.7 ppm/C or less. That grid made the runs of `make tables` three and a half times longer (292 s against 83 s on 8 cores), because writing the device values of 527 diodes (2108 vectors) took ngspice about 3 s at each of the 34 temperatures, against 8 s for all the operating points together, so the plan keeps the 1-2-5 grid. tests/tables.test compares Vgs between two densities with a separate operating point: 0.21 mV apart at 30 nA/um.

The cross-check of the solve
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

tests/solve_kit.test runs the real core (the schematic netlist of the committed sizing, with its own mirrors and cascodes) in a test deck at tt, flat resistors, with the CTAT branch made of an ideal voltage-to-current converter (Vgs3/R1), an ideal copy of alpha1 I1 taken from a replica of Rs, and an ideal R2. None of these elements is in the block.

.. list-table::
   :header-rows: 1

   * - R1/Rs
     - Core deck (ppm/C)
     - Solve (ppm/C)
   * - 9.286 (solved - 10 %)
     - 105.9, falling
     - 114.4, falling
   * - 10.318 (solved)
     - 17.6
     - 19.8
   * - 11.350 (solved + 10 %)
     - 111.2, rising
     - 102.3, rising

The test needs the solve within a factor of 1.25 of the core deck and with the same sign of slope 10 % either side, and within a factor of 1.5 at the solved ratio, where the figure is the small curvature left over. A flipped sign of dVgs3/dT predicts about 2100 ppm/C, a doubled dVgs3/dT about 1000 to 1260 and a halved V(Rs) about 600 to 750, and each fails. The gaps that remain come from the table interpolation and from leakage in the real core above 100 C (Vgs3 0.8 mV and V(Rs) 0.3 mV higher at 125 C).

The solve's operating points use reltol = 1e-6, because at the default tolerance V(Rs) and Vgs3 moved by about 0.1 mV from one temperature to the next, which is several ppm/C of box drift.

Sizing
------

`aroset size betaref` (`make size`) turns the tables, the fits and the solve into designs/betaref/sizing.tcl and the report designs/betaref/sizing.md. It takes M3's unit and the segment counts from the committed drift search and tune (`aroset search`, `aroset tune`; Rs at least 5, R1 at most 50) and writes the trim rule, sizes the op-amp pair for offset and the PMOS copies for one VREF variance budget, and the compensation from a two-pole model of the loop. It estimates the line sensitivity at every corner from gm/ID and gds/ID of the tables at each device's own span, and stops when an estimate reaches half the line_sensitivity limit, naming the largest contributor. It lists every pole of the loop with its capacitance (the output, the top of R1 with the pair's and Msn's gates, and the mirror with its zero). It estimates the start-up at the startup bench's worst cases from the kick, the pull-down's slew and linear settling from the error left when the loop sense releases, and refuses a release error over the design file's bound or a start-up sink that the load's output side can hold off. gds/ID is taken linear in VDS between the sweep's spans, so a span between 0.1 and 0.5 V, where the device leaves saturation, reads high. Gate capacitance, gm and vdsat come from one ngspice deck a limits corner, in which every candidate device sits alone at its current. The choices that it starts from (device units, candidate pairs, the start-up devices) are in designs/betaref/design.tcl. The betaref design note gives the choices and the figures that decided them, and tests/size.test, tests/size_crosscheck.test and tests/line_estimate.test (the estimate against the line bench) test the step.

The solve reads the M3 unit and Rs from the committed sizing, and the sizing then moves Rs, so M3's density and the ratio move with it. With the 1 % rule the counts settle: the solve on Rs = 13 gives R1/Rs = 3.871, and 50/13 is within 0.7 % of it. The drift study revisits the ratio with its search and trim.

The limits files are read by Python's tomllib (aroset/toml_json.py prints a file as JSON, and aroset/toml.tcl turns that into a Tcl dict), so the project keeps no TOML reader of its own. A TOML error stops the step with tomllib's line and column, and Aroset's own checks then name the entry and the key (for example `corner "tt": temp is not a number: hot`).

Schematic
---------

The topology of betaref is drawn once in xschem, as the template designs/betaref/betaref.sch. `aroset schematic betaref` fills in the sizes from the sizing file and writes xschem/betaref.sch and the symbol xschem/betaref.sym, and `make views` runs it on the committed sizing. A patch of designs/betaref/sizing.tcl therefore changes the schematic and the layout together, and the drawing itself never changes with a size.

Template
~~~~~~~~

Every size in the template is a placeholder in angle brackets that names a sizing entry and its field. xschem keeps such text as it is, so the template opens, edits and saves in xschem like any schematic:

.. list-table::
   :header-rows: 1

   * - Placeholder
     - Filled with
   * - `<nunit.w>`
     - the field w of the entry nunit
   * - `<beta>`
     - an entry whose value is a plain number
   * - `<Rs.segments-1>`, `<X.Y+1>`
     - a count less or more a whole number
   * - `<trim.bits=4>`
     - 4, and the step stops when the sizing file gives another value

W and L take lengths, model a model name, and every other attribute a whole number. A unit array is one vector instance whose bound is a placeholder (M4[<M4.units>:1], never a literal 24), and a series chain of resistor segments or PMOS is one instance whose inner nets form a bus, for example RS[1:<Rs.segments>] from vrs,rs[1:<Rs.segments-1>] to rs[1:<Rs.segments-1>],VSS. A count of one gives the plain name (M3, not M3[1:1]), and the slice rs[1:0] of a chain of one segment drops out of its label, so the netlist keeps the instance and net names that the benches and tests use. The trim is drawn for four bits, which `<trim.bits=4>` holds the sizing file to.

The step stops with the template's line, and the sizing file's line where there is one, for:

* an unknown entry or field, or a placeholder that is garbled or left open;
* a count of 0, such as a copy without degeneration, since the template draws at least one of each;
* a value other than the one that a placeholder with `=` fixes;
* a field of a used entry that no placeholder reads (nf, for instance), which the schematic would otherwise drop;
* a kit device that fails its check. The model must have a kit symbol of the drawn symbol's type, a MOS size must lie in one of the model's bins, and a resistor's w must be the width that its model is named for.

The MOS devices are drawn with the kit's three-terminal symbols, the body given as an attribute. A model other than the drawn one (an nfet_03v3_nvt pair, say) is given its own three-terminal symbol, which must have its pins in the same places.

A chain meets the single nets at its ends through xschem's bus_connect symbol, which names the wire beside the bus after one of the bus's nets (VDD beside VDD,rm1[1:9]). The connection is made by that name, as a bus tap would make it, but xschem's bus_tap is not used: xschem 3.4.7 reports every second tap on one net as shorted and exits with 10, and a tap with an empty name crashes it. xschem's check of two names on one net holds for these labels as for any other, and `aroset netlist` stops on every error line of xschem's log.

Symbol
~~~~~~

The symbol has VDD on top, VSS at the bottom, VREF on the right and TRIM[3:0] as one bus pin on the left, with the typical code of the trim rule written beside it ("default 1001 (code 9, tt)", read from designs/betaref/trim_rule.ctl). Its pin order is the subcircuit's port order:

.. list-table::
   :header-rows: 1

   * - Port
     - Side
     - Direction
   * - VDD
     - top
     - inout
   * - VSS
     - bottom
     - inout
   * - VREF
     - right
     - out
   * - TRIM[3], TRIM[2], TRIM[1], TRIM[0]
     - left, one bus pin TRIM[3:0]
     - in

`aroset netlist` expands the bus pin and checks the pins against the subcircuit's ports, which signoff/betaref.toml and every bench's Xdut line rely on.

Netlist comparison
~~~~~~~~~~~~~~~~~~

`aroset compare A.spice B.spice` compares the subcircuits of two netlists. Devices must agree in instance name, model, W, L, nf and mult. Every pin pairs a net of A with a net of B, and the pairs must form a one-to-one map that keeps each name. A net of one netlist that meets two nets of the other is reported with both names, and a net under another name with both names too. Names compare without case, as SPICE reads them. The command prints the count of devices and nets that agree, or fails with every difference.

The template replaced a generator that wrote a grid of devices with a label on every pin. tests/cases/betaref_grid.spice is that grid's netlist of the committed sizing, and tests/compare.test holds the template's netlist equal to it: 300 devices and 247 nets agree. The same test file patches a copy of the template with tests/cases/template_short.patch, one wire drawn from the load's diode link across to the op-amp output. xschem refuses that short itself, and the comparison of what xschem wrote with the grid names vda and vout.

Datasheet
---------

`aroset datasheet betaref` reads signoff/betaref.toml with the limits file that it includes, so every row of the specification and every row of the project's own part appears, and no limit is typed anywhere else. Each row runs at its points as signoff runs it: every corner, or the corners that the row names, at each combination of its `at` values, and a row with samples draws them at tt with the seeds 1 to N. The short form takes N from the row (30). The long form (`make datasheet`) takes 200 samples and adds an op run at every corner from -40 to 125 C in 5 C steps for the VREF curves. Both run on the extracted netlist of the last sign-off run (build/signoff/betaref/netlists/betaref.spice) and write doc/datasheets/betaref.md with its plots in doc/datasheets/betaref/. A run removes the page and its own four plots first, so that none from an earlier run stands in, and leaves the folder's other file, the model data, in place.

Engines
~~~~~~~

CACE runs the decks first. `make cace` installs CACE 2.13.0 from PyPI into build/cace, and the datasheet step writes a CACE project in build/datasheet/betaref/cace: the characterisation file betaref.yaml, one template a deck, and one header file a point. CACE 2.13 takes only xschem templates (a .spice template stops with "TODO: Implement substitution for spice templates!"), so each deck goes into the code block of a small schematic, with the project's included files read in, the deck's own supply parameter dropped, and an `echo` of the row figures into CACE's result file before the last `.endc`. Our corners tie process, resistor corner, temperature and supply together, while CACE crosses its conditions, so every parameter has one condition, `point`, whose value picks the header file with the corner's models, seed, temperature and supply. The limits of every row that judges single values go into the parameter's spec, and a row that judges a statistic over samples is named there in a comment and judged by Aroset. CACE runs with `--nofail`, so that a stretch row that misses (psrr_1k) does not count as a failure of CACE. That option also lets a run pass whose ngspice reported an error, so Aroset reads ngspice's output in every CACE run folder and treats an error line as the fallback does.

Aroset takes a deck bench from CACE only when CACE exits with 0, leaves exactly one summary, leaves no run whose ngspice printed an error, and leaves a result for every point of the bench with one number for each figure. Otherwise the whole bench goes to the fallback and the datasheet names the reason in the engine column. The fallback reads the deck in the same way (included files read in, its own supply parameter dropped), prepends the corner header, runs `ngspice -b` in a folder of its own with the .spiceinit that signoff uses (one thread, `ngbehavior=hsa`, `ng_nomodcheck`), and spreads the runs over the cores by `--jobs`. The noise, drift_tc and loop benches are commands that rewrite the netlist, which CACE cannot do, so their rows always come from the fallback, with the environment that signoff gives a command bench.

Each row gives its worst value, the point where it falls and the margin to its limit. Against a max the worst is the greatest value, against a min the least, and with both limits the value with the least margin. A row with samples first reduces them to its statistic (sigma with N - 1) at each corner. A row without a limit (vref, the core records) gives its range. A point without a figure leaves the row without a worst value, lists the point and its reason under the table, and makes the step exit with an error after the page is written.

The benches simulate res_xhigh_po as ngspice reads the kit's model, flat over temperature, though the kit's model file states a temperature coefficient for it. Below the table the long form says so for supply_current and gives beside it the least and greatest supply current at 125 C that drift_tc reads with that coefficient, each with its corner and supply. The variable stated_counterparts of aroset/datasheet.tcl names such pairs. A drift_tc point without the figure is listed under the table and makes the step exit with an error, and a figure that is no number stops it.

`--form crossings` runs the op and startup benches at each of the 40 combinations of process (tt, ss, ff, sf, fs), resistor corner (low, high), temperature (-40, 125 C) and supply (2.7, 3.6 V), and writes their figures with the misses of each row that has a limit as a reStructuredText table (`make crossings`). The betaref design note holds the table.

Second computations
~~~~~~~~~~~~~~~~~~~

tests/datasheet.test runs the op bench at tt and ff_hot on the schematic netlist through CACE and through the fallback and needs the six figures to agree within 1e-5 of their value, the resolution of CACE's `echo`. The same file forces three failures with stand-in cace commands on a copy of the work (one that exits with 1, one that writes text in place of a figure, and one that deletes the result of a point) and checks that every row then comes from the fallback, with the reason named. The datasheet's last column is the row's figure from the sign-off run's report, which signoff computed over the same points and over 30 samples, and the long form's datasheet compares the two in its notes. The supply current with the stated coefficient below the long form's table is checked by tests/drift_tc.test at tt, 125 C on the schematic: against the flat current over the segments' factor at 125 C (0.780), a hand value, and the flat current against benches/op.sp, each within 1 %.

Model
-----

`aroset model betaref` (`make modelfit`) fits the coefficients of the Verilog-A model models/betaref.va at each of the 15 combinations of process and resistor corner and writes them to models/betaref_coefficients.va, which the model includes. It reads the model data doc/datasheets/betaref/model.tsv, which `aroset datasheet betaref --form model` (`make modeldata`) writes from benches/model_dc.sp and benches/model_check.sp on the extracted netlist of the last sign-off run. The fit is linear least squares (tcllib's SVD) in scaled variables, and a fit that misses a point by more than its bound stops the step. `make model` compiles the model with OpenVAF into build/models/betaref.osdi. tests/model.test writes the coefficient file again from the committed data and compares it with the committed one, so the two cannot part. The betaref design note, section Verilog-A model, gives the model's form, its bench and its figures.
