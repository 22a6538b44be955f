betaref: the beta-multiplier voltage reference
==============================================

betaref is an all-MOS voltage reference for 3.3 V on the kit's thick-oxide devices. A beta multiplier sets a PTAT current I1, an op-amp loop turns Vgs of M3 into a CTAT current I2, and copies of both are summed into R2, where VREF appears. Everything in this note is generated from designs/betaref/sizing.tcl, which `aroset size` writes.

Circuit
-------

**Core.** M3 is one unit of nfet_g5v0d10v5 (7/5 um), diode connected. M4 is 24 units with the same gate, and Rs sits between its source and VSS. The PMOS mirror M1/M2 forces equal currents into both branches, so the drop across Rs is Vgs3 - Vgs4 and I1 is that drop over Rs. Every PMOS copy in the block is a unit of pfet_g5v0d10v5 (4/20 um) with a source resistor of whole res_xhigh_po segments from VDD and a low-voltage cascode (4/4 um) on the common gate vcp. The degeneration is what makes the copies match: a resistor segment matches far better for its area than a PMOS gate. vcp comes from Mbn (two units of the M3 device, so about 2 I1), the diode Mbp and the resistor Rb.

**CTAT loop.** The op-amp compares vr1, the top of R1, with vgn and drives vout, the common gate of M5, Mc and Mcb. Its input pair is nfet_g5v0d10v5 (two units of 16/4 um a side, in weak inversion at a much lower density than M3), its load a PMOS mirror in which each side is a series stack of ten 1/20 um devices. The long stack puts the load in strong inversion, so its transconductance is small next to the pair's, and the pair carries over 85 % of the offset variance. M5 feeds R1 through its cascode, so in regulation I2 = Vgs3 / R1. R1 ends in the four sections of the temperature trim (section Drift and the temperature trim). The tail is a copy of the loop current: Mcb copies M5 into the diode Mtd, and Mt mirrors a quarter of it. Mtl, one unit of the M3 device in series below Mt, limits the tail to about I1. Without it, a supply ramp that starts with vout low gave the tail several times its running current, the stacked load could not carry it, vda collapsed onto the tail, and the loop settled in a second state with VREF near 1.5 V (seen at ss, 125 C, 2.7 V). The compensation capacitor is nine pfet_g5v0d10v5 MOS capacitors of 20/20 um from vout to VDD, in the PMOS n-well. Each sees the source-gate voltage of M5 plus the drop across its source resistor, so it is in inversion at every corner, and its channel noise is shorted, since drain and source are both VDD. Tied to VDD, the capacitor lets vout follow a supply ramp, so that a ramp leaves the loop in the same state as the zero-current start. The first design tied it to VSS. That held vout near 0.5 V through a ramp, so M5 was fully on and VREF overshot to 1.3 V (section Start-up).

**Output stage.** Mp copies M2 and Mc copies M5, one unit each (alpha1 = alpha2 = 1), and both drive R2 through their cascodes, so VREF = R2 (I1 + I2).

**Start-up.** Two sense nodes, vsc and vsu, are pulled up by series stacks of thirty 0.42/20 um PMOS. The stack gates sit on vgn, so the stacks are fully on in the zero state and weaker once the core runs. Each stack reaches its sense node through a diode-connected PMOS (MDA, MDB, 2/1 um), and each sense node has a 4/4 um PMOS capacitor (CCA, CCB) to VDD. A fast supply ramp therefore lifts both sense nodes at once. The diode stops that charge from draining back into the stack, whose thirty gates take tens of microseconds to charge at the few nA the stack carries.

vsc falls when Msc (gate vgn) sees the core running. While vsc is high, MK2 (0.42/20 um) pulls vcp down and MK3 (0.42/2 um) pulls vgp down, which opens the cascodes and turns the PMOS mirror on. vsu falls when Msn sees the top of R1 near vgn. Msn is one unit of the M3 device with its gate on vr1, so it releases the loop only when I2 is within some 10 % of its running value. While vsu is high, the pass device Mpass connects vout to three units on vgn (Mrn), which pull vout down with a bounded current. In the same time, Mvd connects the load's diode node vda to one unit on vgn (Mvdn), which keeps the load stack charged near its running level, so that the op-amp can drive vout up at once when it takes over. Once both loops run, the pull-up currents flow to VSS through the diodes, Msc and Msn.

.. list-table:: Nets labelled in the top cell
   :header-rows: 1

   * - Net
     - Meaning
   * - VDD, VSS, VREF
     - ports
   * - TRIM[3], TRIM[2], TRIM[1], TRIM[0]
     - trim code, each bit the gate of one section's switch
   * - vgn
     - gate and drain of M3, Vgs3, the op-amp's inverting input
   * - vgp, vcp
     - PMOS mirror gate, cascode gate
   * - vrs, vrb, vm1, vm2
     - top of Rs, bottom of Rb, drains of M1 and M2
   * - vr1, vout, vda, vtail, vtb
     - top of R1, op-amp output, load diode, pair source, tail diode
   * - vsu, vsc
     - start-up sense nodes
   * - tr3, tr2, tr1, tr0
     - tops of the trim sections (tr3 is the foot of R1)

Benches force and probe these nets, so each is labelled on metal in the top cell.

Sizing
------

