#!/usr/bin/env tclsh
# betaref output noise with the thermal noise of the res_xhigh_po bodies, which ngspice leaves out
# usage: tclsh benches/noise.tcl ?NETLIST?  (tt, 27 C and 3.3 V where SIGNOFF_HEADER and SIGNOFF_VDD are unset)

set bench noise
set cell betaref
set deck_path [file join [file dirname [file normalize [info script]]] noise.sp]
source [file join [file dirname [file normalize [info script]]] command_bench.tcl]

# The value of parameter NAME on a device line, or "" where the line has none
proc parameter {line name} {
    set pattern {\s}
    append pattern $name {\s*=\s*['\{]?([^\s'\{\}]+)}
    if {[regexp -nocase $pattern $line -> value]} {
        return $value
    }
    return ""
}

# The kit's res_xhigh_po body is a resistor whose value is an expression of its terminal voltages,
# and ngspice gives such a resistor no noise; only the two heads are noisy. Each body gets a Norton
# source of 4kT/R: a resistor of the body's value alone on a node of its own, whose open-circuit
# noise 4kTR drives a transconductance 1/R across the segment. Nothing of it flows at DC.
# The value is the kit's body at zero bias, sheet resistance times effective length over width.
proc body_noise {text} {
    set lines {}
    set count 0
    foreach line [split [string map [list "\n+" " "] $text] \n] {
        lappend lines $line
        set words [regexp -all -inline {\S+} $line]
        if {![string match -nocase x* [lindex $words 0]]} {
            continue
        }
        set model ""
        foreach word [lrange $words 1 end] {
            if {[string match *=* $word]} {
                break
            }
            set model $word
        }
        if {![regexp -nocase {^sky130_fd_pr__res_xhigh_po(?:_(\d+)p(\d+))?$} $model -> whole fraction]} {
            continue
        }
        set width [expr {$whole ne "" ? "$whole.$fraction" : [parameter $line w]}]
        set length [parameter $line l]
        foreach {name value} [list width $width length $length] {
            if {![string is double -strict $value] || $value <= 0} {
                fail "[lindex $words 0] ($model) has no number for its $name"
            }
        }
        # The kit's mult only scales the body's mismatch; m puts copies in parallel.
        set copies [parameter $line m]
        if {$copies eq ""} {
            set copies 1
        } elseif {![string is double -strict $copies] || $copies <= 0} {
            fail "[lindex $words 0] ($model) has m = $copies"
        }
        lassign [lrange $words 1 2] top bottom
        incr count
        set ohms "sw_sky130_fd_pr__res_xhigh_po_rs * ($length - 0.0592) / ($width - 0.056 + 2 * sw_polycd) / $copies"
        lappend lines "Rbody_noise$count body_noise$count 0 {$ohms}" \
            "Gbody_noise$count $top $bottom body_noise$count 0 {1 / ($ohms)}"
    }
    if {!$count} {
        fail "no res_xhigh_po segment in the netlist"
    }
    return [list [join $lines \n] $count]
}

# One run of the deck on NETLIST in FOLDER: the figures it printed as a dict
proc run {folder name header netlist vdd} {
    global deck_path
    write_text [file join $folder $name.sp] [join [list "* betaref output noise ($name)" $header ".include $netlist" {*}[deck_body $deck_path $vdd] ".end"] \n]\n
    write_text [file join $folder .spiceinit] "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"
    set output [run_ngspice $folder $name.sp $name.out]
    return [printed_figures $output {trim_code vref_v vn_min_nv vn_1k_nv vn_uv} [file join $folder $name.out]]
}

# settings

set options [settings $argv]
dict with options {}

# the two runs

set text [read_text $netlist]
if {![regexp -nocase -line "^\\s*\\.subckt\\s+$cell\\M" $text]} {
    fail "$netlist holds no .subckt $cell"
}
lassign [body_noise $text] noisy segments
write_text [file join $folder body_noise.spice] "* $netlist with a noise source across every res_xhigh_po body\n$noisy\n"
set kit [run $folder kit $header $netlist $vdd]
set all [run $folder body $header [file join $folder body_noise.spice] $vdd]

puts "noise: $segments res_xhigh_po bodies given thermal noise"
puts "trim_code = [expr {round([dict get $all trim_code])}]"
puts "vref_v = [dict get $all vref_v]"
puts "vn_kit_uv = [dict get $kit vn_uv]"
puts "vn_1k_kit_nv = [dict get $kit vn_1k_nv]"
foreach figure {vn_min_nv vn_1k_nv vn_uv} {
    puts "$figure = [dict get $all $figure]"
}
