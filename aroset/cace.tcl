# CACE as the datasheet's first engine
#
# CACE 2.13 takes only xschem templates, so each deck goes into the code block of a small schematic.
# Our corners tie process, resistor corner, temperature and supply together, which CACE's crossed
# conditions cannot express, so each parameter has one condition, point, whose value picks a header
# file with the corner's models, seed, temperature and supply.

namespace eval aroset::cace {
    variable version 2.13.0
}

# The figures that the rows take from each deck bench: {BENCH {FIGURE ...} ...}, in row order
proc aroset::cace::bench_figures {config} {
    set figures {}
    foreach row [dict get $config rows] {
        if {[dict get $row kind] ne "bench"} {
            continue
        }
        set bench [dict get $row bench]
        if {![dict exists [dict get [dict get $config benches] $bench] deck]} {
            continue
        }
        if {![dict exists $figures $bench] || [dict get $row figure] ni [dict get $figures $bench]} {
            dict lappend figures $bench [dict get $row figure]
        }
    }
    return $figures
}

# The limits of FIGURE of BENCH from the rows that judge each value alone: {min M max M fail 0|1}.
# A statistic row is judged over its samples, which CACE does not do, so it adds no limit here.
proc aroset::cace::figure_limits {config bench figure} {
    set limits [dict create min "" max "" fail 0]
    foreach row [dict get $config rows] {
        if {[dict get $row bench] ne $bench || [dict get $row figure] ne $figure || [dict get $row statistic] ne ""} {
            continue
        }
        foreach key {min max} {
            set value [dict get $row $key]
            if {$value eq ""} {
                continue
            }
            if {[dict get $limits $key] ne "" && [dict get $limits $key] != $value} {
                aroset::fail "$bench.$figure has two ${key}s, [dict get $limits $key] and $value, in its rows"
            }
            dict set limits $key $value
            if {![dict get $row stretch]} {
                dict set limits fail 1
            }
        }
    }
    return $limits
}

