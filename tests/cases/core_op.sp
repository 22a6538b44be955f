* betaref core at tt, 3.3 V, 27 C: I1 and Rs for the hand check, through the op bench
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27

* betaref.spice is the netlist from aroset netlist, op.sp a copy of the op bench
.include betaref.spice
.include op.sp
.param vdd=3.3
.end
