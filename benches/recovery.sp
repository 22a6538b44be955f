* betaref brown-out recovery: VDD dips to 1.5 V for 20 us while the block runs
.param vdd=3.3
.param trim_code=0

* supply dip
.param dip_start=20u dip_fall=1u dip_hold=20u dip_rise=1u dip_low=1.5 after=200u
.param dip_back={dip_start + dip_fall + dip_hold + dip_rise}
.csparam dip_start={dip_start}
.csparam dip_back={dip_back}
.csparam after={after}

* Xop holds the operating point for the final value, Xdip runs at full supply and sees the dip.
Vop vop 0 {vdd}
Xop vop 0 vref_op op_trim3 op_trim2 op_trim1 op_trim0 betaref
Vdip vdip 0 pwl(0 {vdd} {dip_start} {vdd} {dip_start + dip_fall} {dip_low}
+ {dip_back - dip_rise} {dip_low} {dip_back} {vdd})
Xdip vdip 0 vref_dip dip_trim3 dip_trim2 dip_trim1 dip_trim0 betaref

* TRIM[3:0] at the typical code
* Each bit follows its own instance's supply, so the tied-high bits of Xdip dip with vdip.
Eop_trim3 op_trim3 0 vop 0 {floor(trim_code / 8) - 2 * floor(trim_code / 16)}
Eop_trim2 op_trim2 0 vop 0 {floor(trim_code / 4) - 2 * floor(trim_code / 8)}
Eop_trim1 op_trim1 0 vop 0 {floor(trim_code / 2) - 2 * floor(trim_code / 4)}
Eop_trim0 op_trim0 0 vop 0 {trim_code - 2 * floor(trim_code / 2)}
Edip_trim3 dip_trim3 0 vdip 0 {floor(trim_code / 8) - 2 * floor(trim_code / 16)}
Edip_trim2 dip_trim2 0 vdip 0 {floor(trim_code / 4) - 2 * floor(trim_code / 8)}
Edip_trim1 dip_trim1 0 vdip 0 {floor(trim_code / 2) - 2 * floor(trim_code / 4)}
Edip_trim0 dip_trim0 0 vdip 0 {trim_code - 2 * floor(trim_code / 2)}

* running state of both instances
.nodeset v(xop.vgn)=0.75 v(xop.vgp)={vdd-1.2} v(xop.vcp)={vdd-1.6} v(xop.vrs)=0.12
+ v(xop.vout)={vdd-1.2} v(xop.vr1)=0.75 v(xop.vtb)=0.7
+ v(xop.vsu)=0 v(xop.vsc)=0
.nodeset v(xdip.vgn)=0.75 v(xdip.vgp)={vdd-1.2} v(xdip.vcp)={vdd-1.6} v(xdip.vrs)=0.12
+ v(xdip.vout)={vdd-1.2} v(xdip.vr1)=0.75 v(xdip.vtb)=0.7
+ v(xdip.vsu)=0 v(xdip.vsc)=0

.option noinit
.options method=gear
.options rshunt=1e14

.include ../designs/betaref/trim_rule.ctl

.control
alterparam trim_code = $&trim_typical
reset
let stop = dip_back + after
* At tt a step of 0.25 us moved recovery_us by under 0.5 % from this one.
tran 0.5u $&stop
let never_us = after * 1e6 * 10
let vfinal = v(vref_op)[0]

* running state before the dip
let before = dip_start - 1u
meas tran op_vr1 find v(xop.vr1) at=$&before
meas tran op_vgn find v(xop.vgn) at=$&before
meas tran op_vrs find v(xop.vrs) at=$&before
meas tran dip_vr1 find v(xdip.vr1) at=$&before
meas tran dip_vgn find v(xdip.vgn) at=$&before
meas tran dip_vrs find v(xdip.vrs) at=$&before
let op_running = abs(op_vr1 - op_vgn) lt 10m and op_vrs gt 50m
let dip_running = abs(dip_vr1 - dip_vgn) lt 10m and dip_vrs gt 50m

* last entry into the 1 % band
* The crossing is looked up only when the run ends inside the band and some sample lies outside,
* so the measure cannot fail. A block that never left the band recovers at once.
let vref_error = abs(v(vref_dip) / vfinal - 1)
let last = length(time) - 1
let recovery_us = never_us
if op_running and dip_running
  if vref_error[last] lt 0.01
    let recovery_us = 0
    if vecmax((vref_error ge 0.01) * time) gt dip_back
      meas tran entry when vref_error=0.01 cross=last
      let recovery_us = (entry - dip_back) * 1e6
    end
  else
    echo recovery: VREF is still outside 1 % of its operating point at the end
  end
else
  echo recovery: the block was not running before the dip
end

print recovery_us
.endc
.end
