betaref: the beta-multiplier voltage reference
==============================================

betaref is an all-MOS voltage reference for 3.3 V on the kit's thick-oxide devices. A beta multiplier sets a PTAT current I1, an op-amp loop turns Vgs of M3 into a CTAT current I2, and copies of both are summed into R2, where VREF appears. Everything in this note is generated from designs/betaref/sizing.tcl, which `aroset size` writes.

Circuit
-------

**Core.** M3 is one unit of nfet_g5v0d10v5 (10/10 um), diode connected. M4 is 24 units with the same gate, and Rs sits between its source and VSS. The PMOS mirror M1/M2 forces equal currents into both branches, so the drop across Rs is Vgs3 - Vgs4 and I1 is that drop over Rs. Every PMOS copy in the block is a unit of pfet_g5v0d10v5 (4/20 um) with a source resistor of whole res_xhigh_po segments from VDD and a low-voltage cascode (4/4 um) on the common gate vcp. The degeneration is what makes the copies match: a resistor segment matches far better for its area than a PMOS gate. vcp comes from Mbn (two units of the M3 device, so about 2 I1), the diode Mbp and the resistor Rb.

**CTAT loop.** The op-amp compares vr1, the top of R1, with vgn and drives vout, the common gate of M5, Mc and Mcb. Its input pair is nfet_g5v0d10v5 (two units of 12/5 um a side, in weak inversion at a much lower density than M3), its load a PMOS mirror in which each side is a series stack of ten 1/20 um devices. The long stack puts the load in strong inversion, so its transconductance is small next to the pair's, and the pair carries over 85 % of the offset variance. M5 feeds R1 through its cascode, so in regulation I2 = Vgs3 / R1. The tail is a copy of the loop current: Mcb copies M5 into the diode Mtd, and Mt mirrors a quarter of it. Mtl, one unit of the M3 device in series below Mt, limits the tail to about I1. Without it, a supply ramp that starts with vout low gave the tail several times its running current, the stacked load could not carry it, vda collapsed onto the tail, and the loop settled in a second state with VREF near 1.5 V (seen at ss, 125 C, 2.7 V). The compensation capacitor is ten nfet_g5v0d10v5 MOS capacitors of 20/20 um from vout to VSS. A capacitor to VSS is in inversion at every corner (vout is 1.1 to 2.4 V), and its channel noise is shorted, since drain and source are both VSS.

**Output stage.** Mp copies M2 and Mc copies M5, one unit each (alpha1 = alpha2 = 1), and both drive R2 through their cascodes, so VREF = R2 (I1 + I2).

**Start-up.** Two sense nodes are pulled up by series stacks of forty 0.42/20 um PMOS, whose gates sit on vgn, so they are fully on in the zero state and weaker once the core runs. vsc falls when Msc sees the core running (gate vgn), and vsu falls when Msn sees the loop running (gate vtb, the tail diode). While vsc is high, MK2 and MK3 pull vcp and vgp down, which opens the cascodes and turns the PMOS mirror on. While vsu is high, a replica of the M5 cell (Mrep, 8/20 um with five segments, fed by four units on vgn through the switch Mrsw) pre-biases vout through the pass device Mpass, and the inverter Mip/Min drives Mpass. Once both loops run, the pull-up currents flow to VSS through Msc and Msn, and the start-up carries 5 to 33 nA.

.. list-table:: Nets labelled in the top cell
   :header-rows: 1

   * - Net
     - Meaning
   * - VDD, VSS, VREF
     - ports
   * - vgn
     - gate and drain of M3, Vgs3, the op-amp's inverting input
   * - vgp, vcp
     - PMOS mirror gate, cascode gate
   * - vrs, vrb, vm1, vm2
     - top of Rs, bottom of Rb, drains of M1 and M2
   * - vr1, vout, vda, vtail, vtb
     - top of R1, op-amp output, load diode, pair source, tail diode
   * - vsu, vsc, vsub, vrep
     - start-up sense nodes, inverter output, replica node

