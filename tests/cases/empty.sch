v {xschem version=3.4.7 file_version=1.2
* betaref with its ports and no device, for the netlist step's empty-subcircuit test
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 -120 0 0 {name=p1 lab=VDD}
C {iopin.sym} 120 -120 0 0 {name=p2 lab=VSS}
