# aroset tables: gm/ID, Vgs(T) and resistor tables from ngspice sweeps of the kit's devices

namespace eval aroset::tables {}

# The sweep plan: {file DICTFILE kit KIT}
proc aroset::tables::load_plan {path} {
    set plan [aroset::dictfile::load $path plan]
    set kit [aroset::dictfile::need $plan kit]
    aroset::kit::root $kit [aroset::dictfile::where $plan kit]
    return [dict create file $plan kit $kit]
}

proc aroset::tables::file_hash {path} {
    if {[catch {exec sha256sum $path} listing]} {
        aroset::fail "$path: cannot be hashed ($listing)"
    }
    return [lindex $listing 0]
}

# What a manifest records, so that a table built from another kit, model file or plan is refused
proc aroset::tables::provenance {plan} {
    set kit [dict get $plan kit]
    set path [dict get $plan file path]
    set where [aroset::dictfile::where [dict get $plan file] kit]
    return [dict create \
        kit $kit \
        kit_path [aroset::kit::root $kit $where] \
        library [aroset::kit::library $kit $where] \
        model_hash [aroset::kit::model_hash $kit $where] \
        plan $path \
        plan_hash [file_hash $path]]
}

# A manifest is TSV of key and value, one pair a line, after a header line
proc aroset::tables::manifest_text {entries} {
    set lines [list "key\tvalue"]
    dict for {key value} $entries {
        if {[regexp {[\t\n]} $value]} {
            aroset::fail "manifest: the value of $key holds a tab or a line break"
        }
        lappend lines "$key\t$value"
    }
    return "[join $lines \n]\n"
}

proc aroset::tables::read_manifest {path {step "aroset tables"}} {
    if {![file isfile $path]} {
        aroset::fail "$path: no manifest, so the tables beside it are not complete (run $step)"
    }
    set lines [split [string trimright [aroset::read_text $path] \n] \n]
    if {[lindex $lines 0] ne "key\tvalue"} {
        aroset::fail "$path:1: not a manifest header: [lindex $lines 0]"
    }
    set entries {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [split $line \t]
        if {[llength $fields] != 2 || [lindex $fields 0] eq ""} {
            aroset::fail "$path:$number: a manifest line needs a key and a value: $line"
        }
        dict set entries {*}$fields
    }
    return $entries
}

# Refuse the tables of MANIFEST unless they were built from this kit, its model files and PLAN;
# STEP is the command that builds them again
proc aroset::tables::check_manifest {path plan {step "aroset tables"}} {
    set recorded [read_manifest $path $step]
    set current [provenance $plan]
    dict for {key value} $current {
        if {![dict exists $recorded $key]} {
            aroset::fail "$path: stale tables: the manifest has no $key"
        }
        if {[dict get $recorded $key] ne $value} {
            aroset::fail "$path: stale tables: $key was [dict get $recorded $key], now $value (run $step again)"
        }
    }
    return $recorded
}

# Plan checks

namespace eval aroset::tables {
    variable plan_keys {kit processes sweep_temperatures vgs_temperatures densities resistor mismatch}
    variable boltzmann 1.380649e-23
    variable charge 1.602176634e-19
}

proc aroset::tables::numbers {plan key {count ""}} {
    set file [dict get $plan file]
    set values [aroset::dictfile::need $file $key]
    foreach value $values {
        if {![aroset::is_number $value]} {
            aroset::fail "[aroset::dictfile::where $file $key]: $key holds \"$value\", not a number"
        }
    }
    if {$count ne "" && [llength $values] != $count} {
        aroset::fail "[aroset::dictfile::where $file $key]: $key needs $count numbers, not [llength $values]"
    }
    if {![llength $values]} {
        aroset::fail "[aroset::dictfile::where $file $key]: $key is empty"
    }
    return $values
}

# START STOP STEP as the list of its points; the stop must be on the grid
proc aroset::tables::range_points {where start stop step} {
    if {$step == 0 || ($stop - $start) / double($step) < 0} {
        aroset::fail "$where: the range $start to $stop in steps of $step is empty"
    }
    set count [expr {round(($stop - $start) / double($step))}]
    if {abs($start + $count * $step - $stop) > 1e-9 * max(1.0, abs($stop))} {
        aroset::fail "$where: $stop is not reached from $start in steps of $step"
    }
    set points {}
    for {set index 0} {$index <= $count} {incr index} {
        lappend points [format %g [expr {double(round(($start + $index * $step) * 1e9)) / 1e9}]]
    }
    return $points
}

proc aroset::tables::devices {plan} {
    variable plan_keys
    set file [dict get $plan file]
    set names {}
    foreach key [dict keys [dict get $file value]] {
        if {$key ni $plan_keys} {
            aroset::kit::device $key [aroset::dictfile::where $file $key]
            lappend names $key
        }
    }
    if {![llength $names]} {
        aroset::fail "[dict get $file path]: the plan names no device"
    }
    return $names
}