# The template of a deck: the point's header and the netlist included, the deck without its title,
# .end and own .param vdd, and the figures echoed into CACE's result file before the last .endc.
proc aroset::cace::template {deck figures headers netlist} {
    set body [aroset::datasheet::deck_body $deck]
    set last [lsearch -all -regexp $body {^\s*\.endc\s*$}]
    if {![llength $last]} {
        aroset::fail "$deck: no .control block to write the results from"
    }
    set echo "echo CACE{point} [join [lmap figure $figures {string cat {$&} $figure}] { }] > CACE{simpath}/CACE{filename}_CACE{N}.data"
    set body [linsert $body [lindex $last end] $echo]
    set text [join [concat [list "* [file tail $deck], from CACE" ".include [file normalize $headers]/point_CACE{point}.spice" \
        ".include [file normalize $netlist]"] $body] \n]
    # xschem keeps a brace of an attribute only as \{ and a double quote only as \\\"
    if {[string first \\ $text] >= 0} {
        aroset::fail "$deck: a backslash, which the template cannot carry"
    }
    set value [string map [list \" {\\\"} \{ {\{} \} {\}}] $text]
    return "v {xschem version=3.4.7 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\nC {devices/code.sym} 0 0 0 0 {name=BENCH only_toplevel=false value=\"\n$value\n\"}\n"
}

# The characterisation file: one parameter a deck bench, its points enumerated, its limits from the rows
proc aroset::cace::datasheet {config bench_points figures} {
    set cell [dict get $config cell]
    set lines [list "# written by aroset datasheet from [dict get $config path] and the file it includes, again on every run" \
        "name: $cell" "description: $cell, the rows of [dict get $config path] on the given netlist" \
        "PDK: sky130A" "cace_format: 5.2" "" "authorship:" "  designer: Aroset" "" \
        "# xschem/ holds only the symbol and netlist/schematic the netlist, so CACE captures nothing itself" \
        "paths:" "  root: ." "  schematic: xschem" "  verilog: netlist/schematic" "  netlist: netlist" \
        "  templates: templates" "  runs: runs" "" "parameters:"]
    dict for {bench points} $bench_points {
        lappend lines "  $bench:" "    display: $bench bench" "    spec:"
        foreach figure [dict get $figures $bench] {
            set limits [figure_limits $config $bench $figure]
            lappend lines "      $figure:" "        display: $figure"
            set any 1
            foreach {key word} {min minimum max maximum} {
                if {[dict get $limits $key] ne ""} {
                    lappend lines "        $word:" "          value: [dict get $limits $key]" \
                        "          fail: [expr {[dict get $limits fail] ? "true" : "false"}]"
                    set any 0
                }
            }
            if {$any} {
                lappend lines "        typical:" "          value: any"
            }
        }
        foreach row [dict get $config rows] {
            if {[dict get $row bench] eq $bench && [dict get $row statistic] ne ""} {
                lappend lines "    # [dict get $row name]: [dict get $row statistic] of $bench.[dict get $row figure] over its samples, judged by Aroset"
            }
        }
        lappend lines "    tool:" "      ngspice:" "        template: $bench.sch" "        format: ascii" \
            "        suffix: .data" "        spiceinit_path: spiceinit" \
            "        variables: \[point, [join [dict get $figures $bench] {, }]\]" "    conditions:" "      point:"
        set labels {}
        set index 0
        foreach point $points {
            incr index
            lappend labels "      # $index: [aroset::datasheet::label $point]"
        }
        set indices [lmap index [aroset::datasheet::lseq_count [llength $points]] {expr {$index + 1}}]
        lappend lines "        enumerate: \[[join $indices {, }]\]" {*}$labels
    }
    return [join $lines \n]\n
}

# Run the deck benches of RUNS ({BENCH POINT ...}) through CACE in WORK with the command COMMAND.
# Returns {RESULTS REASONS}: RESULTS as the fallback gives them, for every bench that CACE gave whole,
# and REASONS {BENCH TEXT ...} for each deck bench that it did not.
proc aroset::cace::run {config kit netlist runs work command count} {
    set figures [bench_figures $config]
    set bench_points {}
    set seen {}
    foreach {bench point} $runs {
        if {![dict exists $figures $bench] || [dict exists $seen $bench|[aroset::datasheet::label $point]]} {
            continue
        }
        dict set seen $bench|[aroset::datasheet::label $point] 1
        dict lappend bench_points $bench $point
    }
    if {![dict size $bench_points]} {
        return [list {} {}]
    }

    # the project folder
    set work [file normalize $work]
    file delete -force $work
    set files [dict create [file join $work [dict get $config cell].yaml] [datasheet $config $bench_points $figures] \
        [file join $work spiceinit] [aroset::datasheet::spiceinit_text] \
        [file join $work netlist schematic [dict get $config cell].spice] [aroset::read_text $netlist] \
        [file join $work xschem [dict get $config cell].sym] [aroset::read_text xschem/[dict get $config cell].sym]]
    dict for {bench points} $bench_points {
        set headers [file join $work headers $bench]
        dict set files [file join $work templates $bench.sch] \
            [template [dict get [dict get [dict get $config benches] $bench] deck] [dict get $figures $bench] $headers $netlist]
        set index 0
        foreach point $points {
            dict set files [file join $headers point_[incr index].spice] [aroset::datasheet::header $kit $point]
        }
    }
    aroset::write_files $files

    set runs_folder [file join $work runs]
    set arguments [list [dict get $config cell].yaml -s schematic -j $count --nofail --no-progress-bar --no-plot --run-path $runs_folder]
    set status [catch {exec sh -c {cd "$1" && shift && exec "$@" >cace.log 2>&1} sh $work \
        [file normalize $command] {*}$arguments} message options]
    set reasons {}
    set results {}
    if {$status} {
        set code [dict get $options -errorcode]
        set how [expr {[lindex $code 0] eq "CHILDSTATUS" ? "exited with code [lindex $code 2]" : "did not run ($message)"}]
        dict for {bench points} $bench_points {
            dict set reasons $bench "it $how; see [file join $work cace.log]"
        }
        return [list {} $reasons]
    }
    set summaries [glob -nocomplain -directory $runs_folder */summary.md]
    if {[llength $summaries] != 1} {
        dict for {bench points} $bench_points {
            dict set reasons $bench "it left [llength $summaries] summaries where one was due (see [file join $work cace.log])"
        }
        return [list {} $reasons]
    }
    set run [file dirname [lindex $summaries 0]]
    dict for {bench points} $bench_points {
        if {[catch {read_results $run $bench $points [dict get $figures $bench]} found]} {
            dict set reasons $bench $found
            continue
        }
        set index 0
        foreach point $points {
            lassign [dict get $found [incr index]] values folder
            dict set results $bench|[aroset::datasheet::label $point] \
                [dict create figures $values failure "" folder $folder]
        }
    }
    return [list $results $reasons]
}

# The figures of every point of BENCH in RUN, and the folder of its run: {INDEX {{FIGURE VALUE ...} FOLDER} ...}. A run whose
# ngspice reported an error, a point without a result, a result twice, a line with other than one value a figure, or a value
# that is no number fails.
proc aroset::cace::read_results {run bench points figures} {
    # CACE runs with --nofail, so a run whose ngspice reported an error is looked for here, as the
    # fallback does; ngspice goes on after a failed measure and can still echo numbers
    foreach folder [glob -nocomplain -directory [file join $run parameters $bench] -type d run_*] {
        set output ""
        foreach name {ngspice_stdout.out ngspice_stderr.out} {
            if {[file isfile [file join $folder $name]]} {
                append output [aroset::read_text [file join $folder $name]] \n
            } elseif {$name eq "ngspice_stdout.out"} {
                aroset::fail "[file tail $folder] holds no ngspice_stdout.out to check"
            }
        }
        if {[set line [aroset::jobs::error_line $output]] ne ""} {
            aroset::fail "[file tail $folder]: ngspice: $line"
        }
    }
    set files [glob -nocomplain -directory [file join $run parameters $bench] run_*/${bench}_*.data]
    set found {}
    foreach file $files {
        foreach line [split [string trim [aroset::read_text $file]] \n] {
            set words [regexp -all -inline {\S+} $line]
            if {[llength $words] != [llength $figures] + 1} {
                aroset::fail "[file tail $file] holds \"[string trim $line]\", not a point and [llength $figures] figures"
            }
            set index [lindex $words 0]
            if {![regexp {^[1-9][0-9]*$} $index] || $index > [llength $points]} {
                aroset::fail "[file tail $file] names the point \"$index\", which is not one of 1 to [llength $points]"
            }
            if {[dict exists $found $index]} {
                aroset::fail "point $index has two results"
            }
            set values {}
            foreach figure $figures value [lrange $words 1 end] {
                if {![aroset::is_number $value]} {
                    aroset::fail "[file tail $file]: $figure is \"$value\", not a number"
                }
                dict set values $figure $value
            }
            dict set found $index [list $values [file dirname $file]]
        }
    }
    if {[dict size $found] < [llength $points]} {
        set absent {}
        for {set index 1} {$index <= [llength $points]} {incr index} {
            if {![dict exists $found $index]} {
                lappend absent [aroset::datasheet::label [lindex $points $index-1]]
            }
        }
        aroset::fail "[dict size $found] results for [llength $points] points (none at [join [lrange $absent 0 2] {; }][expr {[llength $absent] > 3 ? " and [expr {[llength $absent] - 3}] more" : ""}])"
    }
    return $found
}
