betaref: the beta-multiplier core
=================================

betaref is an all-MOS voltage reference for 3.3 V on the kit's thick-oxide devices. A beta multiplier sets a PTAT current, an op-amp loop turns Vgs of M3 into a CTAT current, and both are mirrored into R2. This note covers the part that is built so far, the beta-multiplier core with its cascoded mirror, and records what was simulated on it.

Circuit
-------

M3 is one unit of nfet_g5v0d10v5, diode connected. M4 is beta units of the same device with the same gate, and Rs sits between its source and VSS. The PMOS mirror M1/M2 (pfet_g5v0d10v5) forces equal currents into both branches, so the drop across Rs is Vgs3 - Vgs4 and the branch current is that drop over Rs. M2 is the diode side: its gate is tied to the drain of its cascode M2c, which is the usual low-voltage cascode mirror.

The cascodes M1c and M2c share the gate vcp. That bias comes from a third branch: Mbn (two units of the M3 device, so about 2 I1) pulls current through the diode Mbp and the resistor Rb from VDD. Mbp matches M2, so the drain-source span that M2 and M1 keep is close to the drop across Rb, a PTAT voltage set by the ratio Rb/Rs. Every segment is res_xhigh_po_0p69.

There is no start-up circuit yet, so the benches nodeset the core to its running state.

.. list-table:: Nets
   :header-rows: 1

   * - Net
     - Meaning
   * - VDD, VSS
     - supply and ground (ports)
   * - vgn
     - gate and drain of M3, Vgs3
   * - vrs
     - top of Rs, source of M4
   * - vgp
     - gate of M1 and M2, drain of M4
   * - vcp
     - cascode gate bias
   * - vm1, vm2
     - drains of M1 and M2
   * - vrb
     - bottom of Rb, source of Mbp

Every net in this table is labelled on metal in the top cell, so benches can probe or force it on the extracted netlist as well.

Sizes
-----

designs/betaref/sizing.tcl holds every size. It is a first cut, typed in from the architecture's numbers until Aroset sizes the block, and the schematic, netlist and layout are all generated from it.

.. list-table::
   :header-rows: 1

   * - Device
     - Model
     - W / L (um)
     - Count
   * - M3, M4, Mbn
     - nfet_g5v0d10v5
     - 10 / 5 a unit
     - 1, 24, 2 units
   * - M1, M2, Mbp
     - pfet_g5v0d10v5
     - 4 / 20
     - 1 each
   * - M1c, M2c
     - pfet_g5v0d10v5
     - 4 / 4
     - 1 each
   * - Rs, Rb
     - res_xhigh_po_0p69
     - 0.69 / 35 a segment
     - 5 and 6 segments

Operating point
---------------

`signoff sim signoff/betaref.toml op --schematic -j 2 --samples 0` ran benches/op.sp at all eight corners at 3.3 V and -40, 27 and 125 C. Every run converged from the nodeset. The supply current ranged from 0.609 to 1.368 uA, against the 5 uA of the supply_current row, and the drop across Rs from 95.8 to 158.4 mV. At tt and 27 C the bench printed:

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - idd_ua
     - 0.890
   * - i1_ua
     - 0.2215
   * - vgs3_v
     - 0.771
   * - vrs_mv
     - 122.3

The same bench on the extracted layout netlist (the same command without --schematic, tt only) printed the same four figures to the fourth digit.

The current in Rs cannot be probed inside the extracted cell, so the bench copies v(vrs) onto a replica of Rs (five segments of the same model and length) and reads the replica's current. tests/op_bench.test fails when the sizing file's Rs and the replica differ.

Stack spans
~~~~~~~~~~~

The cascodes only help while every device of a stack stays in saturation. benches/headroom.sh (`make headroom`) runs the schematic netlist at the supply and temperature extremes and prints the drain-source span of each device in volts:

.. list-table::
   :header-rows: 1

   * - Corner
     - M2
     - M2c
     - M1
     - M1c
     - M4
   * - ss, -40 C, 2.7 V
     - 0.399
     - 0.957
     - 0.400
     - 1.420
     - 1.248
   * - ss, 125 C, 2.7 V
     - 0.667
     - 0.555
     - 0.668
     - 1.364
     - 1.321
   * - ff, -40 C, 3.6 V
     - 0.404
     - 0.870
     - 0.406
     - 2.357
     - 2.230
   * - ff, 125 C, 3.6 V
     - 0.670
     - 0.465
     - 0.674
     - 2.301
     - 2.306
   * - ff, 125 C, 2.7 V
     - 0.664
     - 0.471
     - 0.666
     - 1.409
     - 1.407
   * - tt, 27 C, 3.3 V
     - 0.512
     - 0.746
     - 0.514
     - 2.015
     - 1.919