# Lengths of DEVICE's grid: the lower edge and the geometric middle of each length bin of the kit,
# and the plan's own lengths, every one inside a bin at the plan's width
proc aroset::tables::lengths {plan device} {
    set file [dict get $plan file]
    set where [aroset::dictfile::where $file $device]
    set kit [dict get $plan kit]
    set width [aroset::dictfile::length $file $device width]
    set lengths [aroset::dictfile::field $file $device lengths]
    foreach bin [aroset::kit::bins $kit $device $where] {
        lassign $bin lmin lmax
        lappend lengths $lmin [format %.3g [expr {sqrt($lmin * $lmax)}]]
    }
    set grid {}
    foreach length [lsort -real -unique $lengths] {
        if {![aroset::is_number $length]} {
            aroset::fail "$where: $device length \"$length\" is not a number"
        }
        aroset::kit::bin_of $kit $device $width $length $where
        if {![llength $grid] || $length - [lindex $grid end] > 1e-6} {
            lappend grid [format %g $length]
        }
    }
    return $grid
}

# Everything the decks need, checked before any run starts
proc aroset::tables::sweep_plan {plan} {
    set file [dict get $plan file]
    set processes [aroset::dictfile::need $file processes]
    foreach process $processes {
        if {$process ni {tt ss ff sf fs}} {
            aroset::fail "[aroset::dictfile::where $file processes]: unknown process corner \"$process\" (tt, ss, ff, sf or fs)"
        }
    }
    set sweep_temperatures [numbers $plan sweep_temperatures]
    lassign [numbers $plan vgs_temperatures 3] start stop step
    set vgs_temperatures [range_points [aroset::dictfile::where $file vgs_temperatures] $start $stop $step]
    set densities [numbers $plan densities]
    foreach density $densities {
        if {$density <= 0} {
            aroset::fail "[aroset::dictfile::where $file densities]: a current density of $density A/um is not above zero"
        }
    }

    set devices {}
    foreach device [devices $plan] {
        set where [aroset::dictfile::where $file $device]
        set vgs [aroset::dictfile::field $file $device vgs]
        set vds [aroset::dictfile::field $file $device vds]
        foreach value [concat $vgs $vds] {
            if {![aroset::is_number $value]} {
                aroset::fail "$where: $device sweep value \"$value\" is not a number"
            }
        }
        if {[llength $vgs] != 3} {
            aroset::fail "$where: $device vgs needs START STOP STEP"
        }
        set vgs_points [range_points $where {*}$vgs]
        dict set devices $device [dict create \
            polarity [dict get [aroset::kit::device $device $where] polarity] \
            width [aroset::dictfile::length $file $device width] \
            lengths [lengths $plan $device] \
            vgs $vgs vgs_points $vgs_points vds $vds]
    }

    set resistor [aroset::dictfile::need $file resistor]
    set where [aroset::dictfile::where $file resistor]
    foreach key {model widths length corners volts} {
        if {![dict exists $resistor $key]} {
            aroset::fail "$where: resistor has no field $key"
        }
    }
    if {[dict get $resistor model] ne "res_xhigh_po"} {
        aroset::fail "$where: unknown resistor \"[dict get $resistor model]\" (res_xhigh_po)"
    }
    foreach corner [dict get $resistor corners] {
        if {$corner ni {nom high low}} {
            aroset::fail "$where: unknown resistor corner \"$corner\" (nom, high or low)"
        }
    }
    foreach value [list {*}[dict get $resistor widths] [dict get $resistor length] [dict get $resistor volts]] {
        if {![aroset::is_number $value] || $value <= 0} {
            aroset::fail "$where: resistor size or voltage \"$value\" is not a number above zero"
        }
    }
    if {[lsearch -exact -real $vgs_temperatures 25] < 0} {
        aroset::fail "[aroset::dictfile::where $file vgs_temperatures]: the temperatures must hold 25 C, the tnom of the stated resistor coefficient"
    }

    return [dict create processes $processes sweep_temperatures $sweep_temperatures \
        vgs_temperatures $vgs_temperatures densities $densities devices $devices resistor $resistor]
}

# Decks

proc aroset::tables::instance {device tag} {
    return "m.x$tag.msky130_fd_pr__$device"
}

