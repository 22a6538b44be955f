# aroset solve: the zero-drift ratio R1/Rs, from the paper's inputs and from the kit's tables

namespace eval aroset::solve {
    # beta-multiplier reference paper, section 3. Its dVT/dT is k/q, so n = 1 there.
    variable paper [dict create alpha1 [expr {1.0 / 3}] alpha2 1 beta 24 dvt_dt 0.087e-3 dvgs_dt -0.3e-3]
    variable paper_ratio 3.255
}

# R1/Rs from alpha1 (R1/Rs) n ln(beta) dVT/dT + alpha2 dVgs3/dT = 0, slopes in V/C
proc aroset::solve::zero_drift_ratio {alpha1 alpha2 beta dvt_dt dvgs_dt {n 1}} {
    set inputs [list alpha1 $alpha1 alpha2 $alpha2 beta $beta dVT/dT $dvt_dt dVgs3/dT $dvgs_dt n $n]
    foreach {name value} $inputs {
        if {![aroset::is_number $value]} {
            aroset::fail "zero-drift ratio: $name = \"$value\" is not a number"
        }
    }
    if {$beta <= 1} {
        aroset::fail "zero-drift ratio: beta = $beta, and it must be above 1 so that ln(beta) is above 0"
    }
    foreach {name value} [list alpha1 $alpha1 alpha2 $alpha2 dVT/dT $dvt_dt n $n] {
        if {$value <= 0} {
            aroset::fail "zero-drift ratio: $name = $value, and it must be above 0"
        }
    }
    set ratio [expr {-$alpha2 * $dvgs_dt / ($alpha1 * $n * log($beta) * $dvt_dt)}]
    if {$ratio <= 0} {
        aroset::fail [format "zero-drift ratio: R1/Rs comes out at %.4g, not above 0 (dVgs3/dT = %g V/C must be below 0)" \
            $ratio $dvgs_dt]
    }
    return $ratio
}

# Paper recompute, to three decimals
proc aroset::solve::paper_check {} {
    variable paper
    variable paper_ratio
    set inputs [lmap name {alpha1 alpha2 beta dvt_dt dvgs_dt} {dict get $paper $name}]
    if {[catch {zero_drift_ratio {*}$inputs} ratio]} {
        aroset::fail "paper recompute: $ratio, and the paper gives R1/Rs = $paper_ratio"
    }
    set found [format %.3f $ratio]
    if {$found ne $paper_ratio} {
        aroset::fail "paper recompute: R1/Rs = $found, and the paper gives $paper_ratio"
    }
    return $found
}

proc aroset::solve::paper_main {} {
    variable paper
    set ratio [paper_check]
    puts [format "alpha1 = %.4g, alpha2 = %g, beta = %g, dVT/dT = %g mV/C, dVgs3/dT = %g mV/C, n = 1" \
        [dict get $paper alpha1] [dict get $paper alpha2] [dict get $paper beta] \
        [expr {[dict get $paper dvt_dt] * 1e3}] [expr {[dict get $paper dvgs_dt] * 1e3}]]
    puts "R1/Rs = $ratio"
}

# Sizing stub, refused while the recompute fails
# Kit solve

namespace eval aroset::solve {
    variable cases {flat stated}

    # near M4's drain in the core (1.92 V at tt, 3.3 V, 27 C)
    variable m4_drain 2.0

    # table VDS nearest M4's span
    variable slope_vds 1.65

    # R1/Rs search
    variable ratio_span {1 100}
    variable scan_points 400

    variable drift_columns {fit r1_over_rs process res case drift_ppm_per_c}
    variable pair_columns {process res case temp_c rs_ohm vrs_v i1_a density_a_per_um vgs3_table_v vgs3_pair_v}
    variable slope_columns {process res case temp_c vrs_v vt_ln_beta_v n_pair n_table n_pair_over_table
        dvgs3_dt_v_per_c r1_over_rs_at_temp}
}

