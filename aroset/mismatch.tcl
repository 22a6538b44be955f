# aroset mismatch: Pelgrom coefficients from fixed-seed pairs in the kit's tt_mm section

namespace eval aroset::mismatch {
    # A fit must fall within 4 standard errors of the kit's coefficient. A correct model then
    # fails for about one seed in 16000, and 250 pairs of each of three sizes give 1 +- 0.10, so a
    # pair's sigma taken for a device's (0.71 or 1.41) misses by 11 standard errors or more.
    variable errors 4
    variable bias {n {drain 0.1 gate 1.0} p {drain -0.1 gate -1.0}}
    variable resistor_volts 0.1
    variable columns {device quantity w_um l_um pairs value unit}
    variable size_quantities {pair_sigma pair_sigma_stated}
    variable fit_quantities {a_fit a_stated ratio tolerance}
    variable functions {sqrt abs exp log min max pow}
}

# Plan checks

# The plan's mismatch entry, checked before any run starts:
# {seed S pairs N devices {DEVICE {polarity P sizes {{W L} ...}} ...} resistor {model M sizes {{W L} ...}}}
proc aroset::mismatch::plan_spec {plan} {
    set file [dict get $plan file]
    set kit [dict get $plan kit]
    set where [aroset::dictfile::where $file mismatch]
    set seed [aroset::dictfile::count $file mismatch seed]
    set pairs [aroset::dictfile::count $file mismatch pairs]
    if {$pairs < 2} {
        aroset::fail "$where: mismatch pairs must be 2 or more, not $pairs"
    }

    set devices {}
    set sizes [aroset::dictfile::field $file mismatch sizes]
    if {[catch {dict size $sizes}] || ![dict size $sizes]} {
        aroset::fail "$where: mismatch sizes must name devices, each with a list of {W L}: $sizes"
    }
    dict for {device list} $sizes {
        set polarity [dict get [aroset::kit::device $device $where] polarity]
        dict set devices $device [dict create polarity $polarity sizes [size_list $where $device $list]]
        foreach size [dict get $devices $device sizes] {
            aroset::kit::bin_of $kit $device {*}$size $where
        }
    }

    set resistor [aroset::dictfile::field $file mismatch resistor]
    foreach key {model sizes} {
        if {[catch {dict exists $resistor $key} found] || !$found} {
            aroset::fail "$where: mismatch resistor has no field $key"
        }
    }
    set model [dict get $resistor model]
    set widths [resistor_widths $kit $model $where]
    set resistor_sizes [size_list $where $model [dict get $resistor sizes]]
    foreach size $resistor_sizes {
        set width [lindex $size 0]
        if {[lsearch -exact -real $widths $width] < 0} {
            aroset::fail "$where: $model W = $width um is no width of kit $kit ([join $widths {, }] um)"
        }
    }

    # The tolerance shrinks with the pair count. Too few pairs and a pair's sigma taken for a
    # device's (a factor of 1.41) would pass, so we refuse a count that cannot tell them apart.
    set limit [expr {(1 - 1 / sqrt(2)) / 2}]
    set tolerance [tolerance [lrepeat [llength $resistor_sizes] $pairs]]
    dict for {device spec} $devices {
        set tolerance [expr {max($tolerance, [tolerance [lrepeat [llength [dict get $spec sizes]] $pairs]])}]
    }
    if {$tolerance > $limit} {
        aroset::fail [format "%s: %d pairs give a tolerance of %.1f %%, too wide to tell a device's sigma from a pair's (above %.1f %%)" \
            $where $pairs [expr {100 * $tolerance}] [expr {100 * $limit}]]
    }

    return [dict create seed $seed pairs $pairs devices $devices \
        resistor [dict create model $model sizes $resistor_sizes]]
}

proc aroset::mismatch::size_list {where device list} {
    if {![string is list $list] || ![llength $list]} {
        aroset::fail "$where: $device needs a list of sizes {W L}, not \"$list\""
    }
    set sizes {}
    foreach size $list {
        if {![string is list $size] || [llength $size] != 2} {
            aroset::fail "$where: $device size \"$size\" is not {W L}"
        }
        foreach value $size {
            if {![aroset::is_number $value] || $value <= 0} {
                aroset::fail "$where: $device size \"$size\" is not {W L} in um above 0"
            }
        }
        lappend sizes $size
    }
    return $sizes
}

