v {xschem version=3.4.7 file_version=1.2
* betaref with one device whose symbol the kit lacks, for the netlist step's missing-symbol test
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 -120 0 0 {name=p1 lab=VDD}
C {iopin.sym} 120 -120 0 0 {name=p2 lab=VSS}
C {sky130_fd_pr/nfet_g9v9.sym} 40 0 0 0 {name=M3 L=5 W=10 nf=1 mult=1 model=nfet_g9v9 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 240 0 0 0 {name=M4 L=5 W=10 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 260 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 220 0 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} 260 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 260 0 0 1 {name=l4 lab=VSS}