Benches force and probe these nets, so each is labelled on metal in the top cell.

Sizing
------

`aroset size betaref` (`make size`) writes designs/betaref/sizing.tcl and the report designs/betaref/sizing.md from the design choices in designs/betaref/design.tcl, the gm/ID and Vgs(T) tables, the mismatch fits and the solve. It runs one ngspice deck a corner with every candidate device biased alone at its current, and takes gm, gate capacitance and vdsat from those operating points. The report gives each figure. In short:

- The solve's R1/Rs for both resistor cases at one ratio is 3.871 (on Rs of 13 segments), so Rs = 13 and R1 = 50 segments, the most R1 segments within 1 % of the ratio. R2 = 25 segments puts VREF near 0.6 V at tt, 27 C.
- The input pair is the first candidate of the design file that meets an offset of 1.5 mV / 1.3 with 85 % of the variance in the pair, keeps a tail of 4 VT at ss, -40 C, and gives a pair of a quarter of the width 20 % or more over 1.5 mV (so that the shrunk-pair fault is caught). An nfet_03v3_nvt pair was tried first: it met the offset with less load stacking, but it conducts at Vgs = 0, so with vr1 high it pulled vout down to its own source and latched the loop. With the pair of 2 x 12/5 um the estimate is 1.100 mV (pair 1.041 mV, load 0.357 mV), and a quartered pair gives 2.112 mV.
- The VREF budget sums every device, the resistors included. The copies take the fewest segments that meet 1 % / 1.3 with 100 mV of headroom in every stack at ss, -40 C, 2.7 V: 10 segments for every copy. The estimate is 0.700 %. Mc against M5 and Mp against M2 take 36 and 27 % of the variance.
- The capacitor takes the fewest units for which a two-pole model with the mirror's pole and zero reaches 65 degrees at every corner. On the schematic of an earlier sizing (with a native input pair and one capacitor unit) the loop bench read 5 to 17 degrees under the model, so the aim carries that margin over 45 degrees. With a sizing of nine units, one step before the final one, the loop bench on the schematic read 67.3 to 71.5 degrees against the model's 65.4 to 71.8.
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

- The resistor array: all 167 segments in two rows facing one channel, each row with a dummy segment at each end. R1 and R2 are interleaved evenly, and Rs, Rb and the degeneration resistors sit between them.
- The NMOS block: the M3/M4 common-centroid array with its ring of dummy units (beta + 1 sites, M3 at the centre), Mbn, Mtl and the tail beside it with Mt between the Mtd units, and the start-up NMOS at the free ends of the same rows.
- The op-amp block: the input pair as ABBA in one row and BAAB in the next, with end dummies, and the capacitor units beside and above it.
- The PMOS block in one n-well with an n+ ring tied to VDD: M1, M2, Mp, M5, Mc and Mcb side by side with end dummies, the cascodes, Mbp and both load stacks, and the pull-up stacks on top.

Wide devices are split into fingers no wider than the NMOS unit, and LVS joins them back. Dummies have every terminal on their rail. The start-up is drawn by one procedure and joined in by one block, which is what the start-up fault removes.

The cell measures 136.1 by 420.8 um in Magic's bounding box, and signoff reports betaref.area_um2 = 57,478, against the stretch row's 30,000 um2. The resistor array and the M3/M4 array take about 12,000 um2 each and the 80 pull-up devices about 8,000 um2, and the row-and-channel router leaves a third of the NMOS and pull-up blocks to channels. The stretch row stays open.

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
     - vref_v, idd_ua; i1_ua, vgs3_v and vrs_mv as records (the current in Rs through a replica of its 13 segments)
   * - startup
     - benches/startup.sp
     - settle_us, idd_ratio
   * - loop
     - benches/loop.tcl (a command bench)
     - phase_margin_deg, unity_gain_khz, dc_gain_db

