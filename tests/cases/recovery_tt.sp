* betaref recovery bench at tt, 3.3 V, 27 C
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27

* betaref.spice is the schematic netlist, recovery.sp a copy of the recovery bench
.include betaref.spice
.include recovery.sp
.param vdd=3.3
.end
