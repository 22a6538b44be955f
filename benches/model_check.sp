* betaref and its model side by side: VREF at three trim codes, the supply current and the start from a supply ramp
.param vdd=3.3
.param trim_code=0

* The supply's DC value gives the operating points, and its ramp from 0 V in 1 us drives the
* transient, whose initial point has every node at 0 V.
Vdd VDD 0 dc {vdd} pwl(0 0 1u {vdd})
Etrim3 trim3 0 VDD 0 {floor(trim_code / 8) - 2 * floor(trim_code / 16)}
Etrim2 trim2 0 VDD 0 {floor(trim_code / 4) - 2 * floor(trim_code / 8)}
Etrim1 trim1 0 VDD 0 {floor(trim_code / 2) - 2 * floor(trim_code / 4)}
Etrim0 trim0 0 VDD 0 {trim_code - 2 * floor(trim_code / 2)}
Xdut VDD 0 VREF trim3 trim2 trim1 trim0 betaref

* as in the startup bench
.options method=gear
.options rshunt=1e14

.include ../designs/betaref/trim_rule.ctl

.control
* VREF near both ends of the code range, at codes whose bits are no palindrome, so that the bits'
* order counts
alterparam trim_code = 1
reset
op
let vref_now = v(vref)
set vref_code1 = $&vref_now
alterparam trim_code = 14
reset
op
let vref_now = v(vref)
set vref_code14 = $&vref_now

* the typical code: operating point, then the start
alterparam trim_code = $&trim_typical
reset
op
let vfinal = v(vref)
let ifinal = abs(i(vdd))
set final_plot = $curplot
tran 2u 200u
let vfinal = {$final_plot}.vfinal
let error = abs(v(vref) / vfinal - 1)
let last = length(time) - 1
let settle_us = 200 * 10
if error[last] lt 0.01
  meas tran settle when error=0.01 cross=last
  let settle_us = settle * 1e6
end
let vref_v = vfinal
let idd_ua = {$final_plot}.ifinal * 1e6
echo vref_code1_v = $vref_code1
echo vref_code14_v = $vref_code14
print vref_v idd_ua settle_us
.endc
.end