# gm/ID sweep of every length and VDS of DEVICE at PROCESS, one wrdata file a temperature
proc aroset::tables::sweep_deck {kit sweep device process} {
    set spec [dict get $sweep devices $device]
    set sign [expr {[dict get $spec polarity] eq "p" ? -1 : 1}]
    set width [dict get $spec width]
    set lines [list "* aroset tables: $device gm/ID sweep at $process" \
        [aroset::kit::header $kit $process nom nom "aroset tables"]]
    set vectors {}
    set index 0
    foreach length [dict get $spec lengths] {
        foreach vds [dict get $spec vds] {
            incr index
            lappend lines "Xs$index d$index g 0 0 sky130_fd_pr__$device W=$width L=$length nf=1"
            lappend lines "Vd$index d$index 0 [expr {$sign * $vds}]"
            lappend vectors {*}[sweep_vectors $device $index]
        }
    }
    lassign [dict get $spec vgs] start stop step

    # At the default reltol of 1e-3 a sweep point is taken with its currents up to 0.1 % apart,
    # which is the bound of the balance check that sweep_rows makes
    lappend lines ".option reltol=1e-5"
    lappend lines "Vg g 0 0" ".control" "save [join $vectors]" "set wr_singlescale" "set wr_vecnames"
    set number 0
    foreach temperature [dict get $sweep sweep_temperatures] {
        incr number
        lappend lines "option temp = $temperature" \
            "dc Vg [expr {$sign * $start}] [expr {$sign * $stop}] [expr {$sign * $step}]" \
            "wrdata sweep_$number.txt [join $vectors]"
    }
    lappend lines ".endc" ".end"
    return "[join $lines \n]\n"
}

# Diode-connected devices at each length and density, one op a temperature, appended to vgs.txt
proc aroset::tables::vgs_deck {kit sweep device process} {
    set spec [dict get $sweep devices $device]
    set pmos [expr {[dict get $spec polarity] eq "p"}]
    set width [dict get $spec width]
    set lines [list "* aroset tables: $device Vgs(T) at $process" \
        [aroset::kit::header $kit $process nom nom "aroset tables"]]
    set vectors {}
    set index 0
    foreach length [dict get $spec lengths] {
        foreach density [dict get $sweep densities] {
            incr index
            set current [format %.6g [expr {$density * $width}]]
            lappend lines "Xv$index d$index d$index 0 0 sky130_fd_pr__$device W=$width L=$length nf=1"
            lappend lines [expr {$pmos ? "I$index d$index 0 $current" : "I$index 0 d$index $current"}]
            foreach vector [vgs_vectors $device $index] {
                lappend vectors $vector
            }
        }
    }
    lappend lines {*}[op_loop $vectors [dict get $sweep vgs_temperatures] vgs.txt]
    return "[join $lines \n]\n"
}

# Segments of each width at a resistor corner, each on its own source, one op a temperature
proc aroset::tables::resistor_deck {kit sweep corner} {
    set resistor [dict get $sweep resistor]
    set lines [list "* aroset tables: res_xhigh_po segments at res $corner" \
        [aroset::kit::header $kit tt $corner $corner "aroset tables"]]
    set vectors {}
    set index 0
    foreach width [dict get $resistor widths] {
        incr index
        lappend lines "Xr$index r$index 0 0 sky130_fd_pr__res_xhigh_po W=$width L=[dict get $resistor length]"
        lappend lines "Vr$index r$index 0 [dict get $resistor volts]"
        lappend vectors "i(vr$index)"
    }
    lappend lines {*}[op_loop $vectors [dict get $sweep vgs_temperatures] resistance.txt]
    return "[join $lines \n]\n"
}

# Control lines that run one op a temperature and append VECTORS to FILE each time
proc aroset::tables::op_loop {vectors temperatures file} {
    return [list ".control" "save [join $vectors]" "set wr_singlescale" "set wr_vecnames" "set appendwrite" \
        "foreach t [join $temperatures]" "  option temp = \$t" "  op" "  wrdata $file [join $vectors]" "end" \
        ".endc" ".end"]
}

# Model values of one swept device, then its impact-ionisation current and the current of its drain source
proc aroset::tables::sweep_vectors {device index} {
    set name [instance $device s$index]
    return [list "@$name\[id\]" "@$name\[gm\]" "@$name\[gds\]" "@$name\[vth\]" "@$name\[isub\]" "i(vd$index)"]
}

# Node voltage, channel current, impact-ionisation current and drain junction current of a diode
proc aroset::tables::vgs_vectors {device index} {
    set name [instance $device v$index]
    return [list "v(d$index)" "@$name\[id\]" "@$name\[isub\]" "@$name\[ibd\]"]
}

# Reading what ngspice wrote

