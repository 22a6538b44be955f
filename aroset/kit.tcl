# The kit's xschem library: where it is, and what its symbols hold

namespace eval aroset::kit {}

proc aroset::kit::xschem_dir {kit where} {
    set folder [file join [root $kit $where] libs.tech xschem]
    if {![file isdirectory $folder]} {
        aroset::fail "$where: kit $kit has no xschem library ($folder)"
    }
    return $folder
}

# Symbol of a kit device, as a path and as the name that a schematic uses
proc aroset::kit::device_symbol {kit model where} {
    set folder [xschem_dir $kit $where]
    set name sky130_fd_pr/$model.sym
    set path [file join $folder $name]
    if {![regexp {^[A-Za-z0-9_]+$} $model] || ![file isfile $path]} {
        aroset::fail "$where: unknown device \"$model\" (kit $kit has no symbol $name)"
    }
    return [list $name $path]
}

# Type and pins of a symbol file: {type TYPE pins {NAME {X Y} ...} template TEXT}.
# Pins are kept in file order, which is the order xschem netlists them in.
proc aroset::kit::symbol_info {path} {
    set text [aroset::read_text $path]
    set type ""
    regexp {(?:^|\n)K \{(?:[^\n]*\s)?type=([^\s\}]+)} $text -> type
    set template ""
    regexp {template="([^"]*)"} $text -> template
    set pins {}
    foreach {all x1 y1 x2 y2 name} [regexp -all -inline \
            {(?:^|\n)B 5 (\S+) (\S+) (\S+) (\S+) \{[^\n]*?name=([^\s\}]+)} $text] {
        dict set pins $name [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
    }
    if {$type eq "" || [dict size $pins] == 0} {
        aroset::fail "$path: no type or no pins found in the symbol"
    }
    return [dict create type $type pins $pins template $template]
}

# Width in um that a resistor model is named for (res_xhigh_po_0p69 is 0.69 um wide), or ""
proc aroset::kit::named_width {model} {
    if {[regexp {_([0-9]+)p([0-9]+)$} $model -> whole fraction]} {
        return $whole.$fraction
    }
    return ""
}

# The kit's folder under PDK_ROOT; WHERE names what asked for it
proc aroset::kit::root {kit where} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        aroset::fail "$where: PDK_ROOT is not set, so kit $kit cannot be found"
    }
    set folder [file join $::env(PDK_ROOT) $kit]
    if {$kit eq "" || ![regexp {^[A-Za-z0-9_.-]+$} $kit] || ![file isdirectory $folder]} {
        aroset::fail "$where: unknown kit \"$kit\" (no folder $folder)"
    }
    return $folder
}

# The combined library, which signoff simulates with; the older libs.tech/ngspice bins differently
proc aroset::kit::library {kit where} {
    set path [file join [root $kit $where] libs.tech combined sky130.lib.spice]
    if {![file isfile $path]} {
        aroset::fail "$where: kit $kit has no combined library ($path)"
    }
    return $path
}

proc aroset::kit::continuous {kit where name} {
    set path [file join [file dirname [library $kit $where]] continuous $name]
    if {![file isfile $path]} {
        aroset::fail "$where: kit $kit has no model file $path"
    }
    return $path
}

# Files whose hash a table manifest keeps: the library and every model file it includes
proc aroset::kit::model_files {kit where} {
    set library [library $kit $where]
    set folder [file join [file dirname $library] continuous]
    return [list $library {*}[lsort [glob -directory $folder *.spice]]]
}

proc aroset::kit::model_hash {kit where} {
    set files [model_files $kit $where]
    if {[catch {exec sha256sum {*}$files} listing]} {
        aroset::fail "$where: cannot hash the model files of kit $kit: $listing"
    }
    set sums [lmap line [split $listing \n] {lindex $line 0}]
    if {[catch {exec sha256sum << [join $sums \n]} total]} {
        aroset::fail "$where: cannot hash the model files of kit $kit: $total"
    }
    return [lindex $total 0]
}

