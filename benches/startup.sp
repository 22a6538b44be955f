* betaref start-up: from a supply ramp and from the forced zero-current state
.param vdd=3.3
.param trim_code=0

* Xramp sees VDD rise from 0 V with every node at 0 V, and Xzero starts at full supply from the
* zero-current state. VREF of both drives the 1 pF that the block is rated for.
Vramp vramp 0 pwl(0 0 1u {vdd})
Xramp vramp 0 vref_ramp ramp_trim3 ramp_trim2 ramp_trim1 ramp_trim0 betaref
Vdd vzero 0 {vdd}
Xzero vzero 0 vref_zero zero_trim3 zero_trim2 zero_trim1 zero_trim0 betaref
Cramp vref_ramp 0 1p
Czero vref_zero 0 1p

* TRIM[3:0] at the part's own code, which the trim step picks at 27 C
* Each bit follows its own instance's supply, so the tied-high bits of Xramp ramp with vramp.
Eramp_trim3 ramp_trim3 0 vramp 0 {floor(trim_code / 8) - 2 * floor(trim_code / 16)}
Eramp_trim2 ramp_trim2 0 vramp 0 {floor(trim_code / 4) - 2 * floor(trim_code / 8)}
Eramp_trim1 ramp_trim1 0 vramp 0 {floor(trim_code / 2) - 2 * floor(trim_code / 4)}
Eramp_trim0 ramp_trim0 0 vramp 0 {trim_code - 2 * floor(trim_code / 2)}
Ezero_trim3 zero_trim3 0 vzero 0 {floor(trim_code / 8) - 2 * floor(trim_code / 16)}
Ezero_trim2 zero_trim2 0 vzero 0 {floor(trim_code / 4) - 2 * floor(trim_code / 8)}
Ezero_trim1 zero_trim1 0 vzero 0 {floor(trim_code / 2) - 2 * floor(trim_code / 4)}
Ezero_trim0 zero_trim0 0 vzero 0 {trim_code - 2 * floor(trim_code / 2)}

* running state of Xzero, for the trim step and the final values
* Every net here is forced by .ic too, and .ic wins in the transient's initial solution, so these
* only steer the operating points before it.
.nodeset v(xzero.vgn)=0.75 v(xzero.vgp)={vdd-1.2} v(xzero.vcp)={vdd-1.6}
+ v(xzero.vout)={vdd-1.2} v(xzero.vr1)=0.75 v(xzero.vtb)=0.7

* zero-current state
* Only core and loop nets are forced, since the start-up's own nets go away or change name with the
* start-up. Without uic the initial solution holds these nets and solves the rest, so the start-up
* senses come up high at t = 0 and kick the core within nanoseconds. A misspelt net with a literal
* value only draws a warning, hence the check on the state below, and one with {vdd} stops ngspice
* with a syntax error.
.ic v(xzero.vgp)={vdd} v(xzero.vcp)={vdd} v(xzero.vout)={vdd} v(xzero.vda)={vdd}
.ic v(xzero.vgn)=0 v(xzero.vr1)=0 v(xzero.vtb)=0 v(xzero.vtail)=0

.option noinit

* Trapezoidal integration rings on the supply currents and moved idd_ratio by some 5 % with the
* time step, so we use gear.
.options method=gear
* 1e14 Ohm from every node to ground (10 fA at 1 V): without it a start at ss_hot_low_res, -40 C crawled
* for over 17 minutes, and one at 27 C ended at 351 uA in a state that is no solution
.options rshunt=1e14

.include trim_step.ctl

.control
* The final values come from an operating point before the transient. Taken from the transient's
* first point, they shared its gmin stepping for the forced state, and at ff_cold_high_res, -40 C on
* the schematic a copy held for them settled there at 1.9 mA with VREF above VDD.
op
let vfinal = v(vref_zero)
let ifinal = abs(i(vdd))
set final_plot = $curplot
tran 2u 200u
let vfinal = {$final_plot}.vfinal
let ifinal = {$final_plot}.ifinal
let never_us = 200 * 10

* forced state at t = 0
* It is read at the first point, the one that .ic sets, because the kick has moved it a few
* nanoseconds later.
let vdd_start = v(vzero)[0]
let vrs_start = v(xzero.vrs)[0]
let vgp_start = v(xzero.vgp)[0]
let vout_start = v(xzero.vout)[0]
print vdd_start vrs_start vgp_start vout_start
let forced = abs(vrs_start) lt 5e-3 and vgp_start gt vdd_start - 0.1 and vout_start gt vdd_start - 0.1

* settling of both starts
* The last crossing of the 1 % band is looked up only when the run ends inside it, so the measure cannot fail.
let ramp_error = abs(v(vref_ramp) / vfinal - 1)
let zero_error = abs(v(vref_zero) / vfinal - 1)
let last = length(time) - 1
let settle_us = never_us
if forced
  if ramp_error[last] lt 0.01 and zero_error[last] lt 0.01
    meas tran ramp_settle when ramp_error=0.01 cross=last
    meas tran zero_settle when zero_error=0.01 cross=last
    let settle_us = ramp_settle * 1e6
    if zero_settle gt ramp_settle
      let settle_us = zero_settle * 1e6
    end
  end
else
  echo startup: the zero-current state was not reached, so the start from it was not tested
end

* the waveforms for the datasheet's plot
set wr_singlescale
wrdata startup_wave.txt v(vref_ramp) v(vref_zero)

* supply current at 100 us
meas tran ramp_idd find i(vramp) at=100u
meas tran zero_idd find i(vdd) at=100u
let idd_ratio = abs(ramp_idd) / ifinal
if abs(zero_idd) lt abs(ramp_idd)
  let idd_ratio = abs(zero_idd) / ifinal
end

print settle_us idd_ratio
.endc
.end