# wrdata output with a single scale and vector names: {names {...} rows {{...} ...}}.
# Repeated header lines (appendwrite) must match the first. A value that is no finite number
# below 1e20 in size, a short row or a missing file fails: such a point did not converge.
proc aroset::tables::read_wrdata {path names expected} {
    if {![file isfile $path]} {
        aroset::fail "$path: ngspice wrote no data (the analysis did not run or did not converge)"
    }
    set header ""
    set rows {}
    set number 0
    foreach line [split [aroset::read_text $path] \n] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        if {![aroset::is_number [lindex $words 0]]} {
            if {$header eq ""} {
                set header [lrange $words 1 end]
                if {[join $header \x00] ne [join $names \x00]} {
                    aroset::fail "$path:$number: the columns are not the vectors asked for"
                }
            } elseif {[join [lrange $words 1 end] \x00] ne [join $header \x00]} {
                aroset::fail "$path:$number: a header line that differs from the first"
            }
            continue
        }
        if {$header eq ""} {
            aroset::fail "$path:$number: data before the header line"
        }
        if {[llength $words] != [llength $names] + 1} {
            aroset::fail "$path:$number: [llength $words] values where [expr {[llength $names] + 1}] were expected"
        }
        foreach word $words {
            if {![aroset::is_number $word] || abs($word) >= 1e20} {
                aroset::fail "$path:$number: \"$word\" is not a converged value"
            }
        }
        lappend rows [lrange $words 1 end]
    }
    if {[llength $rows] != $expected} {
        aroset::fail "$path: [llength $rows] points where the plan has $expected (a point did not converge or the run stopped)"
    }
    return $rows
}

# Table text

proc aroset::tables::tsv {columns rows} {
    set lines [list [join $columns \t]]
    foreach row $rows {
        lappend lines [join $row \t]
    }
    return "[join $lines \n]\n"
}

namespace eval aroset::tables {
    variable sweep_columns {process temp_c l_um w_um vds_v vgs_v id_a idw_a_per_um gm_id_per_v gds_id_per_v vth_v}
    variable vgs_columns {process temp_c l_um w_um idw_a_per_um id_a isub_a vgs_v}
    variable resistor_columns {res_corner sheet_ohm_per_sq w_um l_um temp_c r_sim_ohm tc1_per_c tc2_per_c2 tnom_c r_stated_ohm}
}

proc aroset::tables::sweep_rows {folder sweep device process} {
    set spec [dict get $sweep devices $device]
    set width [dict get $spec width]
    set points [dict get $spec vgs_points]
    set rows {}
    set number 0
    foreach temperature [dict get $sweep sweep_temperatures] {
        incr number
        set names {}
        set index 0
        foreach length [dict get $spec lengths] {
            foreach vds [dict get $spec vds] {
                incr index
                lappend names {*}[sweep_vectors $device $index]
            }
        }
        set data [read_wrdata [file join $folder sweep_$number.txt] $names [llength $points]]
        set index 0
        foreach length [dict get $spec lengths] {
            foreach vds [dict get $spec vds] {
                set column [expr {6 * $index}]
                incr index
                foreach vgs $points values $data {
                    lassign [lrange $values $column [expr {$column + 5}]] id gm gds vth isub source
                    set id [expr {abs($id)}]
                    if {$id <= 0} {
                        aroset::fail "$folder: $device L = $length um, VDS = $vds V, VGS = $vgs V at $temperature C carries no drain current"
                    }
                    set terminal [expr {$id + abs($isub)}]
                    if {abs($terminal - abs($source)) > 1e-3 * abs($source) + 1e-11} {
                        aroset::fail [format "%s: %s L = %g um, VDS = %g V, VGS = %g V at %g C did not converge (device %g A against %g A in its drain source)" \
                            $folder $device $length $vds $vgs $temperature $terminal $source]
                    }
                    lappend rows [list $process $temperature $length $width $vds $vgs \
                        [format %.6e $id] [format %.6e [expr {$id / $width}]] \
                        [format %.6g [expr {abs($gm) / $id}]] [format %.6g [expr {abs($gds) / $id}]] \
                        [format %.6g [expr {abs($vth)}]]]
                }
            }
        }
    }
    return $rows
}

# A diode whose drain terminal current (channel, impact ionisation and junction) differs from the
# forced current by more than 0.1 % and 10 pA did not converge, even where ngspice reported no error.
# The 10 pA covers ngspice's gmin of 1 pS at a few volts. Below L = 2 um the kit's impact ionisation
# takes up to 2 % of the current at 2 V, so the channel current alone does not balance.
proc aroset::tables::vgs_rows {folder sweep device process} {
    set spec [dict get $sweep devices $device]
    set width [dict get $spec width]
    set names {}
    set index 0
    foreach length [dict get $spec lengths] {
        foreach density [dict get $sweep densities] {
            incr index
            lappend names {*}[vgs_vectors $device $index]
        }
    }
    set temperatures [dict get $sweep vgs_temperatures]
    set data [read_wrdata [file join $folder vgs.txt] $names [llength $temperatures]]
    set rows {}
    foreach temperature $temperatures values $data {
        set index 0
        foreach length [dict get $spec lengths] {
            foreach density [dict get $sweep densities] {
                lassign [lrange $values [expr {4 * $index}] [expr {4 * $index + 3}]] vgs id isub junction
                incr index
                set forced [expr {$density * $width}]
                set terminal [expr {abs($id) + abs($isub) - abs($junction)}]
                if {abs($terminal - $forced) > 1e-3 * $forced + 1e-11} {
                    aroset::fail [format "%s: %s L = %g um at %g A/um and %g C did not converge (drain current %g A against %g A forced)" \
                        $folder $device $length $density $temperature $terminal $forced]
                }
                lappend rows [list $process $temperature $length $width $density \
                    [format %.6e [expr {abs($id)}]] [format %.6e [expr {abs($isub)}]] [format %.7f [expr {abs($vgs)}]]]
            }
        }
    }
    return $rows
}