# Devices that Aroset tables, with the BSIM model that the kit's subcircuit instantiates
namespace eval aroset::kit {
    variable devices {
        nfet_g5v0d10v5 {polarity n model nhv_model mismatch sw_mm_vth0_sky130_fd_pr__nfet_g5v0d10v5}
        pfet_g5v0d10v5 {polarity p model phv_model mismatch sw_mm_vth0_sky130_fd_pr__pfet_g5v0d10v5}
        nfet_03v3_nvt  {polarity n model ntvnative_model mismatch sw_mm_vth0_sky130_fd_pr__nfet_01v8_nat}
    }
    variable bin_cache {}
}

proc aroset::kit::device {name where} {
    variable devices
    if {![dict exists $devices $name]} {
        aroset::fail "$where: unknown device \"$name\" (known: [join [dict keys $devices] {, }])"
    }
    return [dict get $devices $name]
}

# Lines of the subcircuit sky130_fd_pr__NAME in a model file, continuations joined
proc aroset::kit::subckt_text {path name where} {
    set body {}
    set inside 0
    foreach line [split [aroset::read_text $path] \n] {
        if {[regexp "^\\.subckt\\s+sky130_fd_pr__$name\\s" $line]} {
            set inside 1
        } elseif {$inside && [regexp {^\.ends\M} $line]} {
            return [regsub -all {\n\+} [join $body \n] " "]
        }
        if {$inside} {
            lappend body $line
        }
    }
    aroset::fail "$where: $path holds no whole subcircuit sky130_fd_pr__$name"
}

# Model bins of DEVICE, read from the kit's model file: a list of {lmin lmax wmin wmax} in um,
# one for each .model card of the device, in file order
proc aroset::kit::bins {kit name where} {
    variable bin_cache
    set model [dict get [device $name $where] model]
    set path [continuous $kit $where models_fet.spice]
    if {[dict exists $bin_cache $path $model]} {
        return [dict get $bin_cache $path $model]
    }
    set text [aroset::read_text $path]
    set bins {}
    foreach span [regexp -all -indices -inline -line "^\\.model\\s+$model\\.\[0-9\]+\\s+\[np\]mos\\s*\$" $text] {
        set start [lindex $span 0]
        set card [string range $text $start [expr {$start + 600}]]
        set bin {}
        foreach key {lmin lmax wmin wmax} {
            if {![regexp -nocase "\\m$key\\s*=\\s*(\[-+0-9.eE\]+)" $card -> value] || ![aroset::is_number $value]} {
                aroset::fail "$path: the card [string range $card 0 [string first \n $card]] has no number for $key"
            }
            lappend bin [expr {double(round($value * 1e15)) / 1e9}]
        }
        lappend bins $bin
    }
    if {![llength $bins]} {
        aroset::fail "$where: $path has no .model card of $model for $name"
    }
    dict set bin_cache $path $model $bins
    return $bins
}

# The bin of DEVICE that holds W and L (um), or a plain error naming the device and size
proc aroset::kit::bin_of {kit name w l where} {
    foreach {label value} [list W $w L $l] {
        if {![aroset::is_number $value] || $value <= 0} {
            aroset::fail "$where: $name $label = \"$value\" is not a size in um"
        }
    }
    set bins [bins $kit $name $where]
    set bin [pick_bin $bins $w $l]
    if {$bin eq ""} {
        set lower [tcl::mathfunc::min {*}[lmap bin $bins {lindex $bin 0}]]
        set upper [tcl::mathfunc::max {*}[lmap bin $bins {lindex $bin 1}]]
        set narrow [tcl::mathfunc::min {*}[lmap bin $bins {lindex $bin 2}]]
        set wide [tcl::mathfunc::max {*}[lmap bin $bins {lindex $bin 3}]]
        aroset::fail [format "%s: %s W = %g um, L = %g um is in no model bin of kit %s (L %g to %g um, W %g to %g um)" \
            $where $name $w $l $kit $lower $upper $narrow $wide]
    }
    return $bin
}