# A design ratio: a number or {NUMERATOR DENOMINATOR}
proc aroset::solve::ratio_entry {design key} {
    set value [aroset::dictfile::need $design $key]
    set where [aroset::dictfile::where $design $key]
    if {[llength $value] == 1} {
        set value [list $value 1]
    }
    if {[llength $value] != 2} {
        aroset::fail "$where: $key must be a number or {NUMERATOR DENOMINATOR}, not \"$value\""
    }
    foreach part $value {
        if {![aroset::is_number $part] || $part <= 0} {
            aroset::fail "$where: $key must be a number or {NUMERATOR DENOMINATOR} above 0, not \"$value\""
        }
    }
    return [expr {double([lindex $value 0]) / [lindex $value 1]}]
}

# The [[corner]] entries of a limits file, in file order, as dicts of name, process, res and cap (text)
# and temp and vdd (numbers) where given, and entry, the corner's name or place for messages.
# res is nom when not given. Every key of NEEDED must be given.
proc aroset::solve::corner_entries {path {needed {}}} {
    set corners {}
    set index 0
    foreach entry [aroset::toml::tables [aroset::toml::read $path] corner] {
        incr index
        set corner [dict create entry "corner $index" res nom]
        if {[dict exists $entry name]} {
            dict set corner entry "corner \"[dict get $entry name]\""
        }
        foreach key {name process res cap temp vdd} {
            if {[dict exists $entry $key]} {
                dict set corner $key [dict get $entry $key]
            }
        }
        set label [dict get $corner entry]

        foreach key [list process {*}$needed] {
            if {![dict exists $corner $key]} {
                aroset::fail "$path: $label has no $key"
            }
        }
        foreach key {temp vdd} {
            if {[dict exists $corner $key] && ![aroset::is_number [dict get $corner $key]]} {
                aroset::fail "$path: $label: $key is not a number: [dict get $corner $key]"
            }
        }
        if {[dict get $corner process] ni {tt ss ff sf fs}} {
            aroset::fail "$path: unknown process corner \"[dict get $corner process]\" (tt, ss, ff, sf or fs)"
        }
        if {[dict get $corner res] ni {nom high low}} {
            aroset::fail "$path: unknown res corner \"[dict get $corner res]\" (nom, high or low)"
        }
        lappend corners $corner
    }
    return $corners
}

# Distinct {process res} corners of a limits file, in file order
proc aroset::solve::limits_corners {path} {
    set corners {}
    foreach corner [corner_entries $path] {
        set pair [list [dict get $corner process] [dict get $corner res]]
        if {$pair ni $corners} {
            lappend corners $pair
        }
    }
    if {![llength $corners]} {
        aroset::fail "$path: no \[\[corner\]\] with a process"
    }
    return $corners
}

# Solve inputs
proc aroset::solve::inputs {block options} {
    set files [aroset::dictfile::block_files $block [dict get $options --sizing] [dict get $options --design]]
    set sizing [dict get $files sizing]
    set design [dict get $files design]
    set kit [aroset::dictfile::need $design kit]
    aroset::kit::root $kit [aroset::dictfile::where $design kit]

    set m3_units [aroset::dictfile::count $sizing M3 units]
    set m4_units [aroset::dictfile::count $sizing M4 units]
    set beta [aroset::dictfile::need $design beta]
    if {![aroset::is_number $beta] || abs($beta * $m3_units - $m4_units) > 1e-9} {
        aroset::fail "[aroset::dictfile::where $design beta]: beta is $beta, and the sizing file has M4/M3 = $m4_units/$m3_units units"
    }
    set device [aroset::dictfile::field $sizing nunit model]
    set width [aroset::dictfile::length $sizing nunit w]
    set length [aroset::dictfile::length $sizing nunit l]
    aroset::kit::bin_of $kit $device $width $length [aroset::dictfile::where $sizing nunit]

    set temperature [aroset::dictfile::need $design temperature]
    foreach key {min max design} {
        if {![dict exists $temperature $key] || ![aroset::is_number [dict get $temperature $key]]} {
            aroset::fail "[aroset::dictfile::where $design temperature]: temperature needs a number for $key"
        }
    }

    set limits signoff/$block.limits.toml
    if {[dict exists $options --limits]} {
        set limits [dict get $options --limits]
    }
    return [dict create block $block kit $kit \
        alpha1 [ratio_entry $design alpha1] alpha2 [ratio_entry $design alpha2] \
        beta [expr {double($m4_units) / $m3_units}] m3_units $m3_units m4_units $m4_units \
        device $device width $width length $length \
        segments [aroset::dictfile::count $sizing Rs segments] \
        segment_w [aroset::dictfile::length $sizing segment w] \
        segment_l [aroset::dictfile::length $sizing segment l] \
        tmin [dict get $temperature min] tmax [dict get $temperature max] \
        tdesign [dict get $temperature design] \
        corners [limits_corners $limits]]
}