proc aroset::tables::resistor_rows {folder kit sweep corner} {
    set resistor [dict get $sweep resistor]
    set volts [dict get $resistor volts]
    set length [dict get $resistor length]
    set sheet [aroset::kit::xhigh_sheet $kit $corner "aroset tables"]
    set stated [aroset::kit::xhigh_stated_tc $kit $sheet "aroset tables"]
    set names [lmap index [lsearch -all [dict get $resistor widths] *] {string cat "i(vr" [expr {$index + 1}] ")"}]
    set temperatures [dict get $sweep vgs_temperatures]
    set data [read_wrdata [file join $folder resistance.txt] $names [llength $temperatures]]
    set at [lsearch -exact -real $temperatures [dict get $stated tnom]]
    if {$at < 0} {
        aroset::fail "$folder: the temperatures do not hold the tnom [dict get $stated tnom] C of the stated coefficient"
    }
    set at_tnom [lindex $data $at]
    set rows {}
    foreach temperature $temperatures values $data {
        foreach width [dict get $resistor widths] current $values nominal $at_tnom {
            set simulated [expr {$volts / abs($current)}]
            set offset [expr {$temperature - [dict get $stated tnom]}]
            set applied [expr {$volts / abs($nominal) * (1 + [dict get $stated tc1] * $offset + [dict get $stated tc2] * $offset * $offset)}]
            lappend rows [list $corner $sheet $width $length $temperature [format %.6f $simulated] \
                [dict get $stated tc1] [dict get $stated tc2] [dict get $stated tnom] [format %.6f $applied]]
        }
    }
    return $rows
}

# The step

proc aroset::tables::main {options} {
    set count [aroset::jobs::count_option [dict get $options --jobs]]
    set plan [load_plan [dict get $options --plan]]
    set out [dict get $options --out]
    set summary [build $plan $out $count]
    foreach line $summary {
        puts $line
    }
}

# Build every table of PLAN into OUT with COUNT runs at once; returns lines to print.
# The manifest is removed first and written last, so a failed build leaves no table that looks complete.
proc aroset::tables::build {plan out count} {
    variable sweep_columns
    variable vgs_columns
    variable resistor_columns
    file delete -force [file join $out manifest.tsv]
    set kit [dict get $plan kit]
    set sweep [sweep_plan $plan]
    set provenance [provenance $plan]

    set runs_folder $out.runs
    file delete -force $runs_folder
    set runs {}
    set jobs {}
    dict for {device spec} [dict get $sweep devices] {
        foreach process [dict get $sweep processes] {
            foreach {kind generator} {sweep sweep_deck vgs vgs_deck} {
                set folder [file join $runs_folder ${device}_${kind}_$process]
                file mkdir $folder
                aroset::write_files [dict create [file join $folder $kind.sp] [$generator $kit $sweep $device $process]]
                lappend runs $folder $kind.sp
                lappend jobs [list $kind $folder $device $process]
            }
        }
    }
    foreach corner [dict get $sweep resistor corners] {
        set folder [file join $runs_folder res_$corner]
        file mkdir $folder
        aroset::write_files [dict create [file join $folder resistor.sp] [resistor_deck $kit $sweep $corner]]
        lappend runs $folder resistor.sp
        lappend jobs [list resistor $folder $corner]
    }

    set started [clock milliseconds]
    aroset::jobs::ngspice $runs $count
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]

    set files {}
    set resistor_rows {}
    foreach job $jobs {
        switch -- [lindex $job 0] {
            sweep {
                lassign $job kind folder device process
                dict set files [file join $out $device sweep_$process.tsv] \
                    [tsv $sweep_columns [sweep_rows $folder $sweep $device $process]]
            }
            vgs {
                lassign $job kind folder device process
                dict set files [file join $out $device vgs_$process.tsv] \
                    [tsv $vgs_columns [vgs_rows $folder $sweep $device $process]]
            }
            resistor {
                lassign $job kind folder corner
                lappend resistor_rows {*}[resistor_rows $folder $kit $sweep $corner]
            }
        }
    }
    set model [dict get $sweep resistor model]
    dict set files [file join $out $model resistance.tsv] [tsv $resistor_columns $resistor_rows]

    set manifest $provenance
    dict for {device spec} [dict get $sweep devices] {
        dict set manifest lengths_$device [dict get $spec lengths]
    }
    dict set manifest vgs_temperatures [dict get $sweep vgs_temperatures]
    dict set manifest runs [expr {[llength $runs] / 2}]
    dict set manifest jobs $count
    aroset::write_files $files
    aroset::write_files [dict create [file join $out manifest.tsv] [manifest_text $manifest]]
    return [list "wrote [dict size $files] tables and [file join $out manifest.tsv]" \
        [format "%d ngspice runs, %d at once, %.1f s" [expr {[llength $runs] / 2}] $count $seconds]]
}