# Widths that the kit draws a resistor in, from its symbols named for them (res_xhigh_po_0p69)
proc aroset::mismatch::resistor_widths {kit model where} {
    if {![regexp {^res_[a-z0-9_]+$} $model]} {
        aroset::fail "$where: unknown resistor \"$model\""
    }
    set folder [file join [aroset::kit::xschem_dir $kit $where] sky130_fd_pr]
    set widths {}
    foreach path [glob -nocomplain -directory $folder ${model}_*.sym] {
        set width [aroset::kit::named_width [file rootname [file tail $path]]]
        if {$width ne ""} {
            lappend widths $width
        }
    }
    if {![llength $widths]} {
        aroset::fail "$where: unknown resistor \"$model\" (kit $kit has no symbol ${model}_*.sym)"
    }
    return [lsort -real $widths]
}

# Coefficients that the kit states

# A parameter of the kit's models_global.spice
proc aroset::mismatch::global_value {kit name where} {
    set path [aroset::kit::continuous $kit $where models_global.spice]
    set found [regexp -all -inline -line "^\\+?\\s*(?:\\.param\\s+)?$name\\s*=\\s*(\\S+)" [aroset::read_text $path]]
    if {[llength $found] != 2} {
        aroset::fail "$where: $path sets $name [expr {[llength $found] / 2}] times, not once"
    }
    set value [lindex $found 1]
    if {![aroset::is_number $value] || $value <= 0} {
        aroset::fail "$where: $path sets $name to \"$value\", not a number above 0"
    }
    return $value
}

# The term by which a parameter PARAM of models_global.spice enters a subcircuit as mismatch
proc aroset::mismatch::mismatch_term {param area} {
    return "$param*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt($area*mult)"
}

