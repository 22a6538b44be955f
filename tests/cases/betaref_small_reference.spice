* betaref at the sizing of sizing_small.tcl, hand-written from the circuit of the betaref design note (section Circuit), not generated
* One line a device after xschem's expansion of vector names; MOS nodes D G S B, resistor nodes M P B.
.subckt betaref VDD VSS VREF TRIM[3] TRIM[2] TRIM[1] TRIM[0]

* core
XM3 vgn vgn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=10 nf=1
XM4[2] vgp vgn vrs VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=10 nf=1
XM4[1] vgp vgn vrs VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=10 nf=1
XRS[1] vrs rs[1] VSS sky130_fd_pr__res_xhigh_po_0p69 L=35
XRS[2] rs[1] rs[2] VSS sky130_fd_pr__res_xhigh_po_0p69 L=35
XRS[3] rs[2] VSS VSS sky130_fd_pr__res_xhigh_po_0p69 L=35
XMBN vcp vgn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=10 nf=1
XRB[1] VDD rb[1] VSS sky130_fd_pr__res_xhigh_po_0p69 L=35
XRB[2] rb[1] vrb VSS sky130_fd_pr__res_xhigh_po_0p69 L=35
XMBP vcp vcp vrb VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=20 nf=1
XRM1[1] VDD rm1[1] VSS sky130_fd_pr__res_xhigh_po_0p69 L=35
XRM1[2] rm1[1] s_m1 VSS sky130_fd_pr__res_xhigh_po_0p69 L=35
XM1 vm1 vgp s_m1 VDD sky130_fd_pr__pfet_g5v0d10v5 W=4 L=20 nf=1
XM1C vgn vcp vm1 VDD sky130_fd_pr__pfet_g5v0d10v5 W=4 L=4 nf=1
XRM2 VDD s_m2 VSS sky130_fd_pr__res_xhigh_po_0p69 L=35
XM2 vm2 vgp s_m2 VDD sky130_fd_pr__pfet_g5v0d10v5 W=4 L=20 nf=1
XM2C vgp vcp vm2 VDD sky130_fd_pr__pfet_g5v0d10v5 W=4 L=4 nf=1

* CTAT loop
XMA vda vr1 vtail VSS sky130_fd_pr__nfet_g5v0d10v5 W=12 L=5 nf=1
XMB vout vgn vtail VSS sky130_fd_pr__nfet_g5v0d10v5 W=12 L=5 nf=1
XMLA[1] la[1] vda VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=20 nf=1
XMLA[2] vda vda la[1] VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=20 nf=1
XMLB[1] lb[1] vda VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=20 nf=1
XMLB[2] vout vda lb[1] VDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=20 nf=1
XMTD[2] vtb vtb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=10 nf=1
XMTD[1] vtb vtb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=10 nf=1
XMT vtail vtb vtl VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=10 nf=1
XMTL vtl vgn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=10 nf=1
XRMCB VDD s_mcb VSS sky130_fd_pr__res_xhigh_po_0p69 L=35
XMCB vtb vout s_mcb VDD sky130_fd_pr__pfet_g5v0d10v5 W=4 L=20 nf=1
XRM5[1] VDD rm5[1] VSS sky130_fd_pr__res_xhigh_po_0p69 L=35
XRM5[2] rm5[1] s_m5 VSS sky130_fd_pr__res_xhigh_po_0p69 L=35
XM5 vm5 vout s_m5 VDD sky130_fd_pr__pfet_g5v0d10v5 W=4 L=20 nf=1
XM5C vr1 vcp vm5 VDD sky130_fd_pr__pfet_g5v0d10v5 W=4 L=4 nf=1
XR1[1] vr1 r1[1] VSS sky130_fd_pr__res_xhigh_po_0p69 L=35
XR1[2] r1[1] tr3 VSS sky130_fd_pr__res_xhigh_po_0p69 L=35
XRT3[1] tr3 rt3[1] VSS sky130_fd_pr__res_xhigh_po_0p69 L=35
XRT3[2] rt3[1] tr2 VSS sky130_fd_pr__res_xhigh_po_0p69 L=35
XMSW3 tr3 TRIM[3] tr2 VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 nf=1
XRT2 tr2 tr1 VSS sky130_fd_pr__res_xhigh_po_0p69 L=35
XMSW2 tr2 TRIM[2] tr1 VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 nf=1
XRT1[2] tr1 tr0 VSS sky130_fd_pr__res_xhigh_po_0p69 L=35
XRT1[1] tr1 tr0 VSS sky130_fd_pr__res_xhigh_po_0p69 L=35
XMSW1 tr1 TRIM[1] tr0 VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 nf=1
XRT0[4] tr0 VSS VSS sky130_fd_pr__res_xhigh_po_0p69 L=35
XRT0[3] tr0 VSS VSS sky130_fd_pr__res_xhigh_po_0p69 L=35
XRT0[2] tr0 VSS VSS sky130_fd_pr__res_xhigh_po_0p69 L=35
XRT0[1] tr0 VSS VSS sky130_fd_pr__res_xhigh_po_0p69 L=35
XMSW0 tr0 TRIM[0] VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 nf=1
XMCAP VDD vout VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=20 L=20 nf=1

* output stage
XRMP VDD s_mp VSS sky130_fd_pr__res_xhigh_po_0p69 L=35
XMP[2] vmp vgp s_mp VDD sky130_fd_pr__pfet_g5v0d10v5 W=4 L=20 nf=1
XMP[1] vmp vgp s_mp VDD sky130_fd_pr__pfet_g5v0d10v5 W=4 L=20 nf=1
XMPC[2] VREF vcp vmp VDD sky130_fd_pr__pfet_g5v0d10v5 W=4 L=4 nf=1
XMPC[1] VREF vcp vmp VDD sky130_fd_pr__pfet_g5v0d10v5 W=4 L=4 nf=1
XRMC VDD s_mc VSS sky130_fd_pr__res_xhigh_po_0p69 L=35
XMC vmc vout s_mc VDD sky130_fd_pr__pfet_g5v0d10v5 W=4 L=20 nf=1
XMCC VREF vcp vmc VDD sky130_fd_pr__pfet_g5v0d10v5 W=4 L=4 nf=1
XR2[1] VREF r2[1] VSS sky130_fd_pr__res_xhigh_po_0p69 L=35
XR2[2] r2[1] r2[2] VSS sky130_fd_pr__res_xhigh_po_0p69 L=35
XR2[3] r2[2] VSS VSS sky130_fd_pr__res_xhigh_po_0p69 L=35

* start-up
XMPA[1] pa[1] vgn VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 nf=1
XMPA[2] pa_b vgn pa[1] VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 nf=1
XMDA vsc vsc pa_b VDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=1 nf=1
XCCA VDD vsc VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=4 L=4 nf=1
XMPB[1] pb[1] vtb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 nf=1
XMPB[2] pb_b vtb pb[1] VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 nf=1
XMDB vsu vsu pb_b VDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=1 nf=1
XCCB VDD vsu VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=2 L=2 nf=1
XMSC vsc vgn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=2 nf=1
XMK2 vcp vsc VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=20 nf=1
XMK3 vgp vsc VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=2 nf=1
XMSN vsu vr1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=10 nf=1
XMPASS vout vsu vry VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=1 nf=1
XMGATE vry vgp vrx VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=1 nf=1
XMRN vrx vgn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=10 nf=1
XMVD vda vsu vdx VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=1 nf=1
XMVDN vdx vgn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=10 nf=1
.ends