# Reading the tables back

namespace eval aroset::tables {
    variable cache {}
    variable groups {}
}

# A handle on the tables in DIR, refused when the manifest is missing or stale
proc aroset::tables::open {dir} {
    set path [file join $dir manifest.tsv]
    set recorded [read_manifest $path]
    if {![dict exists $recorded plan]} {
        aroset::fail "$path: the manifest names no plan"
    }
    set plan [load_plan [dict get $recorded plan]]
    check_manifest $path $plan
    return [dict create dir $dir manifest $recorded]
}

# Rows of a table as lists, after its header has been checked against COLUMNS.
# Every field but those named in TEXT must be a number, and every row as long as the header.
proc aroset::tables::read_table {path columns text} {
    variable cache
    if {![file isfile $path]} {
        aroset::fail "$path: no such table (run aroset tables)"
    }
    # a table rewritten since it was read is read again
    set stamp [list [file mtime $path] [file size $path]]
    if {[dict exists $cache $path] && [dict get $cache $path stamp] eq $stamp} {
        return [dict get $cache $path rows]
    }
    set lines [split [string trimright [aroset::read_text $path] \n] \n]
    if {[split [lindex $lines 0] \t] ne $columns} {
        aroset::fail "$path:1: the header is not [join $columns { }]"
    }
    set numeric [lmap column $columns {expr {$column ni $text}}]
    set rows {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [split $line \t]
        if {[llength $fields] != [llength $columns]} {
            aroset::fail "$path:$number: [llength $fields] fields where the header has [llength $columns]"
        }
        foreach field $fields check $numeric column $columns {
            if {$check && ![aroset::is_number $field]} {
                aroset::fail "$path:$number: $column is \"$field\", not a number"
            }
        }
        lappend rows $fields
    }
    if {![llength $rows]} {
        aroset::fail "$path: the table has no rows"
    }
    dict set cache $path [dict create stamp $stamp rows $rows]
    return $rows
}

# The rows of a table grouped by KEYS (column numbers) into {KEY {row ...}}, kept until the file changes
proc aroset::tables::grouped {path columns text keys} {
    variable groups
    set rows [read_table $path $columns $text]
    if {[dict exists $groups $path] && [lindex [dict get $groups $path] 0] eq $rows} {
        return [lindex [dict get $groups $path] 1]
    }
    set index {}
    foreach row $rows {
        dict lappend index [key {*}[lmap column $keys {lindex $row $column}]] $row
    }
    dict set groups $path [list $rows $index]
    return $index
}

proc aroset::tables::key {args} {
    return [join [lmap value $args {format %g $value}] ,]
}

proc aroset::tables::device_folder {handle device} {
    aroset::kit::device $device "tables [dict get $handle dir]"
    set folder [file join [dict get $handle dir] $device]
    if {![dict exists [dict get $handle manifest] lengths_$device]} {
        aroset::fail "[dict get $handle dir]: the tables hold no device $device"
    }
    return $folder
}

proc aroset::tables::check_process {handle process} {
    if {$process ni {tt ss ff sf fs}} {
        aroset::fail "tables [dict get $handle dir]: unknown process corner \"$process\""
    }
}

# Lengths of DEVICE's grid in these tables
proc aroset::tables::lengths_of {handle device} {
    device_folder $handle $device
    return [dict get $handle manifest lengths_$device]
}

# Vgs(T) points of DEVICE at PROCESS by temperature and length: {KEY {{density vgs} ...}}
proc aroset::tables::vgs_index {handle device process} {
    variable vgs_columns
    check_process $handle $process
    set path [file join [device_folder $handle $device] vgs_$process.tsv]
    set index {}
    dict for {name rows} [grouped $path $vgs_columns process {1 2}] {
        dict set index $name [lsort -real -index 0 [lmap row $rows {list [lindex $row 4] [lindex $row 7]}]]
    }
    return $index
}

# Temperatures of the Vgs(T) and resistor tables
proc aroset::tables::temperatures {handle} {
    if {![dict exists $handle manifest vgs_temperatures]} {
        aroset::fail "[dict get $handle dir]: the manifest names no Vgs(T) temperatures (run aroset tables)"
    }
    return [dict get $handle manifest vgs_temperatures]
}