The startup deck holds three copies of the block: one at a constant supply, nodeset to the running state, for the final values, one whose supply ramps from 0 V in 1 us with every node at 0 V, and one at full supply forced by .ic to the zero-current state. It checks the forced state on node voltages at 0.3 us (the drop across Rs under 5 mV, vgp and vout within 0.1 V of VDD) and prints 2000 us, ten times the transient, when the state was not reached or VREF has not settled by the end. The loop bench copies $SIGNOFF_NETLIST, moves every gate on vout to a new net, joins the two through a Tian probe and combines the two AC runs as T = (Ti Tv - 1) / (Ti + Tv + 2).

Results after extraction
------------------------

From `signoff run signoff/betaref.toml` on the last build of this work (its spec table; drc, lvs, pex, lef, rebuilt and lock passed, and 3 of the 4 faults were caught):

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Measured
     - State
   * - vref_sigma
     - at most 1 %
     - 0.747 % over 30 samples at tt
     - met
   * - supply_current
     - at most 5 uA
     - 0.753 to 1.123 uA (worst ss_hot_low_res, 125 C)
     - met
   * - loop_phase_margin
     - at least 45 degrees
     - 63.9 (ss_cold) to 68.5 degrees
     - met
   * - startup_time
     - at most 100 us
     - 2000 us printed at every corner and temperature
     - missed
   * - startup_current
     - at least 0.9
     - 0.503 (ss_cold, -40 C) to 0.943
     - missed
   * - area (stretch)
     - at most 30,000 um2
     - 57,478 um2
     - missed
   * - drift, drift_resistor_tc, line_sensitivity, offset_sigma, noise
     -
     - no bench yet
     - open