# Drift figures

# Box drift in ppm/C
proc aroset::solve::box_drift {temperatures values} {
    if {[llength $values] != [llength $temperatures] || [llength $values] < 2} {
        aroset::fail "box drift: [llength $values] values for [llength $temperatures] temperatures"
    }
    set span [expr {[tcl::mathfunc::max {*}$temperatures] - [tcl::mathfunc::min {*}$temperatures]}]
    set mean [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
    if {$span <= 0 || $mean <= 0} {
        aroset::fail "box drift: the temperature span is $span C and the mean $mean"
    }
    return [expr {([tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values]) / ($mean * $span) * 1e6}]
}

# VREF is proportional to V(Rs) + x Vgs3 with x = (alpha2 / alpha1) (Rs / R1), because R2/Rs is fixed
proc aroset::solve::vref_shape {series alpha1 alpha2 ratio} {
    set x [expr {$alpha2 / ($alpha1 * $ratio)}]
    return [lmap vrs [dict get $series vrs] vgs [dict get $series vgs3] {expr {$vrs + $x * $vgs}}]
}

proc aroset::solve::ratio_drift {series alpha1 alpha2 ratio} {
    return [box_drift [dict get $series temperatures] [vref_shape $series $alpha1 $alpha2 $ratio]]
}

# Signed end-to-end slope in ppm/C
proc aroset::solve::ratio_slope {series alpha1 alpha2 ratio} {
    set values [vref_shape $series $alpha1 $alpha2 $ratio]
    set temperatures [dict get $series temperatures]
    set mean [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
    return [expr {([lindex $values end] - [lindex $values 0]) \
        / ($mean * ([lindex $temperatures end] - [lindex $temperatures 0])) * 1e6}]
}

# Worst corner, the first on a tie
proc aroset::solve::worst {drifts} {
    if {![dict size $drifts]} {
        aroset::fail "worst drift: no corner to judge"
    }
    set found ""
    dict for {key value} $drifts {
        if {$found eq "" || $value > [lindex $found 1]} {
            set found [list $key $value]
        }
    }
    return $found
}

# Worst drift at one ratio
proc aroset::solve::worst_drift {series alpha1 alpha2 ratio} {
    set drifts {}
    dict for {key one} $series {
        dict set drifts $key [ratio_drift $one $alpha1 $alpha2 $ratio]
    }
    return [worst $drifts]
}

# Least value of COMMAND X for X in LOW to HIGH, as {X VALUE}.
# The golden section between the neighbours of the best scan point is enough for a quasi-convex function,
# which the worst box drift is. A least point at either end of the span fails.
proc aroset::solve::minimise {command low high {points 400} {tolerance 1e-7}} {
    if {!($low > 0 && $high > $low && $points >= 3)} {
        aroset::fail "minimise: the span $low to $high with $points points cannot be scanned"
    }
    set best 0
    set scan {}
    for {set index 0} {$index <= $points} {incr index} {
        set x [expr {$low * pow(double($high) / $low, double($index) / $points)}]
        set value [{*}$command $x]
        lappend scan $x $value
        if {$index == 0 || $value < $least} {
            set best $index
            set least $value
        }
    }
    if {$best == 0 || $best == $points} {
        aroset::fail [format "minimise: the least value %.4g lies at the end of the span, x = %.4g (span %g to %g)" \
            $least [lindex $scan [expr {2 * $best}]] $low $high]
    }
    set a [lindex $scan [expr {2 * ($best - 1)}]]
    set b [lindex $scan [expr {2 * ($best + 1)}]]
    set golden [expr {(sqrt(5.0) - 1) / 2}]
    set c [expr {$b - $golden * ($b - $a)}]
    set d [expr {$a + $golden * ($b - $a)}]
    set fc [{*}$command $c]
    set fd [{*}$command $d]
    while {$b - $a > $tolerance * $b} {
        if {$fc <= $fd} {
            set b $d
            set d $c
            set fd $fc
            set c [expr {$b - $golden * ($b - $a)}]
            set fc [{*}$command $c]
        } else {
            set a $c
            set c $d
            set fc $fd
            set d [expr {$a + $golden * ($b - $a)}]
            set fd [{*}$command $d]
        }
    }
    set x [expr {($a + $b) / 2}]
    set value [{*}$command $x]
    if {$least < $value} {
        return [list [lindex $scan [expr {2 * $best}]] $least]
    }
    return [list $x $value]
}

# Ratio with the least worst drift, as {RATIO KEY DRIFT}
proc aroset::solve::fit_ratio {series alpha1 alpha2} {
    variable ratio_span
    variable scan_points
    set command [list apply {{series alpha1 alpha2 ratio} {
        lindex [aroset::solve::worst_drift $series $alpha1 $alpha2 $ratio] 1
    }} $series $alpha1 $alpha2]
    lassign [minimise $command {*}$ratio_span $scan_points] ratio
    return [list $ratio {*}[worst_drift $series $alpha1 $alpha2 $ratio]]
}

# Linear in temperature
proc aroset::solve::interpolate {temperatures values t} {
    set index [lsearch -real -sorted -increasing -bisect $temperatures $t]
    if {$index < 0 || $index >= [llength $temperatures] || ($index == [llength $temperatures] - 1 && $t != [lindex $temperatures end])} {
        aroset::fail "interpolate: $t C lies outside [lindex $temperatures 0] to [lindex $temperatures end] C"
    }
    if {$t == [lindex $temperatures $index]} {
        return [lindex $values $index]
    }
    set t0 [lindex $temperatures $index]
    set t1 [lindex $temperatures $index+1]
    set v0 [lindex $values $index]
    set v1 [lindex $values $index+1]
    return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / double($t1 - $t0)}]
}

