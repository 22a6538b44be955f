* betaref operating point: VREF, supply current, PTAT current in Rs, Vgs of M3
.param vdd=3.3

Vdd VDD 0 {vdd}
Vss VSS 0 0
Xdut VDD VSS VREF betaref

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
XRR_11 rep_10 rep_11 VSS sky130_fd_pr__res_xhigh_po_0p69 L=35
XRR_12 rep_11 rep_12 VSS sky130_fd_pr__res_xhigh_po_0p69 L=35
XRR_13 rep_12 VSS VSS sky130_fd_pr__res_xhigh_po_0p69 L=35

* running state
* A guess on the conducting side keeps the operating point away from the zero-current solution,
* so the figures do not depend on the start-up circuit.
.nodeset v(xdut.vgn)=0.75 v(xdut.vgp)={vdd-1.2} v(xdut.vcp)={vdd-1.6} v(xdut.vrs)=0.12
+ v(xdut.vout)={vdd-1.2} v(xdut.vr1)=0.75 v(xdut.vtb)=0.7
+ v(xdut.vsu)=0 v(xdut.vsc)=0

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
