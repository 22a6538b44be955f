# aroset model: the Verilog-A model's coefficients at each process and resistor corner, fitted to the
# model data of the datasheet, and the runs that write that data

namespace eval aroset::model {
    variable processes {tt ss ff sf fs}
    variable resistor_corners {low nom high}
    variable start_temperatures {-40 27 125}
    variable start_supplies {2.7 3.3 3.6}
    variable columns {process res quantity temp vdd code value}
    variable quantities {vref_v idd_ua rout_mohm settle_us}
    variable dc_deck benches/model_dc.sp
    variable check_deck benches/model_check.sp
    variable nodeset benches/model_nodeset.spice
    variable holdout_deck benches/model_holdout.sp

    # Terms of each fit as powers of x (temperature), u (trim code) and dv (supply), with the model's
    # name of each coefficient. VREF and the supply current take x to the fifth power and u to the
    # second, dv times x to the third and dv squared times x; the model data hold eight temperatures,
    # five codes and four supplies. Each quantity's largest residual over the data is bounded, at a
    # quarter of the model bench's tolerance for VREF and the supply current.
    variable fits {}
    foreach {quantity names} {vref_v {a b c} idd_ua {i k m}} {
        lassign $names dc supply square
        set terms {}
        set coefficient_names {}
        for {set power 0} {$power <= 5} {incr power} {
            for {set code_power 0} {$code_power <= 2} {incr code_power} {
                lappend terms [list $power $code_power 0]
                lappend coefficient_names $dc$power$code_power
            }
        }
        for {set power 0} {$power <= 3} {incr power} {
            lappend terms [list $power 0 1]
            lappend coefficient_names $supply$power
        }
        for {set power 0} {$power <= 1} {incr power} {
            lappend terms [list $power 0 2]
            lappend coefficient_names $square$power
        }
        dict set fits $quantity [dict create names $coefficient_names terms $terms]
    }
    dict set fits vref_v residual 0.25e-3
    dict set fits vref_v relative 0
    dict set fits idd_ua residual 0.0125
    dict set fits idd_ua relative 1
    dict set fits rout_mohm {names {r0 r1 r2 r3} terms {{0 0 0} {1 0 0} {2 0 0} {3 0 0}} residual 0.02 relative 1}
    dict set fits settle_us {names {s00 s01 s02 s10 s11 s12 s20 s21 s22}
        terms {{0 0 0} {0 0 1} {0 0 2} {1 0 0} {1 0 1} {1 0 2} {2 0 0} {2 0 1} {2 0 2}} residual 0.01 relative 1}
    unset quantity names dc supply square terms coefficient_names power code_power
}

# the model's variables

# x, u and dv of the model for a temperature in C, a trim code and a supply in V
proc aroset::model::variables {temperature code vdd} {
    return [list [expr {($temperature - 27.0) / 100.0}] [expr {($code - 7.5) / 7.5}] [expr {$vdd - 3.3}]]
}

proc aroset::model::term_value {term variables} {
    set value 1.0
    foreach power $term variable $variables {
        set value [expr {$value * $variable ** $power}]
    }
    return $value
}

# process and resistor corner as the model's integer parameters
proc aroset::model::corner_index {process res} {
    variable processes
    variable resistor_corners
    set p [lsearch -exact $processes $process]
    set r [lsearch -exact $resistor_corners $res]
    if {$p < 0 || $r < 0} {
        aroset::fail "no model corner $process, res $res"
    }
    return [list $p [expr {$r - 1}]]
}

# characterisation

# Every run of the model data: {deck FILE point POINT} by folder name
proc aroset::model::plan {} {
    variable processes
    variable resistor_corners
    variable start_temperatures
    variable start_supplies
    variable dc_deck
    variable check_deck
    set runs {}
    foreach process $processes {
        foreach res $resistor_corners {
            set corner [dict create corner ${process}_$res process $process res $res cap $res seed 0]
            dict set runs dc_${process}_$res [dict create deck $dc_deck point [dict merge $corner {temp 27 vdd 3.3}]]
            foreach temperature $start_temperatures {
                foreach vdd $start_supplies {
                    dict set runs start_${process}_${res}_${temperature}_$vdd [dict create deck $check_deck \
                        point [dict merge $corner [dict create temp $temperature vdd $vdd]]]
                }
            }
        }
    }
    return $runs
}