# Pair decks

proc aroset::solve::label {res case} {
    return ${res}_$case
}

# Pair deck of one process corner, a pair for each {res case}
proc aroset::solve::pair_deck {inputs process circuits temperatures resistances} {
    variable m4_drain
    set kit [dict get $inputs kit]
    set model sky130_fd_pr__[dict get $inputs device]
    set size "W=[dict get $inputs width] L=[dict get $inputs length] nf=1"
    set lines [list "* aroset solve: M3/M4 pairs of [dict get $inputs block] at $process with an ideal mirror (an analysis deck, not the block)" \
        [aroset::kit::header $kit $process nom nom "aroset solve"] ".option seed=1"]

    # Tight tolerances, because at the default reltol V(Rs) and Vgs3 jitter by about 0.1 mV between temperatures
    lappend lines ".option reltol=1e-6 vntol=1e-9 abstol=1e-16"
    set names {}
    foreach circuit $circuits {
        set name [label {*}$circuit]
        lappend names $name
        lappend lines "" "* pair $name: res [lindex $circuit 0], [lindex $circuit 1] resistor"
        lappend lines "Vdrain_$name d_$name 0 $m4_drain"
        lappend lines "Fmirror_$name g_$name 0 Vdrain_$name 1"
        for {set unit 1} {$unit <= [dict get $inputs m3_units]} {incr unit} {
            lappend lines "XM3_${name}_$unit g_$name g_$name 0 0 $model $size"
        }
        for {set unit 1} {$unit <= [dict get $inputs m4_units]} {incr unit} {
            lappend lines "XM4_${name}_$unit d_$name g_$name s_$name 0 $model $size"
        }
        lappend lines "Rs_$name s_$name 0 [lindex [dict get $resistances $name] 0]"
        lappend lines ".nodeset v(g_$name)=0.75 v(s_$name)=0.12"
    }

    # Rs from the table at each temperature
    lappend lines "" ".control" "set numdgt=10"
    foreach name $names {
        lappend lines "compose rs_${name}_ohm values [join [dict get $resistances $name]]"
    }
    lappend lines "let index = 0" "foreach t [join $temperatures]" "  option temp = \$t"
    foreach name $names {
        lappend lines "  alter rs_$name = rs_${name}_ohm\[index\]"
    }
    lappend lines "  op" "  echo pair_temperature \$t"
    set printed {}
    foreach name $names {
        lappend lines "  let rs_$name = @rs_$name\[resistance\]" "  let vrs_$name = v(s_$name)" \
            "  let i1_$name = -i(vdrain_$name)" "  let vgs_$name = v(g_$name)"
        lappend printed rs_$name vrs_$name i1_$name vgs_$name
    }
    lappend lines "  print [join $printed]" "  let index = index + 1" "end" ".endc" ".end"
    return "[join $lines \n]\n"
}

