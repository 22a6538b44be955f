* betaref CTAT loop, small closed-loop step on the op-amp input at tt, 3.3 V, 27 C
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27

* stepped.spice is the schematic netlist with a source Vstep in series with the op-amp input on vr1,
* and trim_rule.ctl is the design's trim rule, copied in by the test
.include stepped.spice
.param vdd=3.3
.param trim_code=0
Vdd VDD 0 {vdd}
Vss VSS 0 0
Xdut VDD VSS VREF trim3 trim2 trim1 trim0 betaref

* TRIM[3:0] at the typical code, as in the loop bench
Vtrim3 trim3 0 {vdd * (floor(trim_code / 8) - 2 * floor(trim_code / 16))}
Vtrim2 trim2 0 {vdd * (floor(trim_code / 4) - 2 * floor(trim_code / 8))}
Vtrim1 trim1 0 {vdd * (floor(trim_code / 2) - 2 * floor(trim_code / 4))}
Vtrim0 trim0 0 {vdd * (trim_code - 2 * floor(trim_code / 2))}

* running state
.nodeset v(xdut.vgn)=0.75 v(xdut.vgp)={vdd-1.2} v(xdut.vcp)={vdd-1.6} v(xdut.vrs)=0.12
+ v(xdut.vout)={vdd-1.2} v(xdut.vr1)=0.75 v(xdut.vtb)=0.7
+ v(xdut.vsu)=0 v(xdut.vsc)=0

* The response is 2 mV on a node at 0.75 V, so the default reltol would leave the peak to the step control.
.options method=gear reltol=1e-5
.option noinit

.include trim_rule.ctl

.control
alterparam trim_code = $&trim_typical
reset
tran 0.1u 120u
let size = abs(v(xdut.vr1) - v(xdut.vr1)[0])
meas tran step_peak_v max size from=10u to=120u
meas tran step_final_v find size at=120u
let step_overshoot = step_peak_v / step_final_v - 1
print step_overshoot
.endc
.end