# The bin of BINS ({lmin lmax wmin wmax} ...) that holds W and L, or "" when none does.
# An inner edge belongs to the bin above it and the outer edges are inside, as ngspice takes them,
# so the answer does not depend on the order of BINS.
proc aroset::kit::pick_bin {bins w l} {
    set eps 1e-9
    set upper [tcl::mathfunc::max {*}[lmap bin $bins {lindex $bin 1}]]
    set wide [tcl::mathfunc::max {*}[lmap bin $bins {lindex $bin 3}]]
    foreach bin $bins {
        lassign $bin lmin lmax wmin wmax
        set inside_l [expr {$l >= $lmin - $eps && ($l < $lmax - $eps || ($l <= $lmax + $eps && $lmax >= $upper - $eps))}]
        set inside_w [expr {$w >= $wmin - $eps && ($w < $wmax - $eps || ($w <= $wmax + $eps && $wmax >= $wide - $eps))}]
        if {$inside_l && $inside_w} {
            return $bin
        }
    }
    return ""
}

# The library section of PROCESS as lines to include, with the resistor and capacitor corner
# swapped in (nom, high or low), for corners that the library has no section of
proc aroset::kit::header {kit process res cap where} {
    set library [library $kit $where]
    if {$process ni {tt ss ff sf fs tt_mm}} {
        aroset::fail "$where: unknown process corner \"$process\" (tt, ss, ff, sf, fs or tt_mm)"
    }
    foreach {label value} [list res $res cap $cap] {
        if {$value ni {nom high low}} {
            aroset::fail "$where: unknown $label corner \"$value\" (nom, high or low)"
        }
    }
    if {$res eq "nom" && $cap eq "nom"} {
        return ".lib $library $process"
    }
    set body {}
    set inside 0
    foreach line [split [aroset::read_text $library] \n] {
        if {[regexp "^\\.lib\\s+$process\\s*\$" $line]} {
            set inside 1
        } elseif {$inside && [regexp "^\\.endl\\M" $line]} {
            set inside 2
            break
        } elseif {$inside} {
            lappend body $line
        }
    }
    if {$inside != 2} {
        aroset::fail "$where: $library has no whole section $process"
    }
    set naming {nom typical high high low low}
    set lines {}
    foreach line $body {
        if {[regexp {^\.include\s+(\S+)} $line -> file]} {
            set file [string map [list parameters_res_nom parameters_res_$res parameters_cap_nom parameters_cap_$cap \
                res_typical__cap_typical "res_[dict get $naming $res]__cap_[dict get $naming $cap]"] $file]
            set path [file join [file dirname $library] $file]
            if {![file isfile $path]} {
                aroset::fail "$where: kit $kit has no file $path for res $res, cap $cap"
            }
            lappend lines ".include $path"
        } elseif {[string match .param* $line]} {
            lappend lines $line
        }
    }
    return [join $lines \n]
}

# Sheet resistance of res_xhigh_po at a resistor corner, from the kit's parameter file
proc aroset::kit::xhigh_sheet {kit res where} {
    set path [continuous $kit $where parameters_res_$res.spice]
    set text [aroset::read_text $path]
    if {![regexp {sw_sky130_fd_pr__res_xhigh_po_rs\s*=\s*\{([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\+corner_factor\*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\}} $text -> base step]} {
        aroset::fail "$path: no sheet resistance of res_xhigh_po in the form {BASE+corner_factor*STEP}"
    }
    return [expr {$base + $step}]
}

# The body temperature coefficient that the model file states for res_xhigh_po, at a sheet resistance:
# {tc1 TC1 tc2 TC2 tnom TNOM}. ngspice does not apply it, because the body is an expression of voltage.
proc aroset::kit::xhigh_stated_tc {kit sheet where} {
    set path [continuous $kit $where models_resistors.spice]
    set body [subckt_text $path res_xhigh_po $where]
    if {![regexp {\.model\s+resbody\s+r\s+tc1\s*=\s*\{([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)([-+])([0-9.]+(?:[eE][-+]?[0-9]+)?)\*sw_sky130_fd_pr__res_xhigh_po_rs\}\s+tc2\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s+tnom\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)} \
            $body -> base sign slope tc2 tnom]} {
        aroset::fail "$path: the resbody card of res_xhigh_po is not of the form tc1 = {A-B*rs} tc2 = C tnom = D"
    }
    set tc1 [expr "$base $sign $slope * $sheet"]
    return [dict create tc1 $tc1 tc2 [expr {double($tc2)}] tnom [expr {double($tnom)}]]
}
