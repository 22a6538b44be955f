* Reference netlist of the betaref core at the first-cut sizing (M4 24 units, Mbn 2 units, Rs 5 and Rb 6 segments)
.subckt betaref VDD VSS
XM3 vgn vgn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=5 nf=1
XM4_1 vgp vgn vrs VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=5 nf=1
XM4_2 vgp vgn vrs VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=5 nf=1
XM4_3 vgp vgn vrs VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=5 nf=1
XM4_4 vgp vgn vrs VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=5 nf=1
XM4_5 vgp vgn vrs VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=5 nf=1
XM4_6 vgp vgn vrs VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=5 nf=1
XM4_7 vgp vgn vrs VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=5 nf=1
XM4_8 vgp vgn vrs VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=5 nf=1
XM4_9 vgp vgn vrs VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=5 nf=1
XM4_10 vgp vgn vrs VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=5 nf=1
XM4_11 vgp vgn vrs VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=5 nf=1
XM4_12 vgp vgn vrs VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=5 nf=1
XM4_13 vgp vgn vrs VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=5 nf=1
XM4_14 vgp vgn vrs VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=5 nf=1
XM4_15 vgp vgn vrs VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=5 nf=1
XM4_16 vgp vgn vrs VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=5 nf=1
XM4_17 vgp vgn vrs VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=5 nf=1
XM4_18 vgp vgn vrs VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=5 nf=1
XM4_19 vgp vgn vrs VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=5 nf=1
XM4_20 vgp vgn vrs VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=5 nf=1
XM4_21 vgp vgn vrs VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=5 nf=1
XM4_22 vgp vgn vrs VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=5 nf=1
XM4_23 vgp vgn vrs VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=5 nf=1
XM4_24 vgp vgn vrs VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=5 nf=1
XMBN_1 vcp vgn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=5 nf=1
XMBN_2 vcp vgn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=10 L=5 nf=1
XRS_1 vrs rs_1 VSS sky130_fd_pr__res_xhigh_po_0p69 L=35
XRS_2 rs_1 rs_2 VSS sky130_fd_pr__res_xhigh_po_0p69 L=35
XRS_3 rs_2 rs_3 VSS sky130_fd_pr__res_xhigh_po_0p69 L=35
XRS_4 rs_3 rs_4 VSS sky130_fd_pr__res_xhigh_po_0p69 L=35
XRS_5 rs_4 VSS VSS sky130_fd_pr__res_xhigh_po_0p69 L=35
XM1 vm1 vgp VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=4 L=20 nf=1
XM1C vgn vcp vm1 VDD sky130_fd_pr__pfet_g5v0d10v5 W=4 L=4 nf=1
XM2 vm2 vgp VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=4 L=20 nf=1
XM2C vgp vcp vm2 VDD sky130_fd_pr__pfet_g5v0d10v5 W=4 L=4 nf=1
XRB_1 VDD rb_1 VSS sky130_fd_pr__res_xhigh_po_0p69 L=35
XRB_2 rb_1 rb_2 VSS sky130_fd_pr__res_xhigh_po_0p69 L=35
XRB_3 rb_2 rb_3 VSS sky130_fd_pr__res_xhigh_po_0p69 L=35
XRB_4 rb_3 rb_4 VSS sky130_fd_pr__res_xhigh_po_0p69 L=35
XRB_5 rb_4 rb_5 VSS sky130_fd_pr__res_xhigh_po_0p69 L=35
XRB_6 rb_5 vrb VSS sky130_fd_pr__res_xhigh_po_0p69 L=35
XMBP vcp vcp vrb VDD sky130_fd_pr__pfet_g5v0d10v5 W=4 L=20 nf=1
.ends
