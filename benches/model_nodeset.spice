* betaref running state for the operating point of Xdut, as in the op bench
.nodeset v(xdut.vgn)=0.75 v(xdut.vgp)={vdd-1.2} v(xdut.vcp)={vdd-1.6} v(xdut.vrs)=0.12
+ v(xdut.vout)={vdd-1.2} v(xdut.vr1)=0.75 v(xdut.vtb)=0.7
+ v(xdut.vsu)=0 v(xdut.vsc)=0
