# a small sign-off configuration for the datasheet tests: two corners, the op bench, three rows
[[cell]]
name = "betaref"
layout = "build/layout/betaref.mag"
schematic = "build/netlist/betaref.spice"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 3.6
temp = 125
res = "low"
cap = "low"

[[bench]]
name = "op"
deck = "benches/op.sp"

[[spec]]
name = "supply_current"
figure = "op.idd_ua"
max = 5
unit = "uA"

[[spec]]
name = "core_vrs"
figure = "op.vrs_mv"
min = 50
unit = "mV"
stretch = true

[[spec]]
name = "vref"
figure = "op.vref_v"
unit = "V"