# Pair figures: LABEL {TEMP {rs R vrs V i1 I vgs V} ...}
proc aroset::solve::pair_figures {output names temperatures} {
    set figures {}
    set current ""
    foreach line [split $output \n] {
        if {[regexp {^pair_temperature\s+(\S+)$} $line -> current]} {
            continue
        }
        if {$current ne "" && [regexp {^(rs|vrs|i1|vgs)_(\S+)\s*=\s*(\S+)$} $line -> kind name value]} {
            if {![aroset::is_number $value]} {
                aroset::fail "pair $name at $current C: $kind is \"$value\", not a number"
            }
            dict set figures $name $current $kind $value
        }
    }
    foreach name $names {
        foreach t $temperatures {
            foreach kind {rs vrs i1 vgs} {
                if {![dict exists $figures $name $t $kind]} {
                    aroset::fail "pair $name printed no $kind at $t C"
                }
            }
            # The ideal mirror balances at zero current too, so a pair that fell there is refused.
            if {[dict get $figures $name $t vrs] < 0.01 || [dict get $figures $name $t i1] <= 0} {
                aroset::fail [format "pair %s at %s C sits near zero current (V(Rs) %.4g V, I1 %.4g A)" \
                    $name $t [dict get $figures $name $t vrs] [dict get $figures $name $t i1]]
            }
        }
    }
    return $figures
}