The script also prints BSIM's vdsat for M2 and M2c. The smallest margin of span over vdsat is 0.229 V, for M2 at ss, -40 C, 2.7 V (span 0.399 V, vdsat 0.170 V), and M2c keeps at least 0.304 V (ff, 125 C, 3.6 V), so every stack keeps more than the 100 mV of headroom that the architecture asks for. M2 and M1 sit at the same span within 4 mV at every corner, which is what the cascodes are for. The script is a record, not a gate: nothing in CI runs it, and Aroset's sizing will take over the headroom check.

Hand check of I1
----------------

The textbook result for the beta multiplier in weak inversion is I1 = n VT ln(beta) / Rs. We compare it with the simulated I1 at tt, 3.3 V and 27 C. tests/core_hand.test runs two ngspice decks and makes this comparison every time the tests run:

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

A second reading of the Aroset architecture claimed that with M4's body at VSS the drop across Rs is VT ln(beta), 82 mV at 27 C, not n VT ln(beta). In the EKV model that holds in weak inversion, because the source of M4 moves against a fixed body and the slope factor n is itself the body-effect factor. The simulation of this core does not show it: the op bench gives a drop of 122.3 mV, 1.49 times VT ln(beta), and it stays there when M3 is pushed deeper into weak inversion. tests/rs_drop.test runs three copies of the core in one ngspice deck (tests/cases/rs_drop.sp). The copies are netlisted by aroset from the committed sizing, from the same netlist with every M4 body moved to vrs, and from a sizing copy with 20 Rs segments and checks each against a bound: the committed copy must lie between 1.3 and 1.7 times VT ln(beta), where the claim gives 1.0. It gave:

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

layout/betaref.tcl draws the cell in Magic from the sizing file with the kit's device generators. From bottom to top, all inside one p+ guard ring:

- The resistor row: Rb and Rs segments interdigitated in the order that the sizing file gives (resistor_order), with a dummy segment at each end. Segment k of a resistor joins its node k-1 to node k, so series chains come out in the order of appearance. R1 and R2 join the same row later by adding their names to the order and their end nets to the generator's table of resistor ends.
- The NMOS block: beta + 1 sites on the smallest odd-by-odd grid that holds them, M3 at the centre, M4 units in point-symmetric pairs nearest the centre first, and dummies on the free sites and in one ring around the grid (7 by 7 units for beta = 24, 5 by 5 for beta = 8). Mbn sits in a column of its own to the right, since it is not part of the matched group. Dummies have gate, drain and source on VSS.
- The PMOS block in one n-well with an n+ ring tied to VDD. M1 and M2 are each split into two halves of W/2, placed crossed over two rows (M1 M2 over M2 M1), so the pair is common-centroid. The cascodes and Mbp sit above them, and a row of end dummies (all terminals on VDD) closes the block at the top and at the bottom. A single row of L = 20 um devices would have been far wider than the NMOS array, which is why the block has two columns.

Shared nets run on metal3 spines at the right-hand side, and every net of the table above is labelled there, VDD and VSS as ports. Magic's full rules hold every diffusion within 15 um of a tap, so p+ tap strips on li run along each NMOS routing channel into the guard ring, and n+ strips cross the PMOS well.

The first-cut cell measures 67.04 by 195.45 um in Magic's bounding box. signoff reports betaref.area_um2 = 13200 from the GDS box, which includes the implants past the ring (run: `make test`, signoff run of betaref).

The guard-ring check (layout/check_ring.py, `make ringcheck`) reads the GDS of the same build and fails with a message containing "guard ring" when the p+ ring is missing or open, does not enclose every transistor gate and resistor body, or is not connected to the VSS label of the top cell. It is also the command of the planted fault guard_ring_deleted, which removes the ring from the layout script. Every device must lie in one hole of the ring's tap polygon, so a device's own tap ring must keep a gap to the guard ring: one that touches it merges with it, and the check then counts its devices as outside, even when it touches from inside.

The same generator was run with tests/cases/sizing_beta8.tcl (beta = 8): Magic's full DRC found no error, and signoff's drc and lvs passed on it with a throw-away configuration and the schematic netlist cut to 8 M4 units. tests/layout_errors.test repeats that build and checks that bad sizing files stop the script with a message.

Sign-off state
--------------

`make test` runs `signoff run signoff/betaref.toml` on what it has just built. drc, lvs, pex, lef, rebuilt, lock and faults pass. The spec check is open: supply_current is met at every corner and temperature (at most 1.37 uA against 5 uA), and every other binding row waits for a part or a bench that is not built yet, each with its row on signoff/pending. The three stretch rows core_i1, core_vgs3 and core_vrs of the project's configuration record the core figures at tt with no limit.