# Vgs of a diode-connected DEVICE at a drain current density (A/um), quadratic in ln(density).
# Length and temperature must be points of the grid; a density outside the table fails.
proc aroset::tables::vgs {handle device process length density temperature} {
    set where "tables [dict get $handle dir]: $device at $process"
    foreach {label value} [list L $length density $density temperature $temperature] {
        if {![aroset::is_number $value]} {
            aroset::fail "$where: $label \"$value\" is not a number"
        }
    }
    set index [vgs_index $handle $device $process]
    set name [key $temperature $length]
    if {![dict exists $index $name]} {
        aroset::fail "$where: no Vgs(T) row at L = $length um and $temperature C (lengths [lengths_of $handle $device], temperatures [join [temperatures $handle]])"
    }
    set points [dict get $index $name]
    set lowest [lindex $points 0 0]
    set highest [lindex $points end 0]
    if {$density < $lowest * (1 - 1e-9) || $density > $highest * (1 + 1e-9)} {
        aroset::fail "$where: the density $density A/um at L = $length um lies outside the table ($lowest to $highest A/um)"
    }
    for {set at 1} {$at < [llength $points] - 1 && [lindex $points $at 0] < $density} {incr at} {}
    if {[llength $points] < 3} {
        lassign [lindex $points [expr {$at - 1}]] low_density low_vgs
        lassign [lindex $points $at] high_density high_vgs
        set fraction [expr {log($density / $low_density) / log($high_density / $low_density)}]
        return [expr {$low_vgs + $fraction * ($high_vgs - $low_vgs)}]
    }

    # Vgs bends upward in ln(density) as the device leaves weak inversion, so a chord between two
    # points of the 1-2-5 grid sits up to 0.6 mV high; a parabola through the two points and the
    # nearer outer neighbour follows the bend
    set first [expr {$at - 1}]
    if {$first + 2 >= [llength $points]} {
        set first [expr {[llength $points] - 3}]
    } elseif {$first > 0} {
        set below [expr {log($density / [lindex $points [expr {$first - 1}] 0])}]
        set above [expr {log([lindex $points [expr {$at + 1}] 0] / $density)}]
        if {$below < $above} {
            incr first -1
        }
    }
    set x [expr {log($density)}]
    set vgs 0.0
    foreach i {0 1 2} {
        lassign [lindex $points [expr {$first + $i}]] density_i vgs_i
        set weight 1.0
        foreach j {0 1 2} {
            if {$i != $j} {
                set density_j [lindex $points [expr {$first + $j}] 0]
                set weight [expr {$weight * ($x - log($density_j)) / (log($density_i) - log($density_j))}]
            }
        }
        set vgs [expr {$vgs + $weight * $vgs_i}]
    }
    return $vgs
}

# Sweep rows of DEVICE at PROCESS by temperature, length and VDS: {KEY {row ...}}
proc aroset::tables::sweep_index {handle device process} {
    variable sweep_columns
    check_process $handle $process
    set path [file join [device_folder $handle $device] sweep_$process.tsv]
    return [grouped $path $sweep_columns process {1 2 4}]
}

proc aroset::tables::sweep_rows_at {handle device process temperature length vds} {
    set index [sweep_index $handle $device $process]
    set name [key $temperature $length $vds]
    if {![dict exists $index $name]} {
        aroset::fail "tables [dict get $handle dir]: $device at $process has no sweep at $temperature C, L = $length um, VDS = $vds V"
    }
    return [dict get $index $name]
}

# One table point as a dict of its columns; VGS must be a sweep point
proc aroset::tables::point {handle device process temperature length vds vgs} {
    variable sweep_columns
    foreach row [sweep_rows_at $handle $device $process $temperature $length $vds] {
        if {abs([lindex $row 5] - $vgs) < 1e-6} {
            set point {}
            foreach column $sweep_columns value $row {
                dict set point $column $value
            }
            return $point
        }
    }
    aroset::fail "tables [dict get $handle dir]: $device at $process has no point at VGS = $vgs V ($temperature C, L = $length um, VDS = $vds V)"
}

proc aroset::tables::thermal_voltage {temperature} {
    variable boltzmann
    variable charge
    return [expr {$boltzmann * ($temperature + 273.15) / $charge}]
}

# The row of ROWS with the greatest value in column COLUMN; the first of equal ones
proc aroset::tables::greatest {rows column} {
    set best ""
    foreach row $rows {
        if {$best eq "" || [lindex $row $column] > [lindex $best $column]} {
            set best $row
        }
    }
    return $best
}

# Slope factor n = 1 / (VT max gm/ID) of one sweep: {n N vgs VGS gm_id GM_ID}.
# On this kit's thick-oxide devices the peak lies deep in weak inversion (near VGS = 0), where
# n is about 1.15, while near 20 nA/um gm/ID is lower by half; gm_id_at gives the local value.
proc aroset::tables::slope_factor {handle device process temperature length vds} {
    set best [greatest [sweep_rows_at $handle $device $process $temperature $length $vds] 8]
    set peak [lindex $best 8]
    return [dict create n [expr {1.0 / ([thermal_voltage $temperature] * $peak)}] vgs [lindex $best 5] gm_id $peak]
}