`aroset size betaref` (`make size`) writes designs/betaref/sizing.tcl and the report designs/betaref/sizing.md from the design choices in designs/betaref/design.tcl, the gm/ID and Vgs(T) tables, the mismatch fits and the solve. It runs one ngspice deck a corner with every candidate device biased alone at its current, and takes gm, gate capacitance and vdsat from those operating points. The report gives each figure. In short:

- The core comes from the drift search and the tune (section Drift and the temperature trim): M3's unit is 7/5 um, Rs 11, R1 36 and R2 19 segments, and the four trim sections follow R1. `make size` runs the search, the tune, the solve on the tuned core and then the whole sizing, and `make sizecheck` (in `make test`) writes the sizing, its report and the trim rule again into build/sizecheck from the committed designs/betaref/search.tsv and tune.tsv and compares them with the committed files, so CI redoes no sweep of the search or the tune.
- The input pair is the first candidate of the design file that meets an offset of 1.5 mV / 1.3 with 85 % of the variance in the pair, keeps a tail of 4 VT at ss, -40 C, and gives a pair of a quarter of the width 20 % or more over 1.5 mV (so that the shrunk-pair fault is caught). An nfet_03v3_nvt pair was tried first: it met the offset with less load stacking, but it conducts at Vgs = 0, so with vr1 high it pulled vout down to its own source and latched the loop. With the smaller M3 of the drift study, Vgs3 fell and no 12/5, 16/5 or 20/5 um pair kept 4 VT of tail with a quartered pair 20 % over the limit, so 16/4 and 20/4 um candidates were added ahead of the native one. With the pair of 2 x 16/4 um the estimate is 1.035 mV (pair 1.008 mV, load 0.234 mV), and a quartered pair gives 2.029 mV (designs/betaref/sizing.md).
- The VREF budget sums every device, the resistors included. The copies take the fewest segments that meet 1 % / 1.3 with 100 mV of headroom in every stack at ss, -40 C, 2.7 V: 10 segments for every copy. The estimate is 0.747 %. M3, now 35 um2 instead of 100, takes 46 % of the variance, Mc against M5 22 % and Mp against M2 16 %.
- The capacitor takes the fewest units for which a two-pole model with the mirror's pole and zero reaches the design file's aim at every corner. With the capacitor tied to VDD, the loop bench reads well under the model. At the former aim of 63 degrees the new core took six units, and the extracted margin at ff_cold_high_res was 42.2 degrees (a sign-off run of this landing). The aim is now 65 degrees, which gives nine units and 50.4 degrees after extraction. With the old core, probes at 4, 6, 8, 10 and 14 units (on copies of the repository, not kept) gave a worst margin of 42.4, 50.7, 56.8, 61.3 and 67.7 degrees on the schematic, and more units made the start slower.
- The line estimate is the slope of VREF against the supply at each corner's own supply. It must stay below half the line_sensitivity limit, 0.5 %/V, at every corner, or the step stops and names the largest contributor. The estimate is +0.145 to +0.284 %/V, and M4 takes 98 % of it at tt (section Line sensitivity, offset and noise). No resize was needed.
- The op-amp range (tail, output against the pair's source and against the load) is checked at ss, -40 C and ff, 125 C, each at 2.7 and 3.6 V, and refused when a bound fails.
- Every size is checked against the combined library's model bins, and a size outside them stops the step with the device named.

Hand check of I1
----------------

The textbook result for the beta multiplier in weak inversion is I1 = n VT ln(beta) / Rs. We compare it with the simulated I1 at tt, 3.3 V and 27 C. tests/core_hand.test runs two ngspice decks and makes this comparison on the committed sizing every time the tests run. The figures below were taken on the first-cut core (unit 10/5 um, Rs of 5 segments), before Aroset sized the block:

1. tests/cases/nunit_sweep.sp sweeps one unit (W = 10, L = 5, source and body at 0, VDS = 1 V) from VGS = 0 to 1.2 V. The largest gm/ID of the sweep, 25.98 /V at about 11 pA, gives n = 1 / (VT gm/ID) = 1.488 with VT = 25.865 mV.
2. tests/cases/core_op.sp runs the op bench on the schematic netlist. It gives I1 = 0.2215 uA and Rs = 552.0 kOhm (the replica's V/I, 110.4 kOhm a segment).

.. list-table::
   :header-rows: 1

   * - Value
     - I1 (uA)
     - Simulated over value
   * - simulated
     - 0.2215
     - 1
   * - n VT ln(beta) / Rs
     - 0.2216
     - 1.000
   * - VT ln(beta) / Rs
     - 0.1489
     - 1.487

The test fails when the two differ by more than a factor of 1.6 either way, which catches a factor of 2 (Rs or beta read wrong) while leaving room for n, which moves by about 40 % depending on where it is read. The close match at n = 1.488 is partly luck. The sweep has a second gm/ID maximum of 18.3 /V near 125 nA, and at M3's own current (0.22 uA) gm/ID is 18.1 /V, a local n of 2.14. M3 runs near moderate inversion at this first-cut size.

The drop across Rs
~~~~~~~~~~~~~~~~~~

A second reading of the Aroset architecture claimed that with M4's body at VSS the drop across Rs is VT ln(beta), 82 mV at 27 C, not n VT ln(beta). In the EKV model that holds in weak inversion, because the source of M4 moves against a fixed body and the slope factor n is itself the body-effect factor. The simulation of the first-cut core (unit 10/5 um, Rs of 5 segments) does not show it: the op bench gave a drop of 122.3 mV, 1.49 times VT ln(beta), and it stays there when M3 is pushed deeper into weak inversion. tests/rs_drop.test runs three copies of the core in one ngspice deck (tests/cases/rs_drop.sp). The copies are netlisted by aroset from the committed sizing, from the same netlist with every M4 body moved to vrs, and from a sizing copy with 20 Rs segments and checks each against a bound: the committed copy must lie between 1.3 and 1.7 times VT ln(beta), where the claim gives 1.0. On the first-cut core it gave the table below. The test now runs the same three cases on the whole block, and on an intermediate sizing (Rs of 8 segments) it gave 121.9 mV, 1.48 times VT ln(beta), 1.46 times that with M4's body on its source, and 1.00 times with 20 Rs segments.

.. list-table::
   :header-rows: 1

   * - Case
     - V(Rs) (mV)
     - Over VT ln(beta)
   * - committed core, M4 body at VSS
     - 122.2
     - 1.49
   * - M4 body tied to its source
     - 177.9
     - 2.16
   * - Rs of 20 segments instead of 5
     - 123.9
     - 1.51

In the kit's BSIM model the subthreshold slope and the body effect are separate parameters, so the EKV identity that the claim rests on need not hold, and it does not here. We did not take the two apart further. The drop and its temperature slope are therefore taken from a simulated M3/M4 pair when R1/Rs is solved, as the architecture says, and not from either formula.

Layout
------

layout/betaref.tcl draws the cell in Magic from the sizing file with the kit's device generators, in rows with routing channels between them (metal1 stubs, one metal2 track a net in each channel, metal3 spines for nets that span channels). From bottom to top, all inside one p+ guard ring:

- The resistor array: all 149 segments in rows that face a channel, each row with a dummy segment at each end. The trim sections follow R1's own segments, R1 and R2 are interleaved evenly, and Rs, Rb and the degeneration resistors sit between them.
- The NMOS block: the M3/M4 common-centroid array with its ring of dummy units (beta + 1 sites, M3 at the centre), Mbn, Mtl and the tail beside it with Mt between the Mtd units, and the start-up NMOS and then the trim switches at the free ends of the same rows.
- The op-amp block: the input pair as ABBA in one row and BAAB in the next, with end dummies. The capacitor units are rows of whole 20/20 um pfet devices in the PMOS n-well, above the load stacks.
- The PMOS block in one n-well with an n+ ring tied to VDD: M1, M2, Mp, M5, Mc and Mcb side by side with end dummies, the cascodes, Mbp and both load stacks, the eight capacitor units, and the pull-up stacks on top, with the start-up diodes and coupling capacitors at free row ends.

Wide devices are split into fingers no wider than the NMOS unit, and LVS joins them back. Dummies have every terminal on their rail. The start-up is drawn by one procedure and joined in by one block, which is what the start-up fault removes.

The cell measures 95.5 by 545.3 um in Magic's bounding box, and signoff reports betaref.area_um2 = 52,284 (sign-off run of this landing), against the stretch row's 30,000 um2. The M3/M4 array shrank with the 7/5 um unit, and the cell became narrower and taller. The resistor array and the M3/M4 array take a large share, and the 60 pull-up devices and the nine capacitor units take much of the PMOS block. The row-and-channel router leaves about a third of the NMOS and pull-up blocks to channels. The stretch row stays open.

The guard-ring check (layout/check_ring.py, `make ringcheck`) reads the GDS of the same build and fails with a message containing "guard ring" when the p+ ring is missing or open, does not enclose every transistor gate and resistor body, or is not connected to the VSS label of the top cell. It is the command of the planted fault guard_ring_deleted.

Benches
-------

.. list-table::
   :header-rows: 1

   * - Bench
     - Deck
     - Figures
   * - op
     - benches/op.sp
     - vref_v, idd_ua; i1_ua, vgs3_v and vrs_mv as records (the current in Rs through a replica of its 11 segments); the trim step first
   * - startup
     - benches/startup.sp
     - settle_us, idd_ratio
   * - loop
     - benches/loop.tcl (a command bench)
     - phase_margin_deg, unity_gain_khz, dc_gain_db
   * - drift
     - benches/drift.sp, with benches/trim_step.ctl and benches/drift_sweep.ctl
     - tc_ppm (box method, -40 to 125 C in 5 C steps, after the trim step), trim_code, idd_hot_ua, unregulated_steps
   * - drift_tc
     - benches/drift_tc.tcl (a command bench)
     - tc_ppm with the stated coefficient on every segment, idd_ua at 125 C, trim_code
   * - line
     - benches/line.sp
     - sensitivity_pct_per_v, the magnitude of VREF(3.6 V) - VREF(2.7 V) over VREF(3.3 V) and 0.9 V; line_slope_mv_per_v with its sign, and VREF at each supply as records; the trim step first, at the corner's supply
   * - offset
     - benches/offset.sp
     - vos_mv, the top of R1 (vr1) less the gate of M3 (vgn) with the loop closed, after the trim step; signoff takes the sigma over 30 seeds
   * - noise
     - benches/noise.tcl (a command bench) on benches/noise.sp
     - vn_uv, VREF noise integrated from 0.1 to 10 kHz with the thermal noise of every resistor body added; vn_kit_uv without it, vn_1k_nv and vn_min_nv as records; the trim step first

The startup deck holds three copies of the block: one at a constant supply, nodeset to the running state, for the final values, one whose supply ramps from 0 V in 1 us with every node at 0 V, and one at full supply forced by .ic to the zero-current state. It checks the forced state on node voltages at 0.3 us (the drop across Rs under 5 mV, vgp and vout within 0.1 V of VDD) and prints 2000 us, ten times the transient, when the state was not reached or VREF has not settled by the end. The loop bench copies $SIGNOFF_NETLIST, moves every gate on vout to a new net, joins the two through a Tian probe and combines the two AC runs as T = (Ti Tv - 1) / (Ti + Tv + 2).

Results after extraction
------------------------

From `signoff run signoff/betaref.toml -j 4` on the final build of the accuracy landing (its spec/table.md and spec/values.csv). drc, lvs, pex, lef, rebuilt and lock passed, and 5 of the 6 faults were caught. Every row is measured at every corner on the extracted netlist. Each cell is the worst figure at that corner over the row's temperatures (-40, 27 and 125 C where the row names them, else the corner's own), and the margin is that of the worst cell, as a share of the limit. vref_sigma and offset_sigma are taken over 30 seeds at tt only, as the specification asks, and area is the cell's bounding box.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - ff_hot_low_supply
     - ss_hot_low_res
     - ff_cold_high_res
     - sf
     - fs
     - Margin
   * - drift
     - at most 100 ppm/C
     - 69.5
     - 73.6
     - 71.3
     - 65.0
     - 59.0
     - 84.4
     - 68.3
     - 71.7
     - 15.6 (16 %)
   * - drift_resistor_tc
     - at most 100 ppm/C
     - 66.8
     - 73.8
     - 56.8
     - 64.0
     - 66.0
     - 63.2
     - 73.7
     - 59.1
     - 26.2 (26 %)
   * - vref_sigma
     - at most 1 %
     - 0.750
     -
     -
     -
     -
     -
     -
     -
     - 0.250 (25 %)
   * - supply_current
     - at most 5 uA
     - 1.186
     - 1.032
     - 1.395
     - 1.395
     - 1.423
     - 1.018
     - 1.146
     - 1.227
     - 3.577 (72 %)
   * - line_sensitivity
     - at most 1 %/V
     - 0.189
     - 0.191
     - 0.190
     - 0.188
     - 0.179
     - 0.196
     - 0.199
     - 0.181
     - 0.801 (80 %)
   * - offset_sigma
     - at most 1.5 mV
     - 1.053
     -
     -
     -
     -
     -
     -
     -
     - 0.447 (30 %)
   * - loop_phase_margin
     - at least 45 deg
     - 62.0
     - 60.9
     - 64.1
     - 64.3
     - 63.4
     - 50.4
     - 62.4
     - 61.6
     - 5.369 (12 %)
   * - startup_time
     - at most 100 us
     - 101.6
     - 120.8
     - 90.6
     - 95.8
     - 102.9
     - 115.1
     - 105.6
     - 99.6
     - -20.8 (-21 %)
   * - startup_current
     - at least 0.9
     - 0.992
     - 0.987
     - 0.994
     - 0.994
     - 0.991
     - 0.993
     - 0.992
     - 0.993
     - 0.087 (10 %)
   * - noise (stretch)
     - at most 100 uV rms
     - 64.0
     - 61.7
     - 68.2
     - 68.0
     - 68.2
     - 63.4
     - 63.6
     - 64.4
     - 31.8 (32 %)
   * - area (stretch)
     - at most 30000 um2
     - 52,284
     -
     -
     -
     -
     -
     -
     -
     - -22,284 (-74 %)

startup_time is missed by 20.8 us at ss_cold and 125 C, and 10 of its 24 cases lie over 100 us; it stays on signoff/pending for the start-up work (section Start-up). The stretch row area is missed. Every other row is met.

The loop margin, VREF and the start-up time at each corner, after extraction (VREF at the corner's own temperature and supply, with the trim; start-up at -40, 27 and 125 C, at the typical code):

.. list-table::
   :header-rows: 1

   * - Corner
     - Phase margin (deg)
     - VREF (V)
     - Start-up (us)
   * - tt
     - 62.0
     - 0.591
     - 100.5, 89.4, 101.6
   * - ss_cold
     - 60.9
     - 0.592
     - 103.1, 113.4, 120.8
   * - ff_hot
     - 64.1
     - 0.591
     - 84.6, 76.3, 90.6
   * - ff_hot_low_supply
     - 64.3
     - 0.588
     - 76.9, 87.6, 95.8
   * - ss_hot_low_res
     - 63.4
     - 0.610
     - 86.8, 97.5, 102.9
   * - ff_cold_high_res
     - 50.4
     - 0.574
     - 115.1, 85.1, 100.0
   * - sf
     - 62.4
     - 0.564
     - 102.3, 93.5, 105.6
   * - fs
     - 61.6
     - 0.618
     - 99.6, 84.9, 97.2

The supply current at 3.3 V runs from 0.942 uA (ff_cold_high_res, -40 C) to 1.423 uA (ss_hot_low_res, 125 C), and at tt from 1.094 uA at -40 C to 1.186 uA at 125 C. The op bench trims the part first, so the code follows the supply: ff_hot takes code 13 at its own 3.6 V and 12 at 3.3 V. VREF is recorded by the stretch row vref of signoff/betaref.toml.

The startup deck needed the same 1e14 Ohm shunt as the drift deck. Without it the start at ss_hot_low_res, -40 C ran for over 17 minutes, and the start at 27 C ended with the supply at 351 uA in a state that the same deck with the shunt does not reach (it settles in 97.5 us). The other 22 starts moved by at most 2.2 us (ff_cold_high_res, -40 C).

Line sensitivity, offset and noise
----------------------------------

**Line sensitivity.** The copies see the supply only through their cascodes, so they move VREF by about 0.001 %/V each. What is left is the core. M4's drain sits on the PMOS gate line, about VDD - Vsg2, so its drain-source span grows one for one with the supply and its gds raises I1. Around the loop V(Rs) = Vgs3 - Vgs4 this gives::

    dI1/I1 per volt = ((gds/ID)4 / (gm/ID)4) / (V(Rs) (1 + gmbs4/gm4) - 1/(gm/ID)3 + 1/(gm/ID)4)

where the body term appears because M4's source rides on V(Rs) with its body on VSS. VREF = R2 (I1 + I2) follows I1 with the PTAT share f1 = I1 / (I1 + I2), and through Vgs3 = R1 I2 with the CTAT share f2 / ((gm/ID)3 Vgs3). `aroset size` takes gm/ID and gds/ID from the tables at each device's own span, gmbs/gm and the cascodes' gm and gds from its device run, and writes each contributor's share to designs/betaref/sizing.md. At tt the estimate is +0.154 %/V, of which M4 gives +0.153 %/V. The line bench on the schematic at tt and 27 C reads +0.184 %/V (VREF rises by 1.085 mV/V), and tests/line_estimate.test holds the ratio between 0.67 and 1.5 with the sign kept. After extraction the row reads 0.141 to 0.199 %/V, a fifth of the limit.

**Offset.** The offset bench closes the loop and reads vr1 - vgn, which is all that the op-amp leaves between its inputs. Over 30 seeds at tt after extraction the sigma is 1.053 mV against the limit of 1.5 mV, and the sizing's estimate is 1.035 mV (pair 1.008 mV, load 0.234 mV, 94.9 % of the variance in the pair). tests/offset_bench.test takes every other device's mismatch away (the kit scales its mismatch terms as 1/sqrt(mult), so a mult of 1e20 leaves a device with none) and reads 0.959 mV with only the pair mismatched, 5 % under the pair's term. With the pair's width quartered (the fault opamp_pair_shrunk) the estimate is 2.029 mV, and the schematic gave 1.95 mV.

**Noise.** The kit's res_xhigh_po body is a resistor whose value is an expression of its terminal voltages. ngspice gives such a resistor no thermal noise, so only the two heads of each segment are noisy, and a plain noise run leaves out most of the resistor noise. benches/noise.tcl therefore adds a Norton source of 4kT/R across every body of the netlist it is given: a resistor of the body's value alone on a node of its own drives a transconductance of 1/R across the segment. Nothing of it flows at DC. The bench runs benches/noise.sp twice, on the netlist as it is (vn_kit_uv) and with the sources (vn_uv, the row's figure). After extraction, with the trim step first:

.. list-table::
   :header-rows: 1

   * - Corner
     - vn_uv (uV rms)
     - vn_kit_uv (uV rms)
     - Density at 1 kHz (nV/rtHz)
   * - tt
     - 64.0
     - 38.4
     - 689
   * - ss_cold
     - 61.7
     - 35.7
     - 641
   * - ff_hot
     - 68.2
     - 43.3
     - 752
   * - ff_hot_low_supply
     - 68.0
     - 43.2
     - 751
   * - ss_hot_low_res
     - 68.2
     - 43.3
     - 749
   * - ff_cold_high_res
     - 63.4
     - 37.2
     - 644
   * - sf
     - 63.6
     - 38.3
     - 687
   * - fs
     - 64.4
     - 38.5
     - 691

At tt and 1 kHz on the schematic (the run of tests/noise_bench.test), the resistor bodies give 521 nV/rtHz of the 689 nV/rtHz. Rs gives the most, 274 nV/rtHz, because its noise moves V(Rs) and so I1 through the same loop gain as M3's gate noise. The degeneration of M2 follows with 231 nV/rtHz, then R2 with 187 nV/rtHz. Of the devices, M3 gives 337 nV/rtHz, most of it flicker noise. tests/noise_bench.test checks the bodies of R2, R1, Rs and the degeneration of Mp and Mc against a hand calculation from the sizing's currents, Vgs3, the segment resistance and gm/ID of the tables, within 30 %. The same run shows that the trim switches that are on at code 9 (XMSW0 and XMSW3) get negative thermal noise from the kit, as the design review found, but they take only 0.005 % of the power at 1 kHz, so the density stays positive. The bench fails a run in which the density is not above zero at some frequency.

Start-up
--------

The start-up row is missed after extraction, by up to 21 % (it was 37 % before the drift study changed the core), but every start settles inside the transient and startup_current is met. The first start-up of this block (attempts 1 to 5 below) settled nowhere within 200 us after extraction, and its startup_current was 0.503 at worst. The present one (attempt 6) is the circuit of section Circuit. Its three changes are a sense that a fast ramp sets, a capacitor to VDD, and a pull-down of vout that releases on vr1. The extracted figures above are from the final build of this landing, with the core of the drift study, which carries more current in I1 and I2. The attempts below were made on the former core (M3 10/10 um, Rs 13 segments). On the schematic (a `signoff sim ... startup --schematic` run of a copy at the final sizing but with four Mrn units and stacks of forty, not kept), it settled in 67 to 111 us.

What holds it back, from waveforms of the extracted netlist (startup decks of the sign-off runs, rerun with 0.5 us steps and the nets written out; not kept):

* At 2.7 V and 125 C, the sense node vsc rises slowly from the forced zero state, because the pull-up stack carries little current at that supply. The core starts only after some 30 us (ss_cold, 125 C, with three Mrn units and stacks of forty).
* The pull-down releases when vr1 nears vgn. At that moment the cascode bias vcp is still recovering from the kick, so M5's current still grows after the release. vout ends up below its running level (0.36 V below at ff_cold_high_res, 125 C, in the first build of attempt 6), and I2 overshoots to twice its value.
* The op-amp then drives vout back at about 4 mV/us. Its pair runs in weak inversion, so its slew rate is tied to its unity-gain frequency: about 2 pi f_u x 2 n VT, or some 5 mV/us at 12 kHz. A small undershoot on the starved side follows and creeps back over some 50 us.

These were tried, each simulated at the eight corners. Attempts 1 to 3 ran on netlists of the same circuit written by a probe script (not kept); attempts 4 to 6 ran on the schematic, and attempt 6 also on the layout:

1. A bounded pull-down of vout (a switch in series with a copy of I1), released when the tail diode sees current, with a native input pair and four capacitor units: 57 to 98 us from the zero state, 85 to 123 us from the ramp.
2. A replica pre-bias: a copy of the M5 cell, fed from the core, driving vout through a pass device toward its running level from either side: 35 to 150 us.
3. A tail boosted by a copy of I1 while vsu is high: 45 to 66 us from the zero state, 70 to 106 us from the ramp.
4. With the final op-amp (the pair of nfet_g5v0d10v5 and the ten-device load stacks, chosen to keep the offset share and to remove the second operating point), a later release and a replica of 2.5 times the current: 100 to 180 us from the zero state. After extraction this circuit printed 2000 us (not settled) in all 24 cases.
5. Four capacitor units in place of ten on that circuit. The runs were `signoff sim signoff/betaref.toml loop --schematic` and `startup --schematic` on a copy of the repository whose sizing file had four units, plus a rerun of one startup deck with 0.5 us steps at tt, 27 C (copies and waveforms not kept). The loop margin fell to 54.9 to 60.1 degrees. The start settled in 165 to 200 us in 9 of the 24 cases and not at all within 200 us in the other 15. The waveforms showed three causes. From the ramp, vsc never rose above 0.13 V: the pull-up stack starts a ramp uncharged, with some 0.8 pF of gate to charge at a few tens of nA at most. The capacitor to VSS held vout near 0.5 V, so M5 was fully on and VREF reached 1.29 V. From the zero state, the loop sense released with vout 0.14 V above its running level, and the tail, which copies M5's current, was starved there.
6. The present start-up, in steps. On the schematic, the probes ran first on netlists rewritten by a probe script and then on copies of the repository (none kept):

   * The sense with a coupling capacitor and blocking diode, the capacitor tied to VDD, and a pull-down released on vr1. The first pass device was a PMOS. It cut off at ss_cold, -40 C with vout 0.25 V above its running level, and the loop stayed there, so it became an NMOS.
   * With four capacitor units, the pull-down alone settled in 92 to 175 us. A pull-down of vda while vsu is high, through one 4/10 um unit on vgn, gave 82 to 159 us (both with MK2 and MK3 at 0.42/4 um). The steps below are at eight units.
   * MK3 at 0.42/2 um and MK2 back at 0.42/20 um gave 67 to 113 us. With MK3 at 0.42/1 um, one case failed to settle.
   * The vda pull-down at 10/10 um gave 67 to 111 us, 3 of 24 over 100 us. At 20/10 um one case failed to settle.
   * A replica in place of the pull-down was also tried. With four units it could hold vout above its running level, where the vr1 sense never released it. With eight units it settled in 94 to 199 us.
   * The capacitor at 4, 6, 8, 10 and 14 units (section Sizing).
   * Msn of two or four units, which release earlier, were slower than one unit at four capacitor units: 110 to 161 us with one case not settled, and 138 to 199 us with four not settled.

   After extraction, on copies built with `make views` and run with `signoff sim signoff/betaref.toml startup`:

   * Four Mrn units with pull-up stacks of forty: 96.7 to 170.2 us.
   * Three units: 78.7 to 145.5 us. Two units: 116 to 186 us, and one case not settled.
   * Three units with stacks of thirty and of thirty-five: 75.9 to 136.5 us (the final choice) and 72.2 to 141.0 us.

   A stack of thirty raises the start-up's running current to the 89 nA above.

A next attempt needs the op-amp to recover faster in large signal than a weak-inversion pair allows, a release that allows for the cascode bias still recovering, and a sense node that rises faster at 2.7 V and 125 C. A tail fed partly from the core would change the architecture, which takes the tail from the loop current, so it needs a design review first.

The start-up fault is built (tests/faults/startup_removed.patch) but cannot count until the row is met.

Drift and the temperature trim
------------------------------

Both drift rows are met after extraction at every corner, with the trim applied: drift from 59.0 to 84.4 ppm/C (worst ff_cold_high_res) and drift_resistor_tc from 56.8 to 73.8 ppm/C (worst ss_cold), against 100 ppm/C. Before this work the block (M3 unit 10/10 um, Rs 13 and R1 50 segments, no trim) read 64 to 83 ppm/C flat but 185 to 210 ppm/C with the stated coefficient (`signoff sim ... drift_tc --schematic`, with the trim already built and a placeholder rule).

**Benches.** benches/drift.sp sets the trim (next paragraph), then sweeps from 25 C up to 125 C and down to -40 C in 5 C steps, each step continuing from the one before, and takes the box method over the 34 steps. A few things in it are there because ngspice needed them:

* A 1e14 Ohm shunt from every node (`.options rshunt`, 10 fA at 1 V). Without it Newton failed at most steps, and the gmin stepping that followed either overflowed the kit's resistor expression ("out of range for ^") or returned a state with the loop open. We saw that at 75.00 C at ff_hot, but not at 74.75 or 75.25 C.
* Every step is checked. The loop must be in regulation (vr1 within 10 mV of vgn), the core must run (vrs over 50 mV), and VREF must lie between 0.1 and 2 V and within 10 % of the mean of the regulated steps. A step that fails is reached again by a sweep from 25 C (27 C for the steps near 25 C) in steps of 0.5 C or less, at its own temperature and then 0.05, 0.1 and 0.2 C to either side, six such sweeps at most in a run. With the coefficient applied, Newton falls back on gmin stepping at almost every step, so one such sweep can take a minute or two. A sweep left with an unregulated step prints 10000 ppm/C, as the start-up bench prints ten times its transient for a start that never settles.
* The checks on VREF came from two runs. In a tune run at ff_hot_low_supply with the stated coefficient, the downward sweep stayed on a branch with the loop regulated but VREF at 0.28 V from 10 C down to 0 C. In a test run on the schematic at tt, one step at 30 C returned VREF = -1066 V with the loop regulated. The tune itself ran before these two checks and the limit of six sweeps were added.

benches/drift_tc.tcl is a command bench. It finds the model file that the corner's header loads, copies the subcircuit sky130_fd_pr__res_xhigh_po under its own name, and multiplies the body's resistance by (1 + tc1 (T - tnom) + tc2 (T - tnom)^2). tc1, tc2 and tnom come from the `.model resbody` line, and tc1 stays the kit's expression of the sheet resistance, so ngspice evaluates it at the corner's res. It then points every segment of a copy of the extracted netlist at the copy and runs the body of benches/drift.sp. It lets pass only one ngspice error, the overflow inside dynamic gmin stepping that ngspice recovers from with true gmin stepping, because every step it keeps is checked as above. tests/drift_tc.test compares one segment with the hand values at -40 and 125 C, at res high (tc1 = -2.62e-3) and res low (-2.32e-3). It also checks the bench's refusals (no segment, no tc1, no TRIM port).

**Trim.** R1 ends in four sections, each with an NMOS switch (nfet_g5v0d10v5, 4/0.5 um) whose gate is a TRIM port:

* TRIM[3]: two segments in series
* TRIM[2]: one segment
* TRIM[1]: two segments in parallel
* TRIM[0]: four segments in parallel

A high bit shorts its section. One code step is a quarter of a segment, 0.66 % of R1 at R1's 36 segments, and the span of 3.75 segments is +-4.9 %. The switches sit where R1's foot is within 0.1 V of VSS, so their gates see the full supply when on. Off, they see under 0.1 V across them. A switch that is on is a fully-on nfet_g5v0d10v5 in R1's path, which the kit gives negative thermal noise, so the noise bench of the accuracy work must allow for it.

**Trim rule.** The rule is in designs/betaref/trim_rule.ctl, written by `aroset size` from the tune. benches/trim_step.ctl applies it in drift.sp and op.sp, and benches/trim_pick.ctl is the pick:

1. Set code 8.
2. Measure the supply current at 27 C with a one-point `dc temp 27 27 1`.
3. Pick the code, code = 9 + round(21.0 ln(I / 1.1276 uA)), clamped to 0 and 15.
4. alterparam and reset.

The boundaries lie halfway between codes, so tt (1.1276 uA) sits in the middle of code 9. A current outside 0.564 to 2.255 uA is no running part, and the pick stops the run with an error. The supply current follows the sheet resistance, since I1 is a drop over Rs and I2 is Vgs3 over R1. Process moves it through Vgs3 too, which is why fs and sf take codes 10 and 8. Each resistor case reads its own current. startup.sp and loop.tcl run at the typical code, read from the rule file. tests/trim_rule.test puts a current just inside and just outside each boundary and each end of the range.

**Search.** `aroset search betaref` runs the solve's M3/M4 pair decks for every M3 unit of the design file (5/5, 7/5, 10/5, 14/5, 20/5 and 10/10 um) and every Rs from 5 to 14 segments, at the limits file's process and resistor corners in both resistor cases. For each it judges R1/Rs on the tables:

* the best ratio of each resistor corner, and the one ratio for all;
* the worst drift once the trim gives each resistor corner its best code, with R1 placed so that the middle of the trim sits on the nominal ratio;
* the copy ratios alpha2/alpha1 up to 3/1 with their R1.

Copies with a ratio other than one are refused, because each copy has one degeneration chain and a ratio would need a chain for each unit. On the tables the best trimmed figures were 73.8 (5/5 um, Rs 10), 74.5 (7/5 um, Rs 11) and 74.9 ppm/C (7/5 um, Rs 8), and the best single ratio 96.4 ppm/C. This matches the architecture's floor of 73 to 74 ppm/C (designs/betaref/search.tsv, designs/betaref/sizing.md).

**Tune.** `aroset tune betaref` simulated the schematic of the three best buildable candidates at every corner in both cases, at codes 0, 8 and 15. The other codes were interpolated quadratically in the code at each temperature. After that first round it moved R1 by one segment, so that the corners' best codes sit around code 8, and simulated again. The worst drift under the best rule of each, in ppm/C (designs/betaref/tune.tsv):

.. list-table::
   :header-rows: 1

   * - M3 unit, Rs
     - R1 37 or 31 or 25
     - R1 one segment fewer
   * - 5/5 um, Rs 10
     - 79.7
     - 79.4
   * - 7/5 um, Rs 11
     - 76.9
     - 76.7
   * - 7/5 um, Rs 8
     - 78.3
     - 79.2

The chosen design is 7/5 um with Rs 11, R1 36 and R2 19 segments. The tune ran with the former op-amp pair (2 x 12/5 um) and eight capacitor units. The size step then moved both (section Sizing). On the schematic the tt figure is 69.5 against 69.4 predicted, and tests/drift_predict.test holds that within 3 ppm/C.

Both cases side by side, in ppm/C. "Trimmed" is after extraction (the sign-off run of this landing). "At code 9" is the schematic in the tune, with every corner at the typical code, as an untrimmed part would be:

.. list-table::
   :header-rows: 1

   * - Corner
     - Code (flat, stated)
     - Flat, trimmed
     - Stated, trimmed
     - Flat at code 9
     - Stated at code 9
   * - tt
     - 9, 9
     - 69.6
     - 66.8
     - 69.4
     - 67.0
   * - ss_cold
     - 6, 6
     - 73.7
     - 73.8
     - 91.4
     - 52.6
   * - ff_hot
     - 13, 13
     - 71.3
     - 56.8
     - 43.1
     - 87.0
   * - ff_hot_low_supply
     - 12, 12
     - 65.0
     - 64.0
     - 43.9
     - 86.4
   * - ss_hot_low_res
     - 12, 12
     - 59.0
     - 66.0
     - 38.4
     - 88.2
   * - ff_cold_high_res
     - 7, 7
     - 84.4
     - 63.2
     - 97.9
     - 50.1
   * - sf
     - 8, 8
     - 68.3
     - 73.8
     - 73.9
     - 68.0
   * - fs
     - 10, 10
     - 71.7
     - 59.1
     - 64.9
     - 66.5

Without the trim, the flat case at ff_cold_high_res and the stated case at the low-res corners run close to the limit. With it, the worst case is the flat one at ff_cold_high_res. The tune put that corner at code 6 (76.7 ppm/C), but the extracted part read a supply current of 1.0014 uA, just over the boundary at 1.0010 uA, and took code 7.

**What is left of the margin.** With an ideal mirror the tables leave 74.5 ppm/C for this core, and the block reads up to 84.4. Most of the difference sits at the hot end. Over 110 C, M4's source junction is forward biased by V(Rs), near 0.15 V at 125 C, and draws current that bypasses Rs. Before this work, at 10/10 um and Rs of 13 segments, that was 2.8 nA of 109 nA at tt, 125 C, and it lifted VREF by 5 mV at 125 C. We found it by comparing M1's current with V(Rs)/Rs in an operating point of the schematic; the run was not kept. The junction grows with M4's width and the current with 1/Rs, so the narrower unit (168 um of M4 against 240 um) and the larger I1 (100 nA against 85 nA at tt) of this design cut its share by about 40 %. M4 in an isolated p-well with its body on its source would remove it, but the architecture keeps M4's body at VSS.

Faults
------

.. list-table::
   :header-rows: 1

   * - Fault
     - Patch changes
     - Caught by
   * - guard_ring_deleted
     - the guard ring left out of the layout script
     - the ring check, saying "guard ring"
   * - dvgs_sign_flipped
     - the sign of dVgs3/dT in the solver
     - the recompute test, saying "3.255"
   * - r1_segment_shorted
     - one R1 segment bridged by metal1 in the layout script
     - lvs (XR1 L = 1715 um in the schematic, 1680 um in the layout)
   * - startup_removed
     - the start-up left out of schematic and layout
     - open: startup_time is missed without it
   * - beta_cut
     - M4 from 24 to 8 units in the sizing file, the resistors unchanged, built by `make views`
     - spec:drift: 552 to 602 ppm/C at seven corners, and 10000 ppm/C (a step with no regulated state) at ff_cold_high_res
   * - opamp_pair_shrunk
     - the pair's width from 16 to 4 um at L = 4 um (two units a side, inside the bin), in the sizing file, built by `make views`
     - spec:offset_sigma: 1.815 mV over 30 seeds at tt after extraction

In the CI run of this landing, signoff ran startup_time on the startup_removed copy, and all 24 runs gave no value. ngspice reported "IC on non-existent node - xzero.vsu, ignored" (and the same for vsc), because the deck's .ic forces the start-up's sense nodes low and the fault removes those nets. The deck's own check of the forced state reads only vrs, vgp and vout, which exist in both circuits. Whether signoff counts a run without a value as the fault caught is open until startup_time is met without the fault; the deck may then have to force the sense nodes in another way.
