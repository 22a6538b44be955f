* betaref operating point: supply current, PTAT current in Rs, Vgs of M3
.param vdd=3.3

Vdd VDD 0 {vdd}
Vss VSS 0 0
Xdut VDD VSS betaref

* Rs replica
* The current in Rs cannot be probed in the extracted cell, so we copy its voltage onto a replica
* of the same segments. res_xhigh_po depends on its terminal voltages, so the replica sees the same ones.
Erep rep VSS xdut.vrs VSS 1
Vrep rep rep_0 0
XRR_1 rep_0 rep_1 VSS sky130_fd_pr__res_xhigh_po_0p69 L=35
XRR_2 rep_1 rep_2 VSS sky130_fd_pr__res_xhigh_po_0p69 L=35
XRR_3 rep_2 rep_3 VSS sky130_fd_pr__res_xhigh_po_0p69 L=35
XRR_4 rep_3 rep_4 VSS sky130_fd_pr__res_xhigh_po_0p69 L=35
XRR_5 rep_4 VSS VSS sky130_fd_pr__res_xhigh_po_0p69 L=35

* no start-up circuit yet
.nodeset v(xdut.vgn)=0.7 v(xdut.vgp)={vdd-1.1} v(xdut.vcp)={vdd-1.5} v(xdut.vrs)=0.08

.control
op
let idd_ua = abs(i(vdd)) * 1e6
let i1_ua = abs(i(vrep)) * 1e6
let vgs3_v = v(xdut.vgn)
let vrs_mv = v(xdut.vrs) * 1e3
print idd_ua i1_ua vgs3_v vrs_mv
.endc
.end