# The kit, the netlist, the words that name it and the job count of a step's OPTIONS
proc aroset::model::inputs {block options} {
    set design [aroset::dictfile::load [dict get $options --design] design]
    set kit [aroset::dictfile::need $design kit]
    aroset::kit::root $kit [aroset::dictfile::where $design kit]
    set netlist [dict get $options --netlist]
    set source "the extracted netlist $netlist"
    if {$netlist eq ""} {
        set netlist [aroset::datasheet::signed_netlist $block [dict get $options --signoff]]
        set source "the extracted netlist of the last sign-off run"
    }
    return [list $kit $netlist $source [aroset::jobs::count_option [dict get $options --jobs]]]
}

# TEXT with LINE put after its include of FILE
proc aroset::model::after_include {text file line} {
    set include ".include [file normalize $file]"
    return [string map [list "\n$include\n" "\n$include\n$line\n"] $text]
}

# Run DECKS ({folder deck ...}) and return {folder output ...}. Every failed run fails the step, but an
# overflow that a later gmin stepping got past does not count as a failure.
proc aroset::model::run_decks {decks count settings} {
    set outputs {}
    set failures {}
    foreach {folder result} [aroset::jobs::ngspice_each $decks $count $settings] {
        lassign $result output failure
        if {$failure ne "" && ([string match "ngspice failed*" $failure]
                || [aroset::jobs::error_line [gmin_recovered $output]] ne "")} {
            lappend failures $failure
        }
        dict set outputs $folder $output
    }
    if {[llength $failures]} {
        aroset::fail [join $failures \n]
    }
    return $outputs
}

# The model data of BLOCK on the extracted netlist, written to OUT as a table
proc aroset::model::characterise {block options} {
    variable nodeset
    variable check_deck
    lassign [inputs $block $options] kit netlist source count
    set work [file normalize [file join [dict get $options --work] model]]

    set decks {}
    set runs [plan]
    dict for {name run} $runs {
        set folder [file join $work $name]
        file delete -force $folder
        file mkdir $folder
        set text [aroset::datasheet::fallback_deck $kit [dict get $run deck] $netlist [dict get $run point]]
        # The check deck runs on the model too, so the running state of the netlist's nets is added
        # here, after the netlist.
        if {[dict get $run deck] eq $check_deck} {
            set text [after_include $text $netlist ".include [file normalize $nodeset]"]
        }
        aroset::write_files [dict create [file join $folder deck.sp] $text]
        lappend decks $folder deck.sp
    }
    set outputs [run_decks $decks $count $aroset::datasheet::spiceinit]

    set rows {}
    dict for {name run} $runs {
        set folder [file join $work $name]
        set point [dict get $run point]
        if {[string match dc_* $name]} {
            set path [file join $folder model_dc.txt]
            if {![file isfile $path]} {
                aroset::fail "$folder: the deck wrote no model_dc.txt"
            }
            lappend rows {*}[dc_rows $point [aroset::read_text $path] $path]
        } else {
            lappend rows {*}[start_rows $point [dict get $outputs $folder] $folder]
        }
    }
    set out [dict get $options --out]
    set note "aroset datasheet $block --form model on $source"
    aroset::write_files [dict create $out [table_text $rows $note]]
    puts "wrote $out ([llength $rows] rows, [dict size $runs] ngspice runs)"
}

