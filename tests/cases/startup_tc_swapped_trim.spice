* betaref reduced to its Rs chain, with TRIM[2] ahead of TRIM[3] on the .subckt line
.subckt betaref VDD VSS VREF TRIM[2] TRIM[3] TRIM[1] TRIM[0]
X0 vgn vgn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=10
X1 vrs rs1 VSS sky130_fd_pr__res_xhigh_po_0p69 l=35
X2 rs1 VSS VSS
+ sky130_fd_pr__res_xhigh_po_0p69 l=35
X3 VREF TRIM[3] VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=1
X4 VREF TRIM[2] VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=1
X5 VREF TRIM[1] VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=1
X6 VREF TRIM[0] VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=1
C0 vrs VSS 1.2e-14
.ends
