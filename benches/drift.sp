* betaref drift: the trim step at 27 C, then the box method from -40 to 125 C in 5 C steps
.param vdd=3.3
.param trim_code=0
* 1e12 Ohm from every node to ground (1 pA at 1 V, below the junction leakage at 125 C): without it Newton
* fails at many steps of the sweep, and the gmin stepping that follows can overflow the kit's resistor
* expression or settle in a state with the loop open. At 1e14 Ohm the stated-coefficient sweep of the
* start-up with its pull-up gates on vtb settled at ff_cold_high_res in states with VREF above VDD
* (-30 and -20 C, every retry), which 1e12 Ohm does not.
.options rshunt=1e12

Vdd VDD 0 {vdd}
Vss VSS 0 0
* TRIM[3:0] from the code, each bit tied to VDD or VSS
Vtrim3 trim3 0 {vdd * (floor(trim_code / 8) - 2 * floor(trim_code / 16))}
Vtrim2 trim2 0 {vdd * (floor(trim_code / 4) - 2 * floor(trim_code / 8))}
Vtrim1 trim1 0 {vdd * (floor(trim_code / 2) - 2 * floor(trim_code / 4))}
Vtrim0 trim0 0 {vdd * (trim_code - 2 * floor(trim_code / 2))}
Xdut VDD VSS VREF trim3 trim2 trim1 trim0 betaref

* running state, as in the op bench
.nodeset v(xdut.vgn)=0.75 v(xdut.vgp)={vdd-1.2} v(xdut.vcp)={vdd-1.6} v(xdut.vrs)=0.12
+ v(xdut.vout)={vdd-1.2} v(xdut.vr1)=0.75 v(xdut.vtb)=0.7
+ v(xdut.vsu)=0 v(xdut.vsc)=0

.include trim_step.ctl

.include drift_sweep.ctl
.end