# Pair runs, one deck a process corner
proc aroset::solve::run_pairs {inputs tables temperatures jobs folder} {
    variable cases
    set runs {}
    set expected {}
    set processes {}
    foreach corner [dict get $inputs corners] {
        lassign $corner process res
        foreach case $cases {
            dict lappend processes $process [list $res $case]
        }
    }
    dict for {process circuits} $processes {
        set resistances {}
        foreach circuit $circuits {
            lassign $circuit res case
            dict set resistances [label $res $case] [lmap t $temperatures {
                expr {[dict get $inputs segments] * [segment_ohms $inputs $tables $res $t $case]}
            }]
        }
        set run [file join $folder $process]
        file delete -force $run
        file mkdir $run
        aroset::write_files [dict create [file join $run pairs.sp] \
            [pair_deck $inputs $process $circuits $temperatures $resistances]]
        lappend runs $run pairs.sp
        dict set expected $run [list $process [dict keys $resistances] $resistances]
    }

    set pairs {}
    foreach {run output} [aroset::jobs::ngspice $runs $jobs] {
        lassign [dict get $expected $run] process names resistances
        set figures [pair_figures $output $names $temperatures]
        foreach name $names {
            foreach t $temperatures ohms [dict get $resistances $name] {
                set used [dict get $figures $name $t rs]
                if {abs($used - $ohms) > 1e-6 * $ohms} {
                    aroset::fail "$run: pair $name had Rs = $used Ohm at $t C, and the table gives $ohms Ohm"
                }
            }
        }
        dict set pairs $process $figures
    }
    return $pairs
}

# One segment in Ohm, interpolated off the grid
proc aroset::solve::segment_ohms {inputs tables res t case} {
    set grid [aroset::tables::temperatures $tables]
    if {[lsearch -exact -real $grid $t] >= 0} {
        return [aroset::tables::resistance $tables $res [dict get $inputs segment_w] [dict get $inputs segment_l] $t $case]
    }
    set index [lsearch -real -sorted -increasing -bisect $grid $t]
    set pair [lrange $grid $index $index+1]
    set values [lmap point $pair {
        aroset::tables::resistance $tables $res [dict get $inputs segment_w] [dict get $inputs segment_l] $point $case
    }]
    return [interpolate $pair $values $t]
}

# The solve

# Drift temperatures
proc aroset::solve::drift_temperatures {inputs tables} {
    set grid [aroset::tables::temperatures $tables]
    set points [lmap t $grid {expr {$t >= [dict get $inputs tmin] && $t <= [dict get $inputs tmax] ? $t : [continue]}}]
    if {[lindex $points 0] != [dict get $inputs tmin] || [lindex $points end] != [dict get $inputs tmax]} {
        aroset::fail "the Vgs tables run from [lindex $grid 0] to [lindex $grid end] C, and the design from [dict get $inputs tmin] to [dict get $inputs tmax] C"
    }
    return $points
}

# Series of each {process res case}
proc aroset::solve::corner_series {inputs tables temperatures pairs} {
    variable cases
    set series {}
    set cell [expr {[dict get $inputs m3_units] * [dict get $inputs width]}]
    foreach corner [dict get $inputs corners] {
        lassign $corner process res
        foreach case $cases {
            set figures [dict get $pairs $process [label $res $case]]
            set one [dict create temperatures $temperatures]
            foreach t $temperatures {
                set i1 [dict get $figures $t i1]
                set density [expr {$i1 / $cell}]
                dict lappend one rs [dict get $figures $t rs]
                dict lappend one vrs [dict get $figures $t vrs]
                dict lappend one i1 $i1
                dict lappend one density $density
                dict lappend one vgs3 [aroset::tables::vgs $tables [dict get $inputs device] $process \
                    [dict get $inputs length] $density $t]
                dict lappend one vgs3_pair [dict get $figures $t vgs]
            }
            dict set series [list $process $res $case] $one
        }
    }
    return $series
}

