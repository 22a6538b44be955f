* betaref core three ways at tt, 3.3 V, 27 C: drop across Rs with M4's body at VSS, at its source, and with Rs of 20 segments
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27

* cores.spice holds the three subcircuits and the unit counts, written by tests/rs_drop.test from aroset's netlists
.include cores.spice
.csparam beta={m4_units/m3_units}

Vdd VDD 0 3.3
Xcommitted VDD 0 core_committed
Xbody VDD 0 core_body
Xrs20 VDD 0 core_rs20

* no start-up circuit yet, so each copy starts near its own running state
.nodeset v(xcommitted.vgn)=0.77 v(xcommitted.vgp)=2.0 v(xcommitted.vcp)=1.5 v(xcommitted.vrs)=0.12
.nodeset v(xbody.vgn)=0.79 v(xbody.vgp)=2.0 v(xbody.vcp)=1.3 v(xbody.vrs)=0.18
.nodeset v(xrs20.vgn)=0.70 v(xrs20.vgp)=2.2 v(xrs20.vcp)=2.0 v(xrs20.vrs)=0.12

.control
op
let vt_ln_beta_mv = boltz * (27 + 273.15) / echarge * ln(beta) * 1e3
let committed_vrs_mv = v(xcommitted.vrs) * 1e3
let body_vrs_mv = v(xbody.vrs) * 1e3
let rs20_vrs_mv = v(xrs20.vrs) * 1e3
print vt_ln_beta_mv committed_vrs_mv body_vrs_mv rs20_vrs_mv
.endc
.end
