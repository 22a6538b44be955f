* betaref op-amp offset in the loop: the top of R1 minus the gate of M3, after the trim step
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

* The loop holds vr1 on vgn, so what is left between them is the op-amp's input offset. A loop that
* does not regulate shows up here as tens of mV, which the row fails.
.control
op
let vos_mv = (v(xdut.vr1) - v(xdut.vgn)) * 1e3
let vout_v = v(xdut.vout)
print vos_mv vout_v
.endc
.end
