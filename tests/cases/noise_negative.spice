* A stand-in for betaref whose only noise at VREF is a fully-on nfet_g5v0d10v5, which the kit gives
* negative thermal noise. The supply current suits the trim step, and the nets of the bench's
* .nodeset are tied off.
.subckt betaref VDD VSS VREF TRIM[3] TRIM[2] TRIM[1] TRIM[0]
XR VDD load VSS sky130_fd_pr__res_xhigh_po_0p69 L=35 mult=1 m=1
Rload load VSS 3Meg
XS VREF VDD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5
Rgn vgn VSS 1Meg
Rgp vgp VSS 1Meg
Rcp vcp VSS 1Meg
Rrs vrs VSS 1Meg
Rout vout VSS 1Meg
Rr1 vr1 VSS 1Meg
Rtb vtb VSS 1Meg
Rsu vsu VSS 1Meg
Rsc vsc VSS 1Meg
.ends betaref