# n and the slope-only ratio at the design temperature
proc aroset::solve::slope_factors {inputs tables pairs series} {
    variable cases
    variable slope_vds
    set t [dict get $inputs tdesign]
    set vt_ln_beta [expr {[aroset::tables::thermal_voltage $t] * log([dict get $inputs beta])}]
    set dvt_dt [expr {[aroset::tables::thermal_voltage 1] - [aroset::tables::thermal_voltage 0]}]
    set slopes {}
    foreach corner [dict get $inputs corners] {
        lassign $corner process res
        set table [dict get [aroset::tables::slope_factor $tables [dict get $inputs device] $process $t \
            [dict get $inputs length] $slope_vds] n]
        foreach case $cases {
            set key [list $process $res $case]
            set vrs [dict get $pairs $process [label $res $case] $t vrs]
            set n [expr {$vrs / $vt_ln_beta}]

            # Vgs3 along the PTAT bias, between the grid points on either side
            set temperatures [dict get $series $key temperatures]
            set index [lsearch -real -sorted -increasing -bisect $temperatures $t]
            set index [expr {min(max($index, 0), [llength $temperatures] - 2)}]
            set vgs3 [dict get $series $key vgs3]
            set dvgs_dt [expr {([lindex $vgs3 $index+1] - [lindex $vgs3 $index]) \
                / ([lindex $temperatures $index+1] - [lindex $temperatures $index])}]
            set ratio [zero_drift_ratio [dict get $inputs alpha1] [dict get $inputs alpha2] [dict get $inputs beta] \
                $dvt_dt $dvgs_dt $n]
            dict set slopes $key [dict create vrs $vrs vt_ln_beta $vt_ln_beta n_pair $n n_table $table \
                dvgs_dt $dvgs_dt ratio $ratio]
        }
    }
    return $slopes
}

# Fits: flat, stated, both at one ratio
proc aroset::solve::fits {inputs series} {
    set alpha1 [dict get $inputs alpha1]
    set alpha2 [dict get $inputs alpha2]
    set fits {}
    foreach fit {flat stated both} {
        set chosen [dict filter $series script {key value} {
            expr {$fit eq "both" || [lindex $key 2] eq $fit}
        }]
        lassign [fit_ratio $chosen $alpha1 $alpha2] ratio worst_key worst_value
        set drifts {}
        dict for {key one} $series {
            dict set drifts $key [ratio_drift $one $alpha1 $alpha2 $ratio]
        }
        dict set fits $fit [dict create ratio $ratio worst $worst_key worst_drift $worst_value drifts $drifts]
    }
    return $fits
}

# The solve, without printing
proc aroset::solve::kit_solve {block options} {
    set inputs [inputs $block $options]
    set jobs [aroset::jobs::count_option [dict get $options --jobs]]
    set tables [aroset::tables::open [dict get $options --tables]]
    set temperatures [drift_temperatures $inputs $tables]
    set simulated $temperatures
    if {[dict get $inputs tdesign] ni $temperatures} {
        lappend simulated [dict get $inputs tdesign]
    }
    set pairs [run_pairs $inputs $tables $simulated $jobs [file join [dict get $options --out] $block.runs]]
    set series [corner_series $inputs $tables $temperatures $pairs]
    return [dict create inputs $inputs temperatures $temperatures series $series \
        slopes [slope_factors $inputs $tables $pairs $series] fits [fits $inputs $series]]
}

proc aroset::solve::corner_name {key} {
    lassign $key process res
    return $process/$res
}

