* betaref output noise: VREF from 0.1 to 10 kHz after the trim step
.param vdd=3.3
.param trim_code=0

* the noise analysis needs an AC input, and the supply is the one input the part has
Vdd VDD 0 {vdd} ac 1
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

* ngspice sums the devices' noise powers and prints the root. The kit gives a fully-on
* nfet_g5v0d10v5 (the trim switches) negative thermal noise, so a density that is not above zero,
* or not a number, voids the run: the error line stops signoff from taking vn_uv.
.control
op
let vref_v = v(vref)
print vref_v
noise v(vref) vdd dec 20 100 10k
setplot noise1
let density = onoise_spectrum
let positive = density gt 0
if vecmin(positive) < 1
  echo "Error: the noise density of VREF is not above zero at every frequency"
  quit 1
end
let vn_min_nv = vecmin(density) * 1e9
let vn_1k_nv = density[20] * 1e9
let vn_1k_hz = frequency[20]
print vn_min_nv vn_1k_nv vn_1k_hz
setplot noise2
let vn_uv = onoise_total * 1e6
print vn_uv
.endc
.end
