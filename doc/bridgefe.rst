bridgefe: rules for the bridge front end
========================================

bridgefe takes VREF from betaref, drives the bridge excitation EXC = 2 x VREF, and amplifies INP - INN by 20 around REF. Nothing of it is built yet, and every row of its specification stands on signoff/pending. The architecture describes the block. The two rules below come from the second reading of the architecture and bind its design as well.

Bias and start-up
-----------------

bridgefe's amplifiers need bias current, but its ports bring in only VREF, a node of a few MOhm, and betaref exports no current. bridgefe therefore has a bias generator of its own. A self-biased generator has a zero-current state, so it gets a start-up circuit, and the bench excite_step starts from a VDD ramp from zero with betaref driving VREF. When EXC does not settle, the bench prints a failing figure rather than a value from a DC operating point.

The REF input
-------------

REF is a high-impedance input, buffered inside bridgefe, and the buffer's current counts in the 60 uA of the supply_current row. A difference stage that feeds REF straight into a matched resistor would turn a user's source resistance into a resistor mismatch (10 kOhm against 400 kOhm is 2.5 %, and CMRR falls to about 60 dB), and tied to VREF it would load the reference. The diff benches therefore drive REF through a stated source resistance, never from an ideal source alone.