# gm/ID of one sweep at a drain current density (A/um), linear in ln(density) between the two
# sweep points around it, below the first point where the density stops rising
proc aroset::tables::gm_id_at {handle device process temperature length vds density} {
    set rows [sweep_rows_at $handle $device $process $temperature $length $vds]
    set value [density_value $rows $density 8]
    if {$value eq ""} {
        aroset::fail "tables [dict get $handle dir]: $device at $process, $temperature C, L = $length um, VDS = $vds V never reaches $density A/um"
    }
    return $value
}

# Column COLUMN of sweep ROWS at a density, as gm_id_at takes it; empty when the sweep never reaches it
proc aroset::tables::density_value {rows density column} {
    set previous ""
    foreach row $rows {
        if {$previous ne "" && [lindex $row 7] <= [lindex $previous 7]} {
            break
        }
        if {$previous ne "" && [lindex $previous 7] <= $density && $density <= [lindex $row 7]} {
            set fraction [expr {log($density / [lindex $previous 7]) / log([lindex $row 7] / [lindex $previous 7])}]
            return [expr {[lindex $previous $column] + $fraction * ([lindex $row $column] - [lindex $previous $column])}]
        }
        set previous $row
    }
    return ""
}

# gds/ID at a current density (A/um) and a drain-source span VDS
proc aroset::tables::gds_id_at {handle device process temperature length vds density} {
    return [sweep_value_at $handle $device $process $temperature $length $vds $density gds_id_per_v]
}

# A sweep column (gm_id_per_v or gds_id_per_v) at a density, linear in ln(density) as gm_id_at, and
# linear in VDS between the two sweep spans around VDS. A length or VDS off the grid fails.
proc aroset::tables::sweep_value_at {handle device process temperature length vds density column} {
    variable sweep_columns
    set where "tables [dict get $handle dir]: $device at $process"
    foreach {label value} [list temperature $temperature L $length VDS $vds density $density] {
        if {![aroset::is_number $value]} {
            aroset::fail "$where: $label \"$value\" is not a number"
        }
    }
    if {$density <= 0} {
        aroset::fail "$where: a density of $density A/um is not above zero"
    }
    set index [lsearch -exact [lrange $sweep_columns 8 9] $column]
    if {$index < 0} {
        aroset::fail "$where: no sweep column $column (gm_id_per_v or gds_id_per_v)"
    }
    incr index 8

    # the VDS grid of this temperature and length, from the sweep's own rows
    set names [dict keys [sweep_index $handle $device $process]]
    if {![llength [lsearch -all -glob $names "[key $temperature],*"]]} {
        aroset::fail "$where: no sweep at $temperature C"
    }
    set grid [lsort -real [lmap name [lsearch -all -inline -glob $names "[key $temperature $length],*"] {lindex [split $name ,] 2}]]
    if {![llength $grid]} {
        aroset::fail "$where: L = $length um is not a length of the sweep (lengths [lengths_of $handle $device])"
    }
    if {$vds < [lindex $grid 0] || $vds > [lindex $grid end]} {
        aroset::fail "$where: VDS = $vds V at L = $length um and $temperature C is outside the sweep's spans ([join $grid {, }] V)"
    }
    set below [lsearch -real -sorted -increasing -bisect $grid $vds]
    set spans [lrange $grid $below [expr {$below + 1}]]
    if {[lindex $spans 0] == $vds} {
        set spans [lrange $spans 0 0]
    }

    set values {}
    foreach span $spans {
        set value [density_value [sweep_rows_at $handle $device $process $temperature $length $span] $density $index]
        if {$value eq ""} {
            aroset::fail "$where, $temperature C, L = $length um, VDS = $span V never reaches $density A/um"
        }
        lappend values $value
    }
    if {[llength $values] == 1} {
        return [lindex $values 0]
    }
    lassign $spans low high
    lassign $values low_value high_value
    return [expr {$low_value + ($vds - $low) / ($high - $low) * ($high_value - $low_value)}]
}

# Resistance of one segment W x L at a resistor corner (nom, high, low) and temperature on the grid,
# flat as ngspice simulates it or with the stated coefficient applied from 25 C
proc aroset::tables::resistance {handle corner width length temperature case} {
    variable resistor_columns
    if {$case ni {flat stated}} {
        aroset::fail "tables [dict get $handle dir]: unknown resistor case \"$case\" (flat or stated)"
    }
    set path [file join [dict get $handle dir] res_xhigh_po resistance.tsv]
    set index [grouped $path $resistor_columns res_corner {2 3 4}]
    set name [key $width $length $temperature]
    if {[dict exists $index $name]} {
        foreach row [dict get $index $name] {
            if {[lindex $row 0] eq $corner} {
                return [lindex $row [expr {$case eq "stated" ? 9 : 5}]]
            }
        }
    }
    aroset::fail "tables [dict get $handle dir]: no res_xhigh_po segment $width x $length um at res $corner and $temperature C"
}
