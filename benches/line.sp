* betaref line sensitivity: VREF at 2.7 and 3.6 V after the trim step at the corner's supply
.param vdd=3.3
.param trim_code=0

Vdd VDD 0 {vdd}
Vss VSS 0 0
* TRIM[3:0] from the code, each bit tied to VDD or VSS
Vtrim3 trim3 0 {vdd * (floor(trim_code / 8) - 2 * floor(trim_code / 16))}
Vtrim2 trim2 0 {vdd * (floor(trim_code / 4) - 2 * floor(trim_code / 8))}
Vtrim1 trim1 0 {vdd * (floor(trim_code / 2) - 2 * floor(trim_code / 4))}
Vtrim0 trim0 0 {vdd * (trim_code - 2 * floor(trim_code / 2))}
Xdut VDD VSS VREF trim3 trim2 trim1 trim0 betaref

* running state, as in the op bench
.nodeset v(xdut.vgn)=0.75 v(xdut.vgp)={vdd-1.2} v(xdut.vcp)={vdd-1.6} v(xdut.vrs)=0.12
+ v(xdut.vout)={vdd-1.2} v(xdut.vr1)=0.75 v(xdut.vtb)=0.7
+ v(xdut.vsu)=0 v(xdut.vsc)=0

.include trim_step.ctl

* The supply moves through the parameter, so the TRIM bits that are tied high follow it as they do on chip.
* Each op makes a plot of its own, so VREF is carried from one to the next in a variable.
.control
alterparam vdd = 3.3
reset
op
let line_vref = v(vref)
set line_mid = "$&line_vref"
alterparam vdd = 2.7
reset
op
let line_vref = v(vref)
set line_low = "$&line_vref"
alterparam vdd = 3.6
reset
op
let line_low_v = $line_low
let line_mid_v = $line_mid
let line_high_v = v(vref)
let line_slope_mv_per_v = (line_high_v - line_low_v) / 0.9 * 1e3
let sensitivity_pct_per_v = abs(line_high_v - line_low_v) / line_mid_v / 0.9 * 100
print line_low_v line_mid_v line_high_v line_slope_mv_per_v sensitivity_pct_per_v
.endc
.end