# Rows of one DC run: VREF and the supply current at each point, the output resistance at each
# temperature. Every temperature of the deck must be there, and every value must be that of a
# running reference.
proc aroset::model::dc_rows {point output folder} {
    set process [dict get $point process]
    set res [dict get $point res]
    set rows {}
    set points {}
    foreach {line temperature vdd code vref idd} [regexp -all -inline -line \
            {^model_dc\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $output] {
        check_number $folder "VREF at $temperature C, $vdd V, code $code" $vref 0.3 1.0
        check_number $folder "the supply current at $temperature C, $vdd V, code $code" $idd 0.1 5
        dict set points [list $temperature $vdd $code] $vref
        lappend rows [list $process $res vref_v $temperature $vdd $code $vref] \
            [list $process $res idd_ua $temperature $vdd $code $idd]
    }
    set temperatures {}
    foreach {line temperature vdd code pushed} [regexp -all -inline -line \
            {^model_push\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $output] {
        set key [list $temperature $vdd $code]
        if {![dict exists $points $key]} {
            aroset::fail "$folder: no operating point at $temperature C, $vdd V, code $code to set the pushed one against"
        }
        check_number $folder "VREF with 1 nA pushed in at $temperature C" $pushed 0.3 1.0
        set rout [expr {($pushed - [dict get $points $key]) / 1e-9 / 1e6}]
        check_number $folder "the output resistance at $temperature C" $rout 0.1 100
        lappend rows [list $process $res rout_mohm $temperature $vdd $code [format %.6g $rout]]
        lappend temperatures $temperature
    }
    if {[llength $temperatures] < 4} {
        aroset::fail "$folder: the output resistance at [llength $temperatures] temperatures, fewer than the fit needs"
    }
    return $rows
}

# OUTPUT without the overflows of the kit's resistor voltage term that a later gmin stepping got past.
# Inside gmin stepping a segment's term can overflow; ngspice then drops that attempt and the next
# stepping converges. The values of such points are checked by their range and by the fit.
proc aroset::model::gmin_recovered {output} {
    set overflow {\nError: [^\n]* out of range for \^\n\s+in line [^\n]*\n\s*\n}
    foreach recovery {
        {Warning: Dynamic gmin stepping failed\nNote: Starting true gmin stepping\nNote: True gmin stepping completed\n}
        {Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n}
    } {
        regsub -all $overflow$recovery $output "\nNote: gmin stepping recovered from an overflow\n" output
    }
    return $output
}

proc aroset::model::start_rows {point output folder} {
    set figures [aroset::spice::figures $output]
    set settle [aroset::spice::figure $figures settle_us]
    check_number $folder "the start at [dict get $point temp] C, [dict get $point vdd] V" $settle 0.1 1000
    return [list [list [dict get $point process] [dict get $point res] settle_us \
        [dict get $point temp] [dict get $point vdd] typical $settle]]
}

proc aroset::model::check_number {folder what value low high} {
    if {![aroset::is_number $value] || $value < $low || $value > $high} {
        aroset::fail "$folder: $what is \"$value\", outside $low to $high"
    }
}

proc aroset::model::table_text {rows note} {
    variable columns
    set lines [list "# generated by $note" [join $columns \t]]
    foreach row $rows {
        lappend lines [join $row \t]
    }
    return [join $lines \n]\n
}

# the fit

# The model data as {PROCESS|RES {QUANTITY {{temp vdd code value} ...} ...} ...}. The code "typical"
# stands for the trim rule's typical code.
proc aroset::model::read_data {path typical} {
    variable columns
    variable quantities
    if {![file isfile $path]} {
        aroset::fail "$path: no model data (make modeldata writes it)"
    }
    set data {}
    foreach row [aroset::generated_rows $path $columns {process res quantity code} "model data"] {
        lassign $row number fields
        lassign $fields process res quantity temperature vdd code value
        corner_index $process $res
        if {$quantity ni $quantities} {
            aroset::fail "$path:$number: unknown quantity \"$quantity\" (known: [join $quantities {, }])"
        }
        if {$code eq "typical"} {
            set code $typical
        } elseif {![regexp {^([0-9]|1[0-5])$} $code]} {
            aroset::fail "$path:$number: the code is \"$code\", not 0 to 15 or typical"
        }
        set points [expr {[dict exists $data $process|$res $quantity] ? [dict get $data $process|$res $quantity] : {}}]
        lappend points [list $temperature $vdd $code $value]
        dict set data $process|$res $quantity $points
    }
    return $data
}

# The least-squares coefficients of QUANTITY over POINTS, and the largest residual (absolute, or
# relative to the value where the fit says so)
proc aroset::model::fit_one {quantity points} {
    package require math::linearalgebra
    variable fits
    set fit [dict get $fits $quantity]
    set terms [dict get $fit terms]
    if {[llength $points] < [llength $terms]} {
        aroset::fail "$quantity: [llength $points] points for [llength $terms] coefficients"
    }
    set matrix {}
    set values {}
    foreach point $points {
        lassign $point temperature vdd code value
        set variables [variables $temperature $code $vdd]
        lappend matrix [lmap term $terms {term_value $term $variables}]
        lappend values $value
    }
    # normal equations; the variables are scaled to about -1 to 1, so their square conditioning leaves
    # more digits than the coefficient file keeps
    set normal [math::linearalgebra::matmul [math::linearalgebra::transpose $matrix] $matrix]
    set right [math::linearalgebra::matmul [math::linearalgebra::transpose $matrix] $values]
    set coefficients [math::linearalgebra::solveGauss $normal $right]
    set worst 0.0
    foreach row $matrix value $values {
        set fitted 0.0
        foreach column $row coefficient $coefficients {
            set fitted [expr {$fitted + $column * $coefficient}]
        }
        set residual [expr {abs($fitted - $value)}]
        if {[dict get $fit relative]} {
            set residual [expr {$residual / abs($value)}]
        }
        set worst [expr {max($worst, $residual)}]
    }
    return [list $coefficients $worst]
}

# Coefficients of every corner: {PROCESS|RES {QUANTITY {coefficients C residual R} ...} ...}.
# A corner without every quantity, or a fit whose residual passes its bound, fails.
proc aroset::model::fit {data} {
    variable processes
    variable resistor_corners
    variable fits
    set result {}
    foreach process $processes {
        foreach res $resistor_corners {
            set key $process|$res
            if {![dict exists $data $key]} {
                aroset::fail "the model data has no corner $process, res $res"
            }
            dict for {quantity fit} $fits {
                if {![dict exists $data $key $quantity]} {
                    aroset::fail "the model data has no $quantity at $process, res $res"
                }
                lassign [fit_one $quantity [dict get $data $key $quantity]] coefficients residual
                if {$residual > [dict get $fit residual]} {
                    aroset::fail "$quantity at $process, res $res: the fit misses a point by [format %.3g $residual],\
                        more than [dict get $fit residual][expr {[dict get $fit relative] ? { of the value} : {}}]"
                }
                dict set result $key $quantity [dict create coefficients $coefficients residual $residual]
            }
        }
    }
    return $result
}

# The Verilog-A text that sets every coefficient for the instance's corner
proc aroset::model::coefficients_text {result note} {
    variable processes
    variable resistor_corners
    variable fits
    set lines [list "// generated by $note" \
        "// Largest fit residual at each corner: VREF in mV, the supply current, the output resistance and" \
        "// the settling time in % of the value." "case (3 * process + res + 1)"]
    foreach process $processes {
        foreach res $resistor_corners {
            lassign [corner_index $process $res] p r
            set corner [dict get $result $process|$res]
            set residuals [list [format %.3f [expr {[dict get $corner vref_v residual] * 1e3}]]]
            foreach quantity {idd_ua rout_mohm settle_us} {
                lappend residuals [format %.2f [expr {[dict get $corner $quantity residual] * 100}]]
            }
            lappend lines "    [expr {3 * $p + $r + 1}]: begin // $process, res $res; residuals [join $residuals {, }]"
            dict for {quantity fit} $fits {
                set assignments [lmap name [dict get $fit names] coefficient [dict get $corner $quantity coefficients] {
                    format "%s = %.10g;" $name $coefficient
                }]
                for {set start 0} {$start < [llength $assignments]} {incr start 5} {
                    lappend lines "        [join [lrange $assignments $start [expr {$start + 4}]] { }]"
                }
            }
            lappend lines "    end"
        }
    }
    lappend lines "endcase"
    return [join $lines \n]\n
}

# The typical code of the trim rule that the design's sizing writes
proc aroset::model::typical_code {rule} {
    if {![file isfile $rule]} {
        aroset::fail "$rule: no trim rule"
    }
    if {![regexp -line {^\s*let\s+trim_typical\s*=\s*([0-9]+)\s*$} [aroset::read_text $rule] -> code]} {
        aroset::fail "$rule: no line \"let trim_typical = CODE\""
    }
    return $code
}

proc aroset::model::main {block options} {
    set typical [typical_code [dict get $options --rule]]
    set data [read_data [dict get $options --data] $typical]
    set result [fit $data]
    set note "aroset model $block from [dict get $options --data]"
    aroset::write_files [dict create [dict get $options --out] [coefficients_text $result $note]]
    puts "wrote [dict get $options --out]"
}

# the model between the data's points

# VREF and the supply current of the extracted netlist and of the compiled model at points that the
# model data does not hold, at four corners: a table of the largest differences, written to OUT
proc aroset::model::holdout {block options} {
    variable holdout_deck
    variable nodeset
    lassign [inputs $block $options] kit netlist source count
    set osdi [file normalize build/models/$block.osdi]
    if {![file isfile $osdi]} {
        aroset::fail "$osdi: no compiled model (make model compiles it)"
    }
    set work [file normalize [file join [dict get $options --work] holdout]]
    file delete -force $work
    file mkdir $work

    set wrapper [file join $work model.spice]
    aroset::write_files [dict create $wrapper [join [list "* the model in place of $block" \
        ".subckt $block VDD VSS VREF TRIM\[3\] TRIM\[2\] TRIM\[1\] TRIM\[0\]" \
        "Nmodel VDD VSS VREF TRIM\[3\] TRIM\[2\] TRIM\[1\] TRIM\[0\] ${block}_model process={model_process} res={model_res}" \
        ".ends" ".model ${block}_model $block"] \n]\n]
    set corners {{tt nom} {ss high} {ff low} {fs nom}}
    foreach side {netlist model} {
        set decks($side) {}
    }
    foreach corner $corners {
        lassign $corner process res
        lassign [corner_index $process $res] p r
        set point [dict create corner ${process}_$res process $process res $res cap $res temp 27 vdd 3.15 seed 0]
        foreach side {netlist model} {
            set folder [file join $work ${side}_${process}_$res]
            file mkdir $folder
            set dut [expr {$side eq "netlist" ? $netlist : $wrapper}]
            set text [aroset::datasheet::fallback_deck $kit $holdout_deck $dut $point]
            set extra [expr {$side eq "netlist" ? ".include [file normalize $nodeset]" \
                : ".param model_process=$p model_res=$r"}]
            set text [after_include $text $dut $extra]
            aroset::write_files [dict create [file join $folder deck.sp] $text]
            lappend decks($side) $folder deck.sp
        }
    }
    set settings(netlist) $aroset::datasheet::spiceinit
    set settings(model) [concat $aroset::datasheet::spiceinit [list "osdi $osdi"]]
    foreach side {netlist model} {
        run_decks $decks($side) $count $settings($side)
    }

    set lines [list "Process  Res   Points  VREF (mV)  IDD (%)  Worst VREF at"]
    foreach corner $corners {
        lassign $corner process res
        foreach side {netlist model} {
            set path [file join $work ${side}_${process}_$res holdout.txt]
            set points($side) {}
            foreach {all temperature vdd code vref idd} [regexp -all -inline -line \
                    {^model_point\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$} [aroset::read_text $path]] {
                dict set points($side) [list $temperature $vdd $code] [list $vref $idd]
            }
        }
        lassign [differences $points(netlist) $points(model) "$process, res $res"] count worst_vref worst_idd where
        lappend lines [format "%-8s %-5s %6d  %9.3f  %7.3f  %s" $process $res $count $worst_vref $worst_idd $where]
    }
    set text [join $lines \n]\n
    aroset::write_files [dict create [dict get $options --out] $text]
    puts -nonewline $text
}

# The largest differences between two sets of points ({{T VDD CODE} {VREF IDD} ...}), the block's and
# the model's: {count VREF_MV IDD_PERCENT WHERE}, WHERE naming the point of the largest VREF difference
proc aroset::model::differences {circuit model what} {
    if {[dict size $circuit] == 0 || [lsort [dict keys $circuit]] ne [lsort [dict keys $model]]} {
        aroset::fail "$what: the netlist and the model gave different points"
    }
    set worst_vref 0.0
    set worst_idd 0.0
    set where ""
    dict for {key values} $circuit {
        lassign $values vref idd
        lassign [dict get $model $key] model_vref model_idd
        set vref_error [expr {abs($model_vref - $vref) * 1e3}]
        if {$where eq "" || $vref_error > $worst_vref} {
            set worst_vref $vref_error
            set where "[lindex $key 0] C, code [lindex $key 2]"
        }
        set worst_idd [expr {max($worst_idd, abs($model_idd / $idd - 1) * 100)}]
    }
    return [list [dict size $circuit] $worst_vref $worst_idd $where]
}
