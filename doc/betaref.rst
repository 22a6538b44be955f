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

A second reading of the plan claimed that with M4's body at VSS the drop across Rs is VT ln(beta), 82 mV at 27 C, not n VT ln(beta). In the EKV model that holds in weak inversion, because the source of M4 moves against a fixed body and the slope factor n is itself the body-effect factor. The simulation of this core does not show it: the drop is 122.3 mV, 1.49 times VT ln(beta), and it stays there when M3 is pushed deeper into weak inversion. Three single ngspice runs on scratch copies of the same decks (not kept in the repository) gave:

.. list-table::
   :header-rows: 1

   * - Case
     - V(Rs) (mV)
     - Over VT ln(beta)
   * - committed core, M4 body at VSS
     - 122.3
     - 1.49
   * - M4 body tied to its source
     - 177.9
     - 2.16
   * - Rs of 20 segments (I1 = 56 nA)
     - 123.9
     - 1.51

In the kit's BSIM model the subthreshold slope and the body effect are separate parameters, so the EKV identity that the claim rests on need not hold, and it does not here. We did not take the two apart further. The drop and its temperature slope are therefore taken from a simulated M3/M4 pair when R1/Rs is solved, as the architecture says, and not from either formula.