# How much of one unit of the mismatch term reaches delvto at W and L. The native device scales
# its swx_vth by 1.37*(0.026*10/w+0.974), so we read delvto and the parameters it names from the
# subcircuit and evaluate them, with the term as the variable.
proc aroset::mismatch::vth_factor {kit device width length where} {
    variable functions
    set param [dict get [aroset::kit::device $device $where] mismatch]
    set path [aroset::kit::continuous $kit $where models_fet.spice]
    set text [aroset::kit::subckt_text $path $device $where]
    set head [string range $text 0 [expr {[string first "\n.model" $text] - 1}]]
    set term [mismatch_term $param l*w]

    set params {}
    foreach {all name value} [regexp -all -inline {(\w+)\s*=\s*\{([^\{\}]*)\}} $head] {
        if {$name in {w l mult}} {
            continue
        }
        dict set params $name [string map [list $term " aroset_term "] [regsub -all {\s} $value ""]]
    }
    if {[llength [regexp -all -inline {\mdelvto\s*=\s*\{} $head]] != 1 || ![dict exists $params delvto]} {
        aroset::fail "$where: the subcircuit $device in $path holds no single delvto = {...}"
    }
    if {![regexp -- {\maroset_term\M} [join [dict values $params]]]} {
        aroset::fail "$where: the subcircuit $device in $path holds no term $term"
    }

    # parameters of the subcircuit are put in their place, a few levels deep
    set expression [dict get $params delvto]
    for {set level 0} {$level < 5} {incr level} {
        set expanded [lmap token [tokens $expression] {
            expr {$token ne "delvto" && [dict exists $params $token] ? "([dict get $params $token])" : $token}
        }]
        set expression [join $expanded " "]
    }

    set body {}
    foreach token [tokens $expression] {
        if {[aroset::is_number $token]} {
            lappend body "double($token)"
        } elseif {$token in {w l mult aroset_term}} {
            lappend body [dict get [list w "double($width)" l "double($length)" mult 1.0 aroset_term {$m}] $token]
        } elseif {$token in $functions} {
            lappend body $token
        } elseif {[regexp {^[A-Za-z_]\w*$} $token]} {
            lappend body {$other}
        } elseif {$token in {+ - * / ( ) , **}} {
            lappend body $token
        } else {
            aroset::fail "$where: delvto of $device in $path holds \"$token\", which is not evaluated here"
        }
    }
    set evaluate [list {m other} [list expr [join $body " "]]]

    # other kit parameters stand at 0 and at 1; the factor must not depend on them
    set factor [expr {[apply $evaluate 1 0] - [apply $evaluate 0 0]}]
    foreach {m other} {2 0 1 1} {
        set step [expr {[apply $evaluate $m $other] - [apply $evaluate [expr {$m - 1}] $other]}]
        if {abs($step - $factor) > 1e-9 * abs($factor)} {
            aroset::fail "$where: the mismatch of $device in $path does not enter delvto as a plain sum"
        }
    }
    if {$factor <= 0} {
        aroset::fail "$where: the mismatch of $device in $path enters delvto with factor $factor"
    }
    return $factor
}

# Numbers, names, operators and parentheses of a SPICE expression
proc aroset::mismatch::tokens {expression} {
    return [regexp -all -inline {[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?|\w+|\*\*|\S} $expression]
}

# Sigma of one device's threshold times sqrt(W L), in V um, as the kit states it at W and L
proc aroset::mismatch::stated_vth {kit device width length where} {
    set param [dict get [aroset::kit::device $device $where] mismatch]
    return [expr {[global_value $kit $param $where] * [vth_factor $kit $device $width $length $where]}]
}

# Relative sigma of one resistor body times sqrt(W L), in um, as the kit states it.
# The two heads are left out. They hold less than 0.19/L of a segment (L in um), so at L = 10 um
# and more they dilute the body's sigma by under 2 %, and their own mismatch adds far less.
proc aroset::mismatch::stated_resistor {kit model where} {
    set param sw_mm_sky130_fd_pr__$model
    set path [aroset::kit::continuous $kit $where models_resistors.spice]
    set text [regsub -all {\s} [aroset::kit::subckt_text $path $model $where] ""]
    if {[string first "rbody=\{rbody0*(1+[mismatch_term $param w*l])\}" $text] < 0} {
        aroset::fail "$where: the subcircuit $model in $path has no body rbody0*(1+[mismatch_term $param w*l])"
    }
    return [global_value $kit $param $where]
}

# Decks

proc aroset::mismatch::size_name {device size} {
    lassign $size width length
    return [string map {. p} "${device}_w${width}_l$length"]
}

proc aroset::mismatch::label {device size} {
    lassign $size width length
    return "$device W = $width um, L = $length um"
}

proc aroset::mismatch::vth_vector {device tag} {
    return "@m.x$tag.msky130_fd_pr__$device\[vth\]"
}

# PAIRS pairs of DEVICE at one size, every instance on the same drain and gate
proc aroset::mismatch::transistor_deck {kit device polarity size pairs seed} {
    variable bias
    lassign $size width length
    set where [label $device $size]
    set lines [list "* aroset mismatch: $pairs pairs of $where" ".option seed=$seed" \
        ".lib [aroset::kit::library $kit $where] tt_mm" \
        "Vd d 0 [dict get $bias $polarity drain]" "Vg g 0 [dict get $bias $polarity gate]"]
    set prints {}
    for {set pair 1} {$pair <= $pairs} {incr pair} {
        foreach side {a b} {
            lappend lines "X$side$pair d g 0 0 sky130_fd_pr__$device W=$width L=$length nf=1"
        }
        lappend prints "print [vth_vector $device a$pair] [vth_vector $device b$pair]"
    }
    lappend lines ".control" "set numdgt=10" "op" {*}$prints ".endc" ".end"
    return "[join $lines \n]\n"
}

# PAIRS pairs of resistor segments at one size, each segment on its own source
proc aroset::mismatch::resistor_deck {kit model size pairs seed} {
    variable resistor_volts
    lassign $size width length
    set where [label $model $size]
    set lines [list "* aroset mismatch: $pairs pairs of $where" ".option seed=$seed" \
        ".lib [aroset::kit::library $kit $where] tt_mm"]
    set prints {}
    for {set pair 1} {$pair <= $pairs} {incr pair} {
        foreach side {a b} {
            lappend lines "V$side$pair n$side$pair 0 $resistor_volts" \
                "X$side$pair n$side$pair 0 0 sky130_fd_pr__$model W=$width L=$length"
        }
        lappend prints "print i(va$pair) i(vb$pair)"
    }
    lappend lines ".control" "set numdgt=10" "op" {*}$prints ".endc" ".end"
    return "[join $lines \n]\n"
}

# Reading what ngspice printed

# Values of NAMES in the "NAME = VALUE" lines of OUTPUT, in the order of NAMES
proc aroset::mismatch::values {output names where} {
    set printed {}
    foreach {all name value} [regexp -all -inline -line {^\s*(\S+)\s+=\s+(\S+)\s*$} $output] {
        dict set printed [string tolower $name] $value
    }
    set values {}
    foreach name $names {
        set key [string tolower $name]
        if {![dict exists $printed $key]} {
            aroset::fail "$where: ngspice printed no $name"
        }
        set value [dict get $printed $key]
        if {![aroset::is_number $value]} {
            aroset::fail "$where: ngspice printed $name = \"$value\", not a number"
        }
        lappend values $value
    }
    return $values
}

# Sample standard deviation about the sample mean
proc aroset::mismatch::sigma {values} {
    set count [llength $values]
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    return [expr {sqrt($sum / ($count - 1))}]
}

# Threshold differences of the pairs of a transistor deck, in V
proc aroset::mismatch::vth_differences {output device size pairs where} {
    set names {}
    for {set pair 1} {$pair <= $pairs} {incr pair} {
        lappend names [vth_vector $device a$pair] [vth_vector $device b$pair]
    }
    return [lmap {a b} [values $output $names $where] {expr {$a - $b}}]
}

# Relative differences dR/R of the pairs of a resistor deck, R taken as the pair's mean
proc aroset::mismatch::resistance_differences {output pairs where} {
    variable resistor_volts
    set names {}
    for {set pair 1} {$pair <= $pairs} {incr pair} {
        lappend names i(va$pair) i(vb$pair)
    }
    set differences {}
    foreach {a b} [values $output $names $where] {
        if {$a == 0 || $b == 0} {
            aroset::fail "$where: a segment carries no current"
        }
        set ra [expr {$resistor_volts / abs($a)}]
        set rb [expr {$resistor_volts / abs($b)}]
        lappend differences [expr {2 * ($ra - $rb) / ($ra + $rb)}]
    }
    return $differences
}

# Fit

# Allowed relative offset of a fit over sizes of COUNTS pairs each, in standard errors of the fit.
# One sample sigma from N pairs has a relative error of 1/sqrt(2(N-1)), and the fit is the mean
# of the sizes weighted by N.
proc aroset::mismatch::tolerance {counts} {
    variable errors
    set sum 0.0
    set squares 0.0
    foreach count $counts {
        set sum [expr {$sum + $count}]
        set squares [expr {$squares + $count ** 2 / (2.0 * ($count - 1))}]
    }
    return [expr {$errors * sqrt($squares) / $sum}]
}

# Fit sigma(pair) = sqrt(2) A / sqrt(W L) over RECORDS, each {w W l L pairs N sigma S stated A}
# with S the measured sigma of the pairs and A the device's coefficient that the kit states at that size.
# This is least squares with weight N W L on each size, about the inverse of the variance of its
# sample sigma, so A is the mean of the sizes' own sigma*sqrt(W L/2) weighted by N. The kit's values are
# averaged with the same weights, so a kit coefficient that varies with W is compared like with like.
proc aroset::mismatch::fit {records} {
    set total 0
    set measured 0.0
    set stated 0.0
    set counts {}
    foreach record $records {
        set pairs [dict get $record pairs]
        set scale [expr {sqrt([dict get $record w] * [dict get $record l] / 2.0)}]
        set total [expr {$total + $pairs}]
        set measured [expr {$measured + $pairs * [dict get $record sigma] * $scale}]
        set stated [expr {$stated + $pairs * [dict get $record stated]}]
        lappend counts $pairs
    }
    set fitted [expr {$measured / $total}]
    set stated [expr {$stated / $total}]
    return [dict create a_fit $fitted a_stated $stated ratio [expr {$fitted / $stated}] \
        tolerance [tolerance $counts] pairs $total]
}

# The ratio of the fit to the kit's value, or a failure naming DEVICE when it is off by more than TOLERANCE
proc aroset::mismatch::compare {device fitted stated tolerance} {
    set ratio [expr {double($fitted) / $stated}]
    if {abs($ratio - 1) > $tolerance} {
        aroset::fail [format "%s: the fitted coefficient %.4g is %.3f times the kit's %.4g, outside 1 +- %.3f" \
            $device $fitted $ratio $stated $tolerance]
    }
    return $ratio
}

# The step

proc aroset::mismatch::main {options} {
    set count [aroset::jobs::count_option [dict get $options --jobs]]
    set plan [aroset::tables::load_plan [dict get $options --plan]]
    foreach line [build $plan [dict get $options --out] $count] {
        puts $line
    }
}

# Run the pairs of PLAN, fit them and write OUT/mismatch.tsv with its manifest; returns lines to print.
# The manifest goes first and comes back last, so a failed run leaves nothing that looks complete.
proc aroset::mismatch::build {plan out count} {
    variable columns
    variable errors
    set manifest_path [file join $out mismatch_manifest.tsv]
    file delete -force $manifest_path
    set kit [dict get $plan kit]
    set spec [plan_spec $plan]
    set where [aroset::dictfile::where [dict get $plan file] mismatch]
    set pairs [dict get $spec pairs]
    set provenance [aroset::tables::provenance $plan]

    # stated values, before any run
    set jobs {}
    dict for {device entry} [dict get $spec devices] {
        foreach size [dict get $entry sizes] {
            lappend jobs [list transistor $device $size [stated_vth $kit $device {*}$size $where]]
        }
    }
    set model [dict get $spec resistor model]
    set resistor_stated [stated_resistor $kit $model $where]
    foreach size [dict get $spec resistor sizes] {
        lappend jobs [list resistor $model $size $resistor_stated]
    }

    # One deck a size. ngspice copies the kit's model cards into every transistor instance, so
    # 500 instances took 8 s and 330 MB in one deck and 3000 took 190 s and 1.9 GB.
    # Every deck gets its own seed. Decks that share one draw the same numbers, so their sizes
    # would not be independent samples.
    set runs_folder [file join [file dirname $out] mismatch.runs]
    file delete -force $runs_folder
    set runs {}
    set seed [dict get $spec seed]
    foreach job $jobs {
        lassign $job kind device size
        set folder [file join $runs_folder [size_name $device $size]]
        file mkdir $folder
        if {$kind eq "transistor"} {
            set polarity [dict get $spec devices $device polarity]
            set deck [transistor_deck $kit $device $polarity $size $pairs $seed]
        } else {
            set deck [resistor_deck $kit $device $size $pairs $seed]
        }
        aroset::write_files [dict create [file join $folder pairs.sp] $deck]
        lappend runs $folder pairs.sp
        incr seed
    }

    set started [clock milliseconds]
    set outputs [aroset::jobs::ngspice $runs $count]
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]

    # sigma of each size
    set records {}
    set rows {}
    foreach job $jobs {folder deck} $runs {
        lassign $job kind device size stated
        lassign $size width length
        set label "[label $device $size] ($folder/run.log)"
        set output [dict get $outputs $folder]
        if {$kind eq "transistor"} {
            set differences [vth_differences $output $device $size $pairs $label]
            set unit V
        } else {
            set differences [resistance_differences $output $pairs $label]
            set unit 1
        }
        set measured [sigma $differences]
        set expected [expr {sqrt(2) * $stated / sqrt($width * $length)}]
        dict lappend records $device [dict create w $width l $length pairs $pairs sigma $measured stated $stated]
        lappend rows [list $device pair_sigma $width $length $pairs [format %.6e $measured] $unit] \
            [list $device pair_sigma_stated $width $length $pairs [format %.6e $expected] $unit]
    }

    # fit of each device, every one checked before anything is written
    set lines {}
    set misses {}
    dict for {device list} $records {
        set result [fit $list]
        set unit [expr {$device eq $model ? "um" : "V*um"}]
        foreach quantity {a_fit a_stated} {
            lappend rows [list $device $quantity "" "" [dict get $result pairs] [format %.6e [dict get $result $quantity]] $unit]
        }
        lappend rows [list $device ratio "" "" [dict get $result pairs] [format %.5f [dict get $result ratio]] 1] \
            [list $device tolerance "" "" [dict get $result pairs] [format %.5f [dict get $result tolerance]] 1]
        if {[catch {compare $device [dict get $result a_fit] [dict get $result a_stated] [dict get $result tolerance]} message]} {
            lappend misses $message
        }
        lappend lines [summary $device $result]
    }
    if {[llength $misses]} {
        aroset::fail "[join $misses \n]\n(plan $where, decks in $runs_folder)"
    }

    set manifest $provenance
    dict set manifest seed [dict get $spec seed]
    dict set manifest pairs $pairs
    dict set manifest errors $errors
    dict set manifest runs [expr {[llength $runs] / 2}]
    aroset::write_files [dict create [file join $out mismatch.tsv] [aroset::tables::tsv $columns $rows] \
        $manifest_path [aroset::tables::manifest_text $manifest]]
    lappend lines "wrote [file join $out mismatch.tsv] and $manifest_path" \
        [format "%d ngspice runs, %d at once, %.1f s" [expr {[llength $runs] / 2}] $count $seconds]
    return $lines
}

# One line of the fit: transistors in mV um, resistors in % um
proc aroset::mismatch::summary {device result} {
    set name [expr {[string match res_* $device] ? "A_R" : "A_VT"}]
    set unit [expr {$name eq "A_R" ? "% um" : "mV um"}]
    set scale [expr {$name eq "A_R" ? 100 : 1000}]
    return [format "%-16s %-4s fit %6.3f %s, kit %6.3f %s, ratio %.3f (1 +- %.3f, %d pairs)" \
        $device $name [expr {$scale * [dict get $result a_fit]}] $unit \
        [expr {$scale * [dict get $result a_stated]}] $unit [dict get $result ratio] \
        [dict get $result tolerance] [dict get $result pairs]]
}

# Reading the fit back

# The fits in DIR as {DEVICE {a_fit A a_stated A ratio R tolerance T unit U} ...},
# refused when the manifest is missing or was not built from PLANPATH, its kit and its model files
proc aroset::mismatch::coefficients {dir planpath} {
    variable columns
    variable size_quantities
    variable fit_quantities
    set manifest [file join $dir mismatch_manifest.tsv]
    set plan [aroset::tables::load_plan $planpath]
    aroset::tables::check_manifest $manifest $plan "aroset mismatch"

    set path [file join $dir mismatch.tsv]
    if {![file isfile $path]} {
        aroset::fail "$path: no such file (run aroset mismatch)"
    }
    set lines [split [string trimright [aroset::read_text $path] \n] \n]
    if {[lindex $lines 0] ne [join $columns \t]} {
        aroset::fail "$path:1: the header is not [join $columns \t]"
    }
    set fits {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [split $line \t]
        lassign $fields device quantity width length pairs value unit
        set sized [expr {$quantity in $size_quantities}]
        if {[llength $fields] != [llength $columns] || ![regexp {^[a-z0-9_]+$} $device]
                || !($sized || $quantity in $fit_quantities) || ![aroset::is_number $value]
                || ![regexp {^[1-9][0-9]*$} $pairs] || $unit eq ""
                || ($sized && !([aroset::is_number $width] && [aroset::is_number $length]))
                || (!$sized && "$width$length" ne "")} {
            aroset::fail "$path:$number: garbled line: $line"
        }
        if {!$sized} {
            dict set fits $device $quantity $value
            if {$quantity eq "a_fit"} {
                dict set fits $device unit $unit
            }
        }
    }
    if {![dict size $fits]} {
        aroset::fail "$path: no fit in the table"
    }
    dict for {device fit} $fits {
        foreach quantity $fit_quantities {
            if {![dict exists $fit $quantity]} {
                aroset::fail "$path: $device has no $quantity line"
            }
        }
    }
    return $fits
}
