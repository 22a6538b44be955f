* betaref core at tt with an ideal CTAT converter and an ideal output sum, -40 to 125 C, against the kit solve
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.option seed=1 reltol=1e-6 vntol=1e-9 abstol=1e-16
.param vdd=3.3

* betaref.spice is the block from aroset netlist. crosscheck.spice, written by tests/solve_kit.test,
* holds alpha1, alpha2, R2, R1 at three ratios (r1_low, r1_mid, r1_high) and the Rs replica segments.
* trim_rule.ctl is the design's trim rule, copied in by the test.
.include betaref.spice
.include crosscheck.spice
.param trim_code=0

Vdd VDD 0 {vdd}
Vss VSS 0 0
Xdut VDD VSS vref_block trim3 trim2 trim1 trim0 betaref

* TRIM[3:0] at the typical code
Vtrim3 trim3 0 {vdd * (floor(trim_code / 8) - 2 * floor(trim_code / 16))}
Vtrim2 trim2 0 {vdd * (floor(trim_code / 4) - 2 * floor(trim_code / 8))}
Vtrim1 trim1 0 {vdd * (floor(trim_code / 2) - 2 * floor(trim_code / 4))}
Vtrim0 trim0 0 {vdd * (trim_code - 2 * floor(trim_code / 2))}

* Rs replica, as in benches/op.sp, for a current that follows I1
Erep rep VSS xdut.vrs VSS 1
Vrep rep rep_0 0

* VREF = R2 (alpha1 I1 + alpha2 Vgs3 / R1), with ideal elements outside the block
Gctat_low 0 vref_low xdut.vgn VSS {alpha2 / r1_low}
Fptat_low 0 vref_low Vrep {alpha1}
R2_low vref_low 0 {r2}
Gctat_mid 0 vref_mid xdut.vgn VSS {alpha2 / r1_mid}
Fptat_mid 0 vref_mid Vrep {alpha1}
R2_mid vref_mid 0 {r2}
Gctat_high 0 vref_high xdut.vgn VSS {alpha2 / r1_high}
Fptat_high 0 vref_high Vrep {alpha1}
R2_high vref_high 0 {r2}

* running state, as in benches/op.sp
.nodeset v(xdut.vgn)=0.75 v(xdut.vgp)={vdd-1.2} v(xdut.vcp)={vdd-1.6} v(xdut.vrs)=0.12
+ v(xdut.vout)={vdd-1.2} v(xdut.vr1)=0.75 v(xdut.vtb)=0.7
+ v(xdut.vsu)=0 v(xdut.vsc)=0

.include trim_rule.ctl

.control
alterparam trim_code = $&trim_typical
reset
set numdgt=10
foreach t -40 -35 -30 -25 -20 -15 -10 -5 0 5 10 15 20 25 30 35 40 45 50 55 60 65 70 75 80 85 90 95 100 105 110 115 120 125
  option temp = $t
  op
  echo core_temperature $t
  let vref_low = v(vref_low)
  let vref_mid = v(vref_mid)
  let vref_high = v(vref_high)
  let vgs3 = v(xdut.vgn)
  let vrs = v(xdut.vrs)
  let i1 = i(vrep)
  print vref_low vref_mid vref_high vgs3 vrs i1
end
.endc
.end