# Summary lines
proc aroset::solve::summary {result} {
    set lines {}
    set fits [dict get $result fits]
    lappend lines [format "R1/Rs = %.4f (flat), %.4f (stated), %.4f (both at one ratio)" \
        [dict get $fits flat ratio] [dict get $fits stated ratio] [dict get $fits both ratio]]
    foreach fit {flat stated both} {
        # the minimax leaves two or more corners level at the worst drift
        set worst [dict get $fits $fit worst_drift]
        set level {}
        dict for {key drift} [dict get $fits $fit drifts] {
            if {($fit eq "both" || [lindex $key 2] eq $fit) && $drift >= $worst * (1 - 1e-4)} {
                lappend level "[corner_name $key] [lindex $key 2]"
            }
        }
        lappend lines [format "  %-6s worst drift %.2f ppm/C at %s" $fit $worst [join $level {, }]]
    }
    lappend lines "" "predicted box drift in ppm/C at each ratio:"
    lappend lines [format "  %-8s %-7s %9s %9s %9s" corner case "at flat" "at stated" "at both"]
    dict for {key one} [dict get $result series] {
        set row [format "  %-8s %-7s" [corner_name $key] [lindex $key 2]]
        foreach fit {flat stated both} {
            append row [format " %9.2f" [dict get $fits $fit drifts $key]]
        }
        lappend lines $row
    }
    set t [dict get $result inputs tdesign]
    lappend lines "" "at $t C: n = V(Rs) / (VT ln(beta)) of the pair against the table's slope factor,"
    lappend lines "and R1/Rs from the slopes at $t C alone with the pair's n:"
    lappend lines [format "  %-8s %-7s %9s %8s %8s %8s %11s %7s" corner case "V(Rs) mV" "n pair" "n table" \
        "ratio" "dVgs3 mV/C" "R1/Rs"]
    dict for {key slope} [dict get $result slopes] {
        lappend lines [format "  %-8s %-7s %9.2f %8.4f %8.4f %8.4f %11.4f %7.3f" [corner_name $key] [lindex $key 2] \
            [expr {[dict get $slope vrs] * 1e3}] [dict get $slope n_pair] [dict get $slope n_table] \
            [expr {[dict get $slope n_pair] / [dict get $slope n_table]}] [expr {[dict get $slope dvgs_dt] * 1e3}] \
            [dict get $slope ratio]]
    }
    set largest 0
    dict for {key one} [dict get $result series] {
        foreach table [dict get $one vgs3] pair [dict get $one vgs3_pair] {
            set largest [expr {max($largest, abs($table - $pair))}]
        }
    }
    lappend lines "" [format "Vgs3 from the tables differs from the pair's M3 by at most %.3f mV" [expr {$largest * 1e3}]]
    return $lines
}

# Result files
proc aroset::solve::result_files {result block out} {
    variable drift_columns
    variable pair_columns
    variable slope_columns
    set drift_rows {}
    dict for {fit one} [dict get $result fits] {
        dict for {key drift} [dict get $one drifts] {
            lappend drift_rows [list $fit [format %.5f [dict get $one ratio]] {*}$key [format %.3f $drift]]
        }
    }
    set pair_rows {}
    dict for {key one} [dict get $result series] {
        foreach t [dict get $one temperatures] rs [dict get $one rs] vrs [dict get $one vrs] i1 [dict get $one i1] \
                density [dict get $one density] vgs3 [dict get $one vgs3] pair [dict get $one vgs3_pair] {
            lappend pair_rows [list {*}$key $t [format %.1f $rs] [format %.7f $vrs] [format %.6e $i1] \
                [format %.6e $density] [format %.7f $vgs3] [format %.7f $pair]]
        }
    }
    set slope_rows {}
    set t [dict get $result inputs tdesign]
    dict for {key slope} [dict get $result slopes] {
        lappend slope_rows [list {*}$key $t [format %.7f [dict get $slope vrs]] [format %.7f [dict get $slope vt_ln_beta]] \
            [format %.5f [dict get $slope n_pair]] [format %.5f [dict get $slope n_table]] \
            [format %.5f [expr {[dict get $slope n_pair] / [dict get $slope n_table]}]] \
            [format %.6e [dict get $slope dvgs_dt]] [format %.5f [dict get $slope ratio]]]
    }
    return [dict create \
        [file join $out $block.tsv] [aroset::tables::tsv $drift_columns $drift_rows] \
        [file join $out ${block}_pairs.tsv] [aroset::tables::tsv $pair_columns $pair_rows] \
        [file join $out ${block}_slope.tsv] [aroset::tables::tsv $slope_columns $slope_rows]]
}

proc aroset::solve::main {block options} {
    puts "paper recompute: R1/Rs = [paper_check]"
    set result [kit_solve $block $options]
    foreach line [summary $result] {
        puts $line
    }
    set files [result_files $result $block [dict get $options --out]]
    aroset::write_files $files
    foreach path [dict keys $files] {
        puts "wrote $path"
    }
}
