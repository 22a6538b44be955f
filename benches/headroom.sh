#!/usr/bin/env bash
# Drain-source spans of the core stacks at the supply and temperature extremes, on the schematic netlist.
# Run from the project root (make headroom); writes build/headroom/ and prints one line a corner.
set -euo pipefail
netlist=$PWD/build/netlist/betaref.spice
[ -f "$netlist" ] || { echo "headroom: no $netlist; run make netlist first" >&2; exit 1; }
rule=designs/betaref/trim_rule.ctl
[ -f "$rule" ] || { echo "headroom: no $rule" >&2; exit 1; }
typical=$(sed -n 's/^[[:space:]]*let trim_typical = \([0-9][0-9]*\)[[:space:]]*$/\1/p' "$rule")
[ -n "$typical" ] || { echo "headroom: $rule has no line \"let trim_typical = N\"" >&2; exit 1; }
mkdir -p build/headroom
cd build/headroom
echo "set num_threads=1" > .spiceinit

for corner in "ss -40 2.7" "ss 125 2.7" "ff -40 3.6" "ff 125 3.6" "ff 125 2.7" "tt 27 3.3"; do
    set -- $corner
    deck=headroom_$1_$2_$3.sp
    cat > "$deck" <<DECK
* betaref core stack spans at $1, $2 C, $3 V
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice $1
.include $netlist
.temp $2
Vdd VDD 0 $3
Vss VSS 0 0
* TRIM[3:0] tied at the typical code $typical
Vtrim3 trim3 0 {$3 * $(( typical >> 3 & 1 ))}
Vtrim2 trim2 0 {$3 * $(( typical >> 2 & 1 ))}
Vtrim1 trim1 0 {$3 * $(( typical >> 1 & 1 ))}
Vtrim0 trim0 0 {$3 * $(( typical & 1 ))}
Xdut VDD VSS VREF trim3 trim2 trim1 trim0 betaref
.nodeset v(xdut.vgn)=0.7 v(xdut.vgp)={$3-1.1} v(xdut.vcp)={$3-1.5} v(xdut.vrs)=0.08
.control
op
print v(vdd)-v(xdut.vm2) v(xdut.vm2)-v(xdut.vgp) v(vdd)-v(xdut.vm1) v(xdut.vm1)-v(xdut.vgn) v(xdut.vgp)-v(xdut.vrs)
print @m.xdut.xm2.msky130_fd_pr__pfet_g5v0d10v5[vdsat] @m.xdut.xm2c.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
print v(xdut.s_m5)-v(xdut.vm5) @m.xdut.xm5.msky130_fd_pr__pfet_g5v0d10v5[vdsat] v(xdut.s_mc)-v(xdut.vmc) @m.xdut.xmc.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
.endc
.end
DECK
    ngspice -b "$deck" > "${deck%.sp}.out" 2>&1
    if grep -qi "error" "${deck%.sp}.out"; then
        echo "headroom: ngspice failed on $deck" >&2
        exit 1
    fi
    values=($(grep -E '^(v\(|@m)' "${deck%.sp}.out" | sed 's/.*= *//' | xargs printf '%.3f '))
    [ "${#values[@]}" -eq 11 ] || { echo "headroom: $deck printed ${#values[@]} of 11 figures" >&2; exit 1; }
    echo "$1 $2 C $3 V: spans M2 ${values[0]}, M2c ${values[1]}, M1 ${values[2]}, M1c ${values[3]}, M4 ${values[4]}; vdsat M2 ${values[5]}, M2c ${values[6]}; span and vdsat M5 ${values[7]} ${values[8]}, Mc ${values[9]} ${values[10]}"
done
