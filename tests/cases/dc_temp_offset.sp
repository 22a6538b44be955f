* Vgs of a diode at 220 nA, tt: a dc temp sweep against an op at each temperature
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
XA d d 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=10 L=5 nf=1
I1 0 d 220n
.control
dc temp -40 125 5
let swept_m35 = v(d)[1]
let swept_125 = v(d)[33]
print swept_m35 swept_125
option temp = -35
op
let op_m35 = v(d)
print op_m35
option temp = 125
op
let op_125 = v(d)
print op_125
.endc
.end
