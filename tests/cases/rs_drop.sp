* betaref three ways at tt, 3.3 V, 27 C: drop across Rs with M4's body at VSS, at its source, and with Rs of 20 segments
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27

* cores.spice holds the three subcircuits and the unit counts, written by tests/rs_drop.test from aroset's netlists,
* and trim_rule.ctl is the design's trim rule, copied in by the test
.include cores.spice
.csparam beta={m4_units/m3_units}
.param trim_code=0

Vdd VDD 0 3.3
Xcommitted VDD 0 vref_committed trim3 trim2 trim1 trim0 core_committed
Xbody VDD 0 vref_body trim3 trim2 trim1 trim0 core_body
Xrs20 VDD 0 vref_rs20 trim3 trim2 trim1 trim0 core_rs20

* TRIM[3:0] at the typical code
Etrim3 trim3 0 VDD 0 {floor(trim_code / 8) - 2 * floor(trim_code / 16)}
Etrim2 trim2 0 VDD 0 {floor(trim_code / 4) - 2 * floor(trim_code / 8)}
Etrim1 trim1 0 VDD 0 {floor(trim_code / 2) - 2 * floor(trim_code / 4)}
Etrim0 trim0 0 VDD 0 {trim_code - 2 * floor(trim_code / 2)}

* running state
* Each copy starts on its conducting side, as in the op bench, so the figures do not depend on the start-up circuit.
.nodeset v(xcommitted.vgn)=0.75 v(xcommitted.vgp)=2.1 v(xcommitted.vcp)=1.7 v(xcommitted.vrs)=0.12
+ v(xcommitted.vout)=2.1 v(xcommitted.vr1)=0.75 v(xcommitted.vtb)=0.7
+ v(xcommitted.vsu)=0 v(xcommitted.vsc)=0
.nodeset v(xbody.vgn)=0.75 v(xbody.vgp)=2.1 v(xbody.vcp)=1.7 v(xbody.vrs)=0.18
+ v(xbody.vout)=2.1 v(xbody.vr1)=0.75 v(xbody.vtb)=0.7
+ v(xbody.vsu)=0 v(xbody.vsc)=0
.nodeset v(xrs20.vgn)=0.75 v(xrs20.vgp)=2.1 v(xrs20.vcp)=1.7 v(xrs20.vrs)=0.12
+ v(xrs20.vout)=2.1 v(xrs20.vr1)=0.75 v(xrs20.vtb)=0.7
+ v(xrs20.vsu)=0 v(xrs20.vsc)=0

.include trim_rule.ctl

.control
alterparam trim_code = $&trim_typical
reset
op
let vt_ln_beta_mv = boltz * (27 + 273.15) / echarge * ln(beta) * 1e3
let committed_vrs_mv = v(xcommitted.vrs) * 1e3
let body_vrs_mv = v(xbody.vrs) * 1e3
let rs20_vrs_mv = v(xrs20.vrs) * 1e3
print vt_ln_beta_mv committed_vrs_mv body_vrs_mv rs20_vrs_mv
.endc
.end
