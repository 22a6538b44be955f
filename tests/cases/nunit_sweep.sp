* one nunit device swept through weak inversion: slope factor n from the largest gm/ID, tt, 27 C
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27

* nunit.spice holds the device XM1 d g 0 0, written from the sizing file's nunit
.include nunit.spice
Vgs g 0 0
Vds d 0 1

.control
dc Vgs 0 1.2 0.002
let id = abs(i(vds))
let gm_id = deriv(ln(id))
meas dc gm_id_max max gm_id
let vt = boltz * (27 + 273.15) / echarge
let n_slope = 1 / (vt * gm_id_max)
print vt gm_id_max n_slope
.endc
.end
