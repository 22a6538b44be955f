* betaref trim step: every bench that needs a trimmed part includes this file before its own .control section.
* The deck names its supply source Vdd and drives the TRIM ports from the parameter trim_code.
* The step sets the measuring code, takes the supply current at 27 C from a one-point temperature sweep,
* picks the code by the design's rule and applies it. The rule's constants are the design's, written by
* aroset size; the pick is benches/trim_pick.ctl. The rule is the same at every corner, sample and
* resistor case, and it sees no other temperature.
.include ../designs/betaref/trim_rule.ctl
.control
alterparam trim_code = $&trim_measure
reset
dc temp 27 27 1
let trim_idd_ua = abs(i(vdd)) * 1e6
.endc
.include trim_pick.ctl
.control
print trim_idd_ua trim_code
alterparam trim_code = $&trim_code
reset
.endc
