* betaref supply rejection: VREF against a 1 V AC source on VDD from 1 Hz to 1 MHz after the trim step
.param vdd=3.3
.param trim_code=0

Vdd VDD 0 {vdd} ac 1
Vss VSS 0 0
* TRIM[3:0] from the code, each bit tied to VDD or VSS
* A bit tied high carries the ripple as well, as it does on chip and in the line bench.
Vtrim3 trim3 0 {vdd * (floor(trim_code / 8) - 2 * floor(trim_code / 16))} ac {floor(trim_code / 8) - 2 * floor(trim_code / 16)}
Vtrim2 trim2 0 {vdd * (floor(trim_code / 4) - 2 * floor(trim_code / 8))} ac {floor(trim_code / 4) - 2 * floor(trim_code / 8)}
Vtrim1 trim1 0 {vdd * (floor(trim_code / 2) - 2 * floor(trim_code / 4))} ac {floor(trim_code / 2) - 2 * floor(trim_code / 4)}
Vtrim0 trim0 0 {vdd * (trim_code - 2 * floor(trim_code / 2))} ac {trim_code - 2 * floor(trim_code / 2)}
Xdut VDD VSS VREF trim3 trim2 trim1 trim0 betaref

* running state, as in the op bench
.nodeset v(xdut.vgn)=0.75 v(xdut.vgp)={vdd-1.2} v(xdut.vcp)={vdd-1.6} v(xdut.vrs)=0.12
+ v(xdut.vout)={vdd-1.2} v(xdut.vr1)=0.75 v(xdut.vtb)=0.7
+ v(xdut.vsu)=0 v(xdut.vsc)=0

.include trim_step.ctl

* A small-signal figure of a state with the loop open says nothing of the part, so in such a state the
* AC analysis is skipped and every figure reads 0 dB, which fails any bound. The AC analysis solves its
* own operating point from the same nodeset and so starts where op did. It also makes a plot of its
* own, so the operating point is carried into it in variables.
.control
op
let vref_v = v(vref)
let loop_error_mv = (v(xdut.vr1) - v(xdut.vgn)) * 1e3
let vrs_mv = v(xdut.vrs) * 1e3
let psrr_dc_db = 0
let psrr_10_db = 0
let psrr_1k_db = 0
let psrr_100k_db = 0

* in regulation: vr1 within 10 mV of vgn, over 50 mV across Rs
if abs(loop_error_mv) lt 10 and vrs_mv gt 50
  set psrr_vref = "$&vref_v"
  set psrr_error = "$&loop_error_mv"
  set psrr_vrs = "$&vrs_mv"
  ac dec 20 1 1meg
  let rejection_db = db(v(vdd)) - db(v(vref))
  * the curve for the datasheet's plot
  wrdata psrr_curve.txt rejection_db
  meas ac rejection_1_db find rejection_db at=1
  meas ac rejection_10_db find rejection_db at=10
  meas ac rejection_1k_db find rejection_db at=1k
  meas ac rejection_100k_db find rejection_db at=100k
  let psrr_dc_db = rejection_1_db
  let psrr_10_db = rejection_10_db
  let psrr_1k_db = rejection_1k_db
  let psrr_100k_db = rejection_100k_db
  let vref_v = $psrr_vref
  let loop_error_mv = $psrr_error
  let vrs_mv = $psrr_vrs
else
  echo "psrr: the loop is not in regulation at the operating point (vr1 - vgn $&loop_error_mv mV, Rs $&vrs_mv mV), so every figure reads 0 dB"
end
print vref_v loop_error_mv vrs_mv
print psrr_dc_db psrr_10_db psrr_1k_db psrr_100k_db
.endc
.end
