* betaref operating point: VREF, supply current, PTAT current in Rs, Vgs of M3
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

* Rs replica
* The current in Rs cannot be probed in the extracted cell, so we copy its voltage onto a replica
* of the same segments. res_xhigh_po depends on its terminal voltages, so the replica sees the same ones.
Erep rep VSS xdut.vrs VSS 1
Vrep rep rep_0 0
XRR_1 rep_0 rep_1 VSS sky130_fd_pr__res_xhigh_po_0p69 L=35
XRR_2 rep_1 rep_2 VSS sky130_fd_pr__res_xhigh_po_0p69 L=35
XRR_3 rep_2 rep_3 VSS sky130_fd_pr__res_xhigh_po_0p69 L=35
XRR_4 rep_3 rep_4 VSS sky130_fd_pr__res_xhigh_po_0p69 L=35
XRR_5 rep_4 rep_5 VSS sky130_fd_pr__res_xhigh_po_0p69 L=35
XRR_6 rep_5 rep_6 VSS sky130_fd_pr__res_xhigh_po_0p69 L=35
XRR_7 rep_6 rep_7 VSS sky130_fd_pr__res_xhigh_po_0p69 L=35
XRR_8 rep_7 rep_8 VSS sky130_fd_pr__res_xhigh_po_0p69 L=35
XRR_9 rep_8 rep_9 VSS sky130_fd_pr__res_xhigh_po_0p69 L=35
XRR_10 rep_9 rep_10 VSS sky130_fd_pr__res_xhigh_po_0p69 L=35
XRR_11 rep_10 VSS VSS sky130_fd_pr__res_xhigh_po_0p69 L=35

* running state
* A guess on the conducting side keeps the operating point away from the zero-current solution,
* so the figures do not depend on the start-up circuit.
.nodeset v(xdut.vgn)=0.75 v(xdut.vgp)={vdd-1.2} v(xdut.vcp)={vdd-1.6} v(xdut.vrs)=0.12
+ v(xdut.vout)={vdd-1.2} v(xdut.vr1)=0.75 v(xdut.vtb)=0.7
+ v(xdut.vsu)=0 v(xdut.vsc)=0

.include trim_step.ctl

.control
op
let vref_v = v(vref)
let idd_ua = abs(i(vdd)) * 1e6
let i1_ua = abs(i(vrep)) * 1e6
let vgs3_v = v(xdut.vgn)
let vrs_mv = v(xdut.vrs) * 1e3
print vref_v idd_ua i1_ua vgs3_v vrs_mv
.endc
.end