The loop margin and VREF at each corner, after extraction (VREF at the corner's own temperature and supply):

.. list-table::
   :header-rows: 1

   * - Corner
     - Phase margin (deg)
     - VREF (V)
   * - tt
     - 66.2
     - 0.612
   * - ss_cold
     - 63.9
     - 0.616
   * - ff_hot
     - 68.5
     - 0.609
   * - ff_hot_low_supply
     - 68.4
     - 0.608
   * - ss_hot_low_res
     - 67.2
     - 0.628
   * - ff_cold_high_res
     - 65.0
     - 0.597
   * - sf
     - 66.6
     - 0.590
   * - fs
     - 65.8
     - 0.634

The supply current at 3.3 V runs from 0.753 uA (ff_cold_high_res, -40 C) to 1.123 uA (ss_hot_low_res, 125 C), and at tt from 0.864 uA at -40 C to 0.946 uA at 125 C. VREF is recorded by the stretch row vref of signoff/betaref.toml.

Start-up
--------

The start-up row is missed. A transient of the final schematic at tt (a probe deck built like benches/startup.sp with 0.1 us steps, not kept) shows both starts. From the zero-current state the core runs after about 7 us, the replica pulls vout down from VDD at about 28 mV/us through some 12 pF (the capacitor and the gates of M5, Mc and Mcb), and the loop sense lets go at 54 us with vout at 2.1 V, some 0.2 V above its running level. From there the op-amp closes the gap at about 1.2 mV/us, so VREF is still 25 % low at 150 us. From the supply ramp, vout starts near 0.3 V, M5 is fully on and VREF overshoots to 1.3 V; the tail diode then reads the loop as running, so the start-up stays off and the op-amp pulls vout up at about 6 mV/us. The loop crosses at 6 to 9 kHz. A later probe (attempt 5 below) found that from the ramp the core sense never turns the kick on, so the core also starts slowly there. These were tried, each simulated at the eight corners on netlists of the same circuit written by a probe script (not kept) and, for the fourth and fifth, on the schematic:

1. A bounded pull-down of vout (a switch in series with a copy of I1), released when the tail diode sees current, with a native input pair and four capacitor units: 57 to 98 us from the zero state, 85 to 123 us from the ramp.
2. The replica pre-bias described above in place of the pull-down, which drives vout toward its running level from either side: 35 to 150 us.
3. A tail boosted by a copy of I1 while vsu is high: 45 to 66 us from the zero state, 70 to 106 us from the ramp.
4. With the final op-amp (the pair of nfet_g5v0d10v5 and the ten-device load stacks, chosen to keep the offset share and to remove the second operating point), a later release and a replica of 2.5 times the current: 100 to 180 us from the zero state.
5. Four capacitor units in place of ten, on the final circuit, with the probes written out. These runs were `signoff sim signoff/betaref.toml loop --schematic` and `startup --schematic` on a copy of the repository whose sizing file had four units, and a rerun of one startup deck with 0.5 us steps at tt, 27 C (copies and waveforms not kept). The loop margin fell to 54.9 to 60.1 degrees, with unity gain at 10.8 to 14.3 kHz. The start settled in 165 to 200 us in 9 of the 24 cases and not at all within 200 us in the other 15. The waveforms show three causes:

   * From the ramp, the core sense node vsc never rises above 0.13 V. Each pull-up stack starts the ramp uncharged, and it has some 0.8 pF of gate (forty 0.42/20 um devices) to charge at no more than a few tens of nA. So the kick never acts. The core then creeps up on its own: vgn is 0.40 V at 1 us and 0.75 V only at 64 us.
   * From the ramp, the capacitor to VSS holds vout near 0.5 V, so M5 is fully on and VREF reaches 1.29 V. The op-amp then pulls vout up at about 11 mV/us, and VREF is still 10 % high at 194 us.
   * From the zero state, the core runs at 9 us and the replica pulls vout from 3.3 V to 2.05 V by 29 us. The loop sense releases at 34 us, with vout 0.14 V above its running level of 1.90 V. The tail copies M5's current, so it is starved there: vtail falls from 0.45 V to 0.12 V, and vout creeps down at about 1.4 mV/us. VREF is inside 1 % only after about 140 us.

   A second probe tried an active-low sense on netlists rewritten by a script (not kept). A PMOS copy of the core current pulls the sense node up against an always-on pull-down, and the kick injects current into vgn. Twenty 0.42/20 um NMOS in series, gated by vout, drew 47 nA at tt and up to 92 nA at 3.6 V in the running state, as much as the copy, so the sense did not settle on either side. Forty 0.42/20 um PMOS in series, gated at VSS, drew 15 to 46 nA. But at ss_cold, -40 C they pulled the sense node down only to 1.6 V in 200 us, so the kick never acted there and VREF stayed at 0 V. The kit's smallest devices give a few nA only with an effective L/W near 2000, and such a chain takes about as long to charge as the whole start may last. Every weak element in this start-up is such a chain, so each one is either too strong or too slow.

A larger tail does not help, because the capacitor for the same margin grows with it. Even a perfect pre-bias would not meet the row: with the loop crossing at 6 to 9 kHz, linear settling to 1 % takes 4.6 time constants, 80 to 120 us. The loop itself must get faster, and what holds it back is the mirror load. The ten-device stacks that keep the offset in the pair put the mirror's pole low, and that pole sets the capacitor. The next attempt should change the op-amp: a load that matches without a long stack (degenerated by resistor segments, as the copies are), or a different compensation. Attempt 5 adds three needs:

* a core sense that is in its active state right after a fast ramp without charging a long chain (for example, a coupling capacitor from vsc to VDD with a blocking diode between the pull-up stack and vsc; not tried);
* the capacitor on vout tied to VDD rather than VSS, so that the ramp leaves the loop in the same state as the zero-current start;
* a release of the pre-bias near the running level of vout, or a tail that does not starve above it. A tail fed partly from the core would change the architecture, which takes its tail from the loop current, so it needs a design review first.

The start-up fault is built (tests/faults/startup_removed.patch) but cannot count until the row is met.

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
