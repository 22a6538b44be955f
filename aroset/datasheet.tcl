# aroset datasheet: every row of a block's specification over its corners, from CACE or from plain
# ngspice runs of the same decks, with the worst value, its corner and the margin

namespace eval aroset::datasheet {
    variable here [file dirname [file normalize [info script]]]
    variable long_samples 200
    variable curve_temperatures {}
    for {set temperature -40} {$temperature <= 125} {incr temperature 5} {
        lappend curve_temperatures $temperature
    }
    variable layout_figures {area_um2 width_um height_um}
    variable statistics {sigma sigma/mean mean}
    variable crossing_ranges {process {tt ss ff sf fs} res {low high} temp {-40 125} vdd {2.7 3.6}}
    variable crossing_benches {op startup}
    variable spiceinit {{set ngbehavior=hsa} {set ng_nomodcheck} {set norefvalue} {set numdgt=10}}
    # the plots that aroset/plots.py draws into the images folder, with their titles on the page; the
    # folder also holds files of other steps (the model data), so only these are removed before a run
    variable plot_files {vref_temperature.png "VREF against temperature at every corner"
        vref_histogram.png "VREF over the mismatch samples at tt"
        startup.png "Start-up transients at every corner and temperature"
        psrr.png "Supply rejection against frequency"}
    # Rows whose benches simulate res_xhigh_po as ngspice reads the kit's model, flat over temperature,
    # each with the figure of a bench that applies the coefficient that the model file states, which the
    # long form gives below its table: {ROW {BENCH FIGURE WHAT} ...}
    variable stated_counterparts {supply_current {drift_tc idd_ua "a supply current at 125 C"}}
}

# configuration

# The sign-off configuration with its included limits file:
# {path P cell NAME corners {NAME CORNER ...} benches {NAME BENCH ...} rows {ROW ...}}.
# Limits rows come first, then the project's own, each as read, with "source" naming its file.
proc aroset::datasheet::config {path} {
    set data [aroset::toml::read $path]
    set parts {}
    if {[dict exists $data include]} {
        set included [dict get $data include]
        lappend parts $included [aroset::toml::read $included]
    }
    lappend parts $path $data

    set corners {}
    set benches {}
    set rows {}
    foreach {source part} $parts {
        foreach corner [aroset::toml::tables $part corner] {
            set name [need $source corner $corner name]
            if {[dict exists $corners $name]} {
                aroset::fail "$source: the corner $name is given twice"
            }
            dict set corners $name [corner_entry $source $corner]
        }
        foreach bench [aroset::toml::tables $part bench] {
            dict set benches [need $source bench $bench name] $bench
        }
        foreach row [aroset::toml::tables $part spec] {
            lappend rows [dict merge $row [dict create source $source]]
        }
    }
    set cells [aroset::toml::tables $data cell]
    if {[llength $cells] != 1} {
        aroset::fail "$path: [llength $cells] \[\[cell\]\] entries where one is needed"
    }
    if {![dict size $corners]} {
        aroset::fail "$path: no \[\[corner\]\]"
    }
    set config [dict create path $path cell [need $path cell [lindex $cells 0] name] \
        corners $corners benches $benches rows {}]
    dict set config rows [lmap row $rows {row_entry $config $row}]
    return $config
}

proc aroset::datasheet::need {source table entry key} {
    if {![dict exists $entry $key]} {
        aroset::fail "$source: a \[\[$table\]\] entry without $key"
    }
    return [dict get $entry $key]
}

proc aroset::datasheet::number {source what value} {
    if {![aroset::is_number $value]} {
        aroset::fail "$source: $what is \"$value\", not a number"
    }
    return $value
}

proc aroset::datasheet::corner_entry {source corner} {
    set name [dict get $corner name]
    set entry [dict create name $name process [need $source corner $corner process] \
        res nom cap nom temp 27 vdd [need $source corner $corner vdd]]
    foreach key {res cap temp} {
        if {[dict exists $corner $key]} {
            dict set entry $key [dict get $corner $key]
        }
    }
    number $source "the vdd of corner $name" [dict get $entry vdd]
    number $source "the temp of corner $name" [dict get $entry temp]
    if {[dict get $entry process] ni {tt ss ff sf fs}} {
        aroset::fail "$source: corner $name has the process \"[dict get $entry process]\" (tt, ss, ff, sf or fs)"
    }
    foreach key {res cap} {
        if {[dict get $entry $key] ni {nom high low}} {
            aroset::fail "$source: corner $name has $key \"[dict get $entry $key]\" (nom, high or low)"
        }
    }
    return $entry
}

# A [[spec]] row as {name bench figure kind min max unit stretch corners at samples statistic about source}.
# kind is "bench" or "layout"; a figure that names neither a bench nor the cell fails with the row named.
proc aroset::datasheet::row_entry {config raw} {
    variable layout_figures
    variable statistics
    set source [dict get $raw source]
    set name [need $source spec $raw name]
    set figure [need $source spec $raw figure]
    if {![regexp {^(\w+)\.(\w+)$} $figure -> owner value]} {
        aroset::fail "$source: row $name has the figure \"$figure\", not BENCH.NAME"
    }
    set row [dict create name $name bench $owner figure $value min "" max "" unit "" stretch 0 \
        corners {} at {} samples 0 statistic "" about "" source $source]
    if {[dict exists [dict get $config benches] $owner]} {
        dict set row kind bench
    } elseif {$owner eq [dict get $config cell] && $value in $layout_figures} {
        dict set row kind layout
    } else {
        aroset::fail "$source: row $name has the figure $figure, and no bench $owner is in [dict get $config path]"
    }
    foreach key {min max samples} {
        if {[dict exists $raw $key]} {
            dict set row $key [number $source "the $key of row $name" [dict get $raw $key]]
        }
    }
    foreach key {unit about statistic} {
        if {[dict exists $raw $key]} {
            dict set row $key [dict get $raw $key]
        }
    }
    if {[dict exists $raw stretch]} {
        dict set row stretch [expr {[dict get $raw stretch] eq "true"}]
    }
    if {[dict get $row statistic] ne "" && [dict get $row statistic] ni $statistics} {
        aroset::fail "$source: row $name has the statistic \"[dict get $row statistic]\" ([join $statistics {, }])"
    }
    if {[dict get $row samples] > 0 && [dict get $row statistic] eq ""} {
        aroset::fail "$source: row $name has samples and no statistic; every sample would be judged alone"
    }
    if {[dict exists $raw corners]} {
        foreach corner [dict get $raw corners] {
            if {![dict exists [dict get $config corners] $corner]} {
                aroset::fail "$source: row $name names the corner $corner, which no \[\[corner\]\] defines"
            }
        }
        dict set row corners [dict get $raw corners]
    }
    if {[dict exists $raw at]} {
        dict for {key values} [dict get $raw at] {
            if {$key ni {temp vdd}} {
                aroset::fail "$source: row $name sets $key at its points; only temp and vdd are known here"
            }
            foreach value $values {
                number $source "a $key of row $name" $value
            }
            dict set row at $key $values
        }
    }
    return $row
}

# points

# The points of ROW in FORM (short: as signoff runs it, long: 200 samples where it has samples),
# each {corner NAME process P res R cap C temp T vdd V seed S}; seed 0 is no mismatch.
proc aroset::datasheet::points {config row form} {
    variable long_samples
    if {$form eq "crossings"} {
        return [expr {[dict get $row samples] > 0 ? {} : [crossings]}]
    }
    set corners [dict get $row corners]
    set samples [dict get $row samples]
    if {$form eq "long" && $samples > 0} {
        set samples $long_samples
    }
    if {![llength $corners]} {
        set corners [expr {$samples > 0 ? "tt" : [dict keys [dict get $config corners]]}]
    }
    set seeds [expr {$samples > 0 ? [lmap sample [lseq_count $samples] {expr {$sample + 1}}] : 0}]
    set points {}
    foreach name $corners {
        set corner [dict get [dict get $config corners] $name]
        set combinations [list {}]
        dict for {key values} [dict get $row at] {
            set grown {}
            foreach combination $combinations {
                foreach value $values {
                    lappend grown [dict merge $combination [dict create $key $value]]
                }
            }
            set combinations $grown
        }
        foreach combination $combinations {
            foreach seed $seeds {
                set point [dict merge [dict remove $corner name] $combination]
                lappend points [dict merge [dict create corner $name] $point [dict create seed $seed]]
            }
        }
    }
    return $points
}

# Every combination of process, resistor corner, temperature and supply at the ends of their ranges
proc aroset::datasheet::crossings {} {
    variable crossing_ranges
    set points {}
    foreach process [dict get $crossing_ranges process] {
        foreach res [dict get $crossing_ranges res] {
            foreach temperature [dict get $crossing_ranges temp] {
                foreach vdd [dict get $crossing_ranges vdd] {
                    lappend points [dict create corner ${process}_$res process $process res $res cap $res \
                        temp $temperature vdd $vdd seed 0]
                }
            }
        }
    }
    return $points
}

proc aroset::datasheet::lseq_count {count} {
    set values {}
    for {set index 0} {$index < $count} {incr index} {
        lappend values $index
    }
    return $values
}

# A point's label for tables and folders, such as "ss_cold temp=125 vdd=2.7 seed=3"
proc aroset::datasheet::label {point} {
    set corner [dict get $point corner]
    set words [list $corner]
    lappend words temp=[dict get $point temp] vdd=[dict get $point vdd]
    if {[dict get $point seed] > 0} {
        lappend words seed=[dict get $point seed]
    }
    return [join $words " "]
}

proc aroset::datasheet::folder_name {point} {
    return [regsub -all {[^A-Za-z0-9_.+-]+} [label $point] _]
}

# The corner header of a point: models (the mismatch section where it has a seed), seed, temperature, supply
proc aroset::datasheet::header {kit point} {
    set process [dict get $point process]
    set seed [dict get $point seed]
    if {$seed > 0} {
        if {$process ne "tt"} {
            aroset::fail "[label $point]: mismatch samples are drawn at tt only"
        }
        set process tt_mm
    }
    set lines [list [aroset::kit::header $kit $process [dict get $point res] [dict get $point cap] [label $point]]]
    lappend lines ".option seed=[expr {max($seed, 1)}]" ".temp [dict get $point temp]" ".param vdd=[dict get $point vdd]"
    return [join $lines \n]\n
}

# The body of a deck as both engines run it: without its title, its .end and its own .param vdd, and
# with the project's files that it includes by a relative path read in, since a deck's .control block
# may lie in such a file and CACE's results must be echoed inside it
proc aroset::datasheet::deck_body {deck} {
    set body {}
    foreach line [inlined $deck [lrange [split [aroset::read_text $deck] \n] 1 end]] {
        set trimmed [string trim $line]
        if {[regexp -nocase {^\.end$} $trimmed] || [regexp -nocase {^\.param\s+vdd\s*=} $trimmed]} {
            continue
        }
        lappend body $line
    }
    return $body
}

proc aroset::datasheet::inlined {file lines {depth 0}} {
    if {$depth > 8} {
        aroset::fail "$file: includes nested more than eight deep"
    }
    set result {}
    foreach line $lines {
        if {[regexp -nocase {^\s*\.(include|inc)\s+"?([^"\s]+)"?\s*$} $line -> keyword path]
                && [file pathtype $path] eq "relative"} {
            set included [file normalize [file join [file dirname $file] $path]]
            if {![file isfile $included]} {
                aroset::fail "$file: the include $included does not exist"
            }
            lappend result "* $path" {*}[inlined $included [split [aroset::read_text $included] \n] [expr {$depth + 1}]]
        } else {
            lappend result $line
        }
    }
    return $result
}

# The deck of a bench for a point, as the fallback runs it: title, corner header, the netlist, the body
proc aroset::datasheet::fallback_deck {kit deck netlist point} {
    return "* [file tail $deck] at [label $point]\n[header $kit $point].include [file normalize $netlist]\n[join [deck_body $deck] \n]\n.end\n"
}

# The .spiceinit of every run: one thread, and the mode that signoff runs the kit in
proc aroset::datasheet::spiceinit_text {} {
    variable spiceinit
    return [join [concat {{set num_threads=1}} $spiceinit] \n]\n
}

# fallback runs

# Run every {BENCH POINT} of RUNS on plain ngspice (decks) or on the bench's command, in folders under
# WORK, COUNT at once. Returns {KEY {figures F failure TEXT folder DIR} ...}, KEY being "BENCH|LABEL".
proc aroset::datasheet::fallback {config kit netlist runs work count} {
    variable spiceinit
    set decks {}
    set commands {}
    set keys {}
    foreach {bench point} $runs {
        set key $bench|[label $point]
        if {[dict exists $keys $key]} {
            continue
        }
        set folder [file normalize [file join $work $bench [folder_name $point]]]
        file delete -force $folder
        file mkdir $folder
        dict set keys $key $folder
        set settings [dict get [dict get $config benches] $bench]
        if {[dict exists $settings deck]} {
            set text [fallback_deck $kit [dict get $settings deck] $netlist $point]
            aroset::write_files [dict create [file join $folder deck.sp] $text]
            lappend decks $folder deck.sp
        } elseif {[dict exists $settings command]} {
            set header [file join $folder header.spice]
            aroset::write_files [dict create $header [header $kit $point] \
                [file join $folder .spiceinit] [spiceinit_text]]
            set environment [list SIGNOFF_HEADER $header SIGNOFF_NETLIST [file normalize $netlist] \
                SIGNOFF_DIR $folder SIGNOFF_CORNER [dict get $point corner] SIGNOFF_PROCESS [dict get $point process] \
                SIGNOFF_VDD [dict get $point vdd] SIGNOFF_TEMP [dict get $point temp] \
                SIGNOFF_SEED [dict get $point seed] SPICE_USERINIT_DIR $folder]
            lappend commands $folder [list sh -c "cd [list [pwd]] && exec [dict get $settings command]"] $environment command.log
        } else {
            aroset::fail "[dict get $config path]: bench $bench has neither deck nor command"
        }
    }

    set outcomes {}
    foreach {folder result} [concat [aroset::jobs::ngspice_each $decks $count $spiceinit] \
            [aroset::jobs::commands $commands $count]] {
        lassign $result output failure
        set figures {}
        if {$failure eq "" && [catch {aroset::spice::figures $output} figures]} {
            set failure $figures
            set figures {}
        }
        dict set outcomes $folder [dict create figures $figures failure $failure folder $folder]
    }
    set results {}
    dict for {key folder} $keys {
        dict set results $key [dict get $outcomes $folder]
    }
    return $results
}

# figures

# Values of ROW at its POINTS from RESULTS ({KEY {figures ...}}): {label value ...}, the value
# empty where the run failed or printed no such figure, with the reason in the second dict.
proc aroset::datasheet::values {row points results} {
    set values {}
    set missing {}
    foreach point $points {
        set key [dict get $row bench]|[label $point]
        set label [label $point]
        if {![dict exists $results $key]} {
            dict set missing $label "no run"
            continue
        }
        set result [dict get $results $key]
        if {[dict get $result failure] ne ""} {
            dict set missing $label [dict get $result failure]
        } elseif {![dict exists [dict get $result figures] [dict get $row figure]]} {
            dict set missing $label "no figure [dict get $row figure] was printed"
        } else {
            dict set values $label [dict get [dict get $result figures] [dict get $row figure]]
        }
    }
    return [list $values $missing]
}

# The statistic of sample VALUES: mean, sigma (with N - 1) or sigma/mean
proc aroset::datasheet::statistic {name values} {
    set count [llength $values]
    if {$count < 2} {
        aroset::fail "a $name needs two samples or more, not $count"
    }
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    set mean [expr {$sum / $count}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    set sigma [expr {sqrt($squares / ($count - 1))}]
    switch -- $name {
        mean {return $mean}
        sigma {return $sigma}
        sigma/mean {
            if {$mean == 0} {
                aroset::fail "sigma/mean of samples whose mean is 0"
            }
            return [expr {$sigma / abs($mean)}]
        }
    }
    aroset::fail "unknown statistic \"$name\""
}

# The worst of {LABEL VALUE ...} against MIN and MAX (either may be empty):
# {value V label L margin M}. The margin is how far inside its limit the worst value lies (negative
# when it misses); with both limits, the worst is the value with the least margin. With no limit
# the worst is empty and the range is given as {least L greatest G}. Ties keep the first.
proc aroset::datasheet::worst {values min max} {
    if {![dict size $values]} {
        aroset::fail "no value to judge"
    }
    dict for {label value} $values {
        if {![aroset::is_number $value]} {
            aroset::fail "$label: \"$value\" is not a number"
        }
    }
    set least ""
    set greatest ""
    set worst ""
    dict for {label value} $values {
        if {$least eq "" || $value < [lindex $least 1]} {
            set least [list $label $value]
        }
        if {$greatest eq "" || $value > [lindex $greatest 1]} {
            set greatest [list $label $value]
        }
        set margins {}
        if {$max ne ""} {
            lappend margins [expr {$max - $value}]
        }
        if {$min ne ""} {
            lappend margins [expr {$value - $min}]
        }
        if {[llength $margins]} {
            set margin [tcl::mathfunc::min {*}$margins]
            if {$worst eq "" || $margin < [dict get $worst margin]} {
                set worst [dict create value $value label $label margin $margin]
            }
        }
    }
    set range [dict create least $least greatest $greatest]
    if {$worst eq ""} {
        return [dict create value "" label "" margin "" range $range]
    }
    return [dict merge $worst [dict create range $range]]
}

# One datasheet row from its values: a statistic row reduces its samples at each corner first.
# Returns {worst W missing M count N}, W as from worst, or empty when a value is missing.
proc aroset::datasheet::judge {row values missing} {
    if {[dict size $missing]} {
        return [dict create worst "" missing $missing count [dict size $values]]
    }
    set judged $values
    if {[dict get $row samples] > 0} {
        set groups {}
        dict for {label value} $values {
            regsub { seed=\d+$} $label "" group
            dict lappend groups $group $value
        }
        set judged {}
        dict for {group samples} $groups {
            dict set judged "$group, [llength $samples] samples" [statistic [dict get $row statistic] $samples]
        }
    }
    return [dict create worst [worst $judged [dict get $row min] [dict get $row max]] missing {} count [dict size $values]]
}

# the whole step

# The extracted netlist that the block's last sign-off run simulated
proc aroset::datasheet::signed_netlist {block folder} {
    set path [file join $folder netlists $block.spice]
    if {![file isfile $path]} {
        aroset::fail "$path: no extracted netlist of $block (run signoff run signoff/$block.toml first)"
    }
    if {![regexp -line "^\\.subckt $block\\s" [aroset::read_text $path]]} {
        aroset::fail "$path: no subcircuit $block"
    }
    return $path
}

# The figures of the last sign-off run, read from its report: {NAME VALUE ...} with names such as
# betaref.area_um2 and spec.drift (the worst value of the row, as signoff judged it)
proc aroset::datasheet::report_figures {report} {
    package require json
    if {![file isfile $report]} {
        aroset::fail "$report: no sign-off report (run signoff run first)"
    }
    if {[catch {json::json2dict [aroset::read_text $report]} data] || ![dict exists $data figures]} {
        aroset::fail "$report: no figures in the sign-off report"
    }
    set figures {}
    dict for {name value} [dict get $data figures] {
        if {[aroset::is_number $value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

# Every run that the rows of FORM need, as {BENCH POINT ...}, and the points of each row by name
proc aroset::datasheet::plan {config form} {
    variable curve_temperatures
    variable crossing_benches
    set runs {}
    set points {}
    foreach row [dict get $config rows] {
        if {[dict get $row kind] ne "bench"
                || ($form eq "crossings" && [dict get $row bench] ni $crossing_benches)} {
            continue
        }
        set row_points [points $config $row $form]
        if {![llength $row_points]} {
            continue
        }
        dict set points [dict get $row name] $row_points
        foreach point $row_points {
            lappend runs [dict get $row bench] $point
        }
    }
    if {$form eq "long"} {
        dict for {name corner} [dict get $config corners] {
            foreach temperature $curve_temperatures {
                lappend runs op [dict merge [dict create corner $name] [dict remove $corner name] \
                    [dict create temp $temperature seed 0]]
            }
        }
    }
    return [dict create runs $runs points $points]
}

proc aroset::datasheet::main {block options} {
    variable plot_files
    # The commit is read before the run removes or writes any file, since the page and its plots are
    # tracked files and would make every run read as one with uncommitted changes
    set commit [commit_text]
    # A run that stops leaves no page from an earlier run that would pass for its own
    file delete -force [dict get $options --out]
    if {[dict get $options --plots] eq "yes"} {
        foreach file [dict keys $plot_files] {
            file delete -force [file join [dict get $options --images] $file]
        }
    }
    set config [config [dict get $options --config]]
    set wanted [dict get $options --rows]
    if {$wanted ne "all"} {
        set names [lmap row [dict get $config rows] {dict get $row name}]
        foreach name [split $wanted ,] {
            if {$name ni $names} {
                aroset::fail "--rows: [dict get $config path] has no row $name"
            }
        }
        dict set config rows [lmap row [dict get $config rows] {
            expr {[dict get $row name] in [split $wanted ,] ? $row : [continue]}
        }]
    }
    set design [aroset::dictfile::load [dict get $options --design] design]
    set kit [aroset::dictfile::need $design kit]
    aroset::kit::root $kit [aroset::dictfile::where $design kit]
    set form [dict get $options --form]
    if {$form ni {short long crossings}} {
        aroset::fail "--form is short, long or crossings, not \"$form\""
    }
    set engine [dict get $options --engine]
    if {$engine ni {cace fallback}} {
        aroset::fail "--engine is cace or fallback, not \"$engine\""
    }
    set signed [dict get $options --signoff]
    set netlist [dict get $options --netlist]
    if {$netlist eq ""} {
        set netlist [signed_netlist [dict get $config cell] $signed]
    }
    set work [file normalize [dict get $options --work]]
    set count [aroset::jobs::count_option [dict get $options --jobs]]
    set plan [plan $config $form]

    # CACE first where asked, then plain ngspice for every run that it did not give whole
    set results {}
    set engines {}
    set reasons {}
    if {$engine eq "cace"} {
        lassign [aroset::cace::run $config $kit $netlist [dict get $plan runs] \
            [file join $work cace] [dict get $options --cace] $count] results reasons
        dict for {key result} $results {
            dict set engines $key cace
        }
    }
    set rest {}
    foreach {bench point} [dict get $plan runs] {
        if {![dict exists $results $bench|[label $point]]} {
            lappend rest $bench $point
        }
    }
    dict for {key result} [fallback $config $kit $netlist $rest [file join $work fallback] $count] {
        dict set results $key $result
        dict set engines $key fallback
    }

    if {$form eq "crossings"} {
        set text [crossings_page $config $plan $results]
        aroset::write_files [dict create [dict get $options --out] $text]
        puts "wrote [dict get $options --out]"
        return
    }
    set signed_figures {}
    if {[dict get $options --netlist] eq ""} {
        set signed_figures [report_figures [file join $signed report.json]]
    }
    set layout {}
    dict for {name value} $signed_figures {
        if {[regexp "^[dict get $config cell]\\.(\\w+)\$" $name -> figure]} {
            dict set layout $figure $value
        }
    }
    if {[dict get $options --netlist] ne "" && "layout" in [lmap row [dict get $config rows] {dict get $row kind}]} {
        aroset::fail "--netlist: the layout rows need the sign-off report of the extracted netlist; leave them out with --rows"
    }
    set judged {}
    foreach row [dict get $config rows] {
        dict set judged [dict get $row name] [judge_row $config $row $plan $results $engines $reasons $layout]
    }
    set data [write_data $config $plan $results $work]
    if {[dict get $options --plots] eq "yes"} {
        plots $options $data
    } elseif {[dict get $options --plots] ne "no"} {
        aroset::fail "--plots is yes or no, not \"[dict get $options --plots]\""
    }
    dict set options --about [about $block $options $netlist $signed $results $engines $commit]
    dict set options signed_figures $signed_figures
    dict set options sample_notes [sample_notes $config $plan $results $form]
    dict set options stated_notes [stated_notes $config $plan $results $form]
    set text [page $block $config $judged $options $netlist $data]
    aroset::write_files [dict create [dict get $options --out] $text]
    puts "wrote [dict get $options --out]"
    set missing [lmap {name entry} $judged {expr {[dict size [dict get $entry missing]] ? $name : [continue]}}]
    if {[llength $missing]} {
        aroset::fail "rows without a figure: [join $missing {, }] (the datasheet says why)"
    }
    if {[llength [dict get $options stated_notes missing]]} {
        aroset::fail "figures with the stated coefficient missing: [join [dict get $options stated_notes missing] {; }]"
    }
}

# The judged row: {kind bench|layout|record engine E worst W missing M count N}
proc aroset::datasheet::judge_row {config row plan results engines reasons layout} {
    if {[dict get $row kind] eq "layout"} {
        set figure [dict get $row figure]
        if {![dict exists $layout $figure]} {
            return [dict create kind layout engine "sign-off report" worst "" count 0 \
                missing [dict create layout "the sign-off report has no [dict get $config cell].$figure"]]
        }
        set values [dict create "layout" [dict get $layout $figure]]
        return [dict merge [judge $row $values {}] [dict create kind layout engine "sign-off report"]]
    }
    set points [dict get [dict get $plan points] [dict get $row name]]
    lassign [values $row $points $results] values missing
    set used {}
    foreach point $points {
        set key [dict get $row bench]|[label $point]
        if {[dict exists $engines $key] && [dict get $engines $key] ni $used} {
            lappend used [dict get $engines $key]
        }
    }
    set bench [dict get [dict get $config benches] [dict get $row bench]]
    set engine [join [lsort $used] " and "]
    if {[dict exists $bench command]} {
        set engine "fallback (command bench)"
    } elseif {"fallback" in $used && [dict exists $reasons [dict get $row bench]]} {
        set engine "fallback (CACE: [dict get $reasons [dict get $row bench]])"
    }
    set kind [expr {[dict get $row min] eq "" && [dict get $row max] eq "" ? "record" : "bench"}]
    return [dict merge [judge $row $values $missing] [dict create kind $kind engine $engine]]
}

# data for the plots

# Tables under WORK/data that the plot script reads, and the waveform files of the runs:
# {values PATH curve PATH samples PATH startup {FILE ...} psrr {FILE ...}}
proc aroset::datasheet::write_data {config plan results work} {
    variable curve_temperatures
    set folder [file join $work data]
    file mkdir $folder
    set data [dict create]

    set lines [list "row\tpoint\tvalue"]
    foreach row [dict get $config rows] {
        if {[dict get $row kind] ne "bench"} {
            continue
        }
        lassign [values $row [dict get [dict get $plan points] [dict get $row name]] $results] values
        dict for {label value} $values {
            lappend lines "[dict get $row name]\t$label\t$value"
        }
    }
    dict set data values [file join $folder values.tsv]

    set curve [list "corner\ttemp\tvref_v"]
    dict for {name corner} [dict get $config corners] {
        foreach temperature $curve_temperatures {
            set point [dict merge [dict create corner $name] [dict remove $corner name] [dict create temp $temperature seed 0]]
            set key op|[label $point]
            if {[dict exists $results $key] && [dict exists [dict get $results $key] figures vref_v]} {
                lappend curve "$name\t$temperature\t[dict get [dict get $results $key] figures vref_v]"
            }
        }
    }
    dict set data curve [file join $folder vref_temperature.tsv]

    set samples [list "seed\tvref_v"]
    foreach row [dict get $config rows] {
        if {[dict get $row figure] eq "vref_v" && [dict get $row samples] > 0} {
            foreach point [dict get [dict get $plan points] [dict get $row name]] {
                set key [dict get $row bench]|[label $point]
                if {[dict exists $results $key] && [dict exists [dict get $results $key] figures vref_v]} {
                    lappend samples "[dict get $point seed]\t[dict get [dict get $results $key] figures vref_v]"
                }
            }
        }
    }
    dict set data samples [file join $folder vref_samples.tsv]
    aroset::write_files [dict create [dict get $data values] [join $lines \n]\n \
        [dict get $data curve] [join $curve \n]\n [dict get $data samples] [join $samples \n]\n]

    foreach {bench file} {startup startup_wave.txt psrr psrr_curve.txt} {
        set files {}
        dict for {key result} $results {
            if {[string match $bench|* $key] && [dict exists $result folder]
                    && [file isfile [file join [dict get $result folder] $file]]} {
                lappend files [lindex [split $key |] 1] [file join [dict get $result folder] $file]
            }
        }
        dict set data $bench $files
    }
    return $data
}

# The plots, drawn by aroset/plots.py in the build's Python (matplotlib comes with CACE)
proc aroset::datasheet::plots {options data} {
    set python [dict get $options --python]
    if {![file executable $python]} {
        aroset::fail "$python: no Python to draw the plots with (make cace builds it)"
    }
    set images [dict get $options --images]
    file mkdir $images
    set arguments [list --values [dict get $data values] --curve [dict get $data curve] \
        --samples [dict get $data samples] --out $images]
    foreach {label path} [dict get $data startup] {
        lappend arguments --startup $label=$path
    }
    foreach {label path} [dict get $data psrr] {
        lappend arguments --psrr $label=$path
    }
    variable here
    if {[catch {exec $python [file join $here plots.py] {*}$arguments 2>@1} message]} {
        aroset::fail "plots: $message"
    }
}

# The commit of the working tree, "unknown" outside git, with " with uncommitted changes" when a
# tracked file differs from it
proc aroset::datasheet::commit_text {} {
    set commit unknown
    if {![catch {exec git rev-parse --short HEAD 2>/dev/null} found]} {
        set commit $found
        if {![catch {exec git status --porcelain --untracked-files=no 2>/dev/null} changes] && $changes ne ""} {
            append commit " with uncommitted changes"
        }
    }
    return $commit
}

# The paragraph that names the run, with the commit that commit_text read at its start
proc aroset::datasheet::about {block options netlist signed results engines commit} {
    set counts {}
    dict for {key engine} $engines {
        dict incr counts $engine
    }
    set when [clock format [clock seconds] -format "%Y-%m-%d" -gmt 1]
    set report [file join $signed report.json]
    set signed_when "of unknown date"
    if {[file isfile $report]} {
        set signed_when "of [clock format [file mtime $report] -format {%Y-%m-%d %H:%M UTC} -gmt 1]"
    }
    set runs [join [lmap {engine count} $counts {string cat "$count by $engine"}] ", "]
    set source "the extracted netlist of the sign-off run $signed_when ([file tail $netlist])"
    if {[dict get $options --netlist] ne ""} {
        set source "the netlist [dict get $options --netlist]"
    }
    set command "aroset datasheet $block --form [dict get $options --form] --engine [dict get $options --engine]"
    return [join [list "Written by `$command` on $when at commit $commit, on $source." \
        "It ran [dict size $engines] bench runs ($runs)."] " "]
}

# For each row with samples in the long form, its statistic over the first seeds, as many as the
# row names: signoff draws the same seeds, so these equal its figures
proc aroset::datasheet::sample_notes {config plan results form} {
    set notes {}
    if {$form ne "long"} {
        return $notes
    }
    foreach row [dict get $config rows] {
        set count [dict get $row samples]
        if {$count == 0 || ![dict exists [dict get $plan points] [dict get $row name]]} {
            continue
        }
        set first [lmap point [dict get [dict get $plan points] [dict get $row name]] {
            expr {[dict get $point seed] <= $count ? $point : [continue]}
        }]
        lassign [values $row $first $results] values missing
        if {[dict size $missing] || [dict size $values] < 2} {
            continue
        }
        set unit [expr {[dict get $row unit] eq "" ? "" : " [dict get $row unit]"}]
        lappend notes "[dict get $row name] over the seeds 1 to $count alone: [format_number [statistic [dict get $row statistic] [dict values $values]]]$unit"
    }
    return $notes
}

# For each row of stated_counterparts in the configuration, a sentence that its figures are on flat
# resistors, with the least and greatest of the counterpart figure over the points of the first row that
# runs the counterpart bench: {lines {LINE ...} missing {TEXT ...}}. Without such a row there is no
# sentence; a point without the figure goes into missing, and one that is no number fails.
proc aroset::datasheet::stated_notes {config plan results form} {
    variable stated_counterparts
    set lines {}
    set missing {}
    if {$form ne "long"} {
        return [dict create lines $lines missing $missing]
    }
    set names [lmap row [dict get $config rows] {dict get $row name}]
    dict for {name counterpart} $stated_counterparts {
        lassign $counterpart bench figure what
        if {$name ni $names} {
            continue
        }
        set row [lindex [dict get $config rows] [lsearch -exact $names $name]]
        set points {}
        foreach other [dict get $config rows] {
            if {[dict get $other kind] eq "bench" && [dict get $other bench] eq $bench
                    && [dict exists [dict get $plan points] [dict get $other name]]} {
                set points [dict get [dict get $plan points] [dict get $other name]]
                break
            }
        }
        if {![llength $points]} {
            continue
        }
        lassign [values [dict create bench $bench figure $figure] $points $results] values absent
        dict for {label reason} $absent {
            lappend missing "$name, beside it $bench.$figure at $label: $reason"
        }
        if {[dict size $absent]} {
            lappend lines "$name: $bench gave no $figure at [dict size $absent] of [llength $points] points, so the figure with the stated coefficient is missing."
            continue
        }
        set range [dict get [worst $values "" ""] range]
        set unit [expr {[dict get $row unit] eq "" ? "" : " [dict get $row unit]"}]
        set ends {}
        foreach end {least greatest} {
            lassign [dict get $range $end] label value
            set point [lindex $points [lsearch -exact [lmap point $points {label $point}] $label]]
            lappend ends "[format_number $value]$unit ([dict get $point corner], [dict get $point vdd] V)"
        }
        lappend lines [join [list "The figures of $name are on the kit's res_xhigh_po as ngspice simulates it, flat over" \
            "temperature, without the temperature coefficient that the kit's model file states for it, which the chip has." \
            "With that coefficient on every segment, $bench gives $what of [lindex $ends 0] to [lindex $ends 1]," \
            "each at the corner's own supply ($figure over [llength $points] points)."] " "]
    }
    return [dict create lines $lines missing $missing]
}

# the page

proc aroset::datasheet::format_number {value} {
    if {$value eq ""} {
        return ""
    }
    if {$value == 0} {
        return 0
    }
    set digits [expr {4 - int(floor(log10(abs($value)))) - 1}]
    if {$digits < 0} {
        set digits 0
    }
    if {abs($value) < 1e-3 || abs($value) >= 1e6} {
        return [format %.3e $value]
    }
    return [format %.${digits}f $value]
}

proc aroset::datasheet::limit_text {row} {
    set unit [expr {[dict get $row unit] eq "" ? "" : " [dict get $row unit]"}]
    set parts {}
    if {[dict get $row min] ne ""} {
        lappend parts "at least [dict get $row min]$unit"
    }
    if {[dict get $row max] ne ""} {
        lappend parts "at most [dict get $row max]$unit"
    }
    if {![llength $parts]} {
        return "none (a record)"
    }
    set text [join $parts ", "]
    if {[dict get $row statistic] ne ""} {
        set text "[dict get $row statistic] [lindex $parts 0]"
    }
    if {[dict get $row stretch]} {
        append text " (stretch)"
    }
    return $text
}

# The table row of one judged row: {Row Limit Worst At Margin Result Engine Points}
proc aroset::datasheet::table_cells {row entry} {
    set unit [dict get $row unit]
    set points [dict get $entry count]
    set missing [dict get $entry missing]
    if {[dict size $missing]} {
        return [list [dict get $row name] [limit_text $row] "missing" "" "" "no figure at [dict size $missing] points" \
            [dict get $entry engine] "$points of [expr {$points + [dict size $missing]}]"]
    }
    set worst [dict get $entry worst]
    if {[dict get $worst value] eq ""} {
        set range [dict get $worst range]
        return [list [dict get $row name] [limit_text $row] \
            "[format_number [lindex [dict get $range least] 1]] to [format_number [lindex [dict get $range greatest] 1]] $unit" \
            "[lindex [dict get $range least] 0]; [lindex [dict get $range greatest] 0]" "" "record" [dict get $entry engine] $points]
    }
    set result [expr {[dict get $worst margin] >= 0 ? "meets" : "misses"}]
    return [list [dict get $row name] [limit_text $row] "[format_number [dict get $worst value]] $unit" \
        [dict get $worst label] "[format_number [dict get $worst margin]] $unit" $result [dict get $entry engine] $points]
}

proc aroset::datasheet::markdown_row {cells} {
    return "| [join [lmap cell $cells {string map {| /} [string trim $cell]}] { | }] |"
}

proc aroset::datasheet::page {block config judged options netlist data} {
    set form [dict get $options --form]
    set lines [list "# $block datasheet" ""]
    lappend lines [dict get $options --about] ""
    lappend lines "| Row | Limit | Worst | At | Margin | Result | Engine | Points | Sign-off |" \
        "|---|---|---|---|---|---|---|---|---|"
    set signed_figures [dict get $options signed_figures]
    foreach row [dict get $config rows] {
        set signed ""
        if {[dict exists $signed_figures spec.[dict get $row name]]} {
            set signed [format_number [dict get $signed_figures spec.[dict get $row name]]]
        }
        lappend lines [markdown_row [concat [table_cells $row [dict get $judged [dict get $row name]]] [list $signed]]]
    }
    lappend lines "" [join {
        "The margin is how far the worst value lies inside its limit, in the row's unit."
        "The last column is the row's figure in the report of the sign-off run (the worst value that signoff found"
        "over the row's own points and 30 samples), a second computation of the same row."
        "A row with samples gives its statistic over the samples at each corner, and the worst is taken over those."
        "Rows from command benches rewrite the netlist for each run, which CACE cannot do,"
        "so they always come from the ngspice fallback."} " "]
    if {[dict exists $options stated_notes]} {
        foreach note [dict get $options stated_notes lines] {
            lappend lines "" $note
        }
    }
    if {[dict exists $options sample_notes] && [llength [dict get $options sample_notes]]} {
        lappend lines "" "The sampled rows draw the seeds 1 to 200 at tt. Signoff draws the seeds 1 to 30, so the first of them give its figures again:" ""
        foreach note [dict get $options sample_notes] {
            lappend lines "- $note"
        }
    }
    set missing {}
    dict for {name entry} $judged {
        dict for {label reason} [dict get $entry missing] {
            lappend missing "- $name at $label: $reason"
        }
    }
    if {[dict exists $options stated_notes]} {
        foreach note [dict get $options stated_notes missing] {
            lappend missing "- $note"
        }
    }
    if {[llength $missing]} {
        lappend lines "" "## Points without a figure" "" {*}$missing
    }
    variable plot_files
    set images [dict get $options --images]
    set plots {}
    foreach {file title} $plot_files {
        set path [file join $images $file]
        if {[file isfile $path]} {
            set relative [file join [file tail $images] $file]
            lappend plots "### $title" "" "!\[$title\]($relative)" ""
        }
    }
    if {[llength $plots]} {
        lappend lines "" "## Plots" "" {*}[lrange $plots 0 end-1]
    }
    return [join $lines \n]\n
}

# The crossings as an reStructuredText table: one line a point with the op and startup figures,
# and the rows with a limit that the point misses
proc aroset::datasheet::crossings_page {config plan results} {
    set columns {vref_v idd_ua settle_us idd_ratio}
    set header [list Process Res "Temp (C)" "VDD (V)" "VREF (V)" "IDD (uA)" "Settle (us)" "IDD ratio" Misses]
    set table [list $header]
    set failures 0
    foreach point [crossings] {
        set cells [list [dict get $point process] [dict get $point res] [dict get $point temp] [dict get $point vdd]]
        set figures {}
        foreach bench {op startup} {
            set key $bench|[label $point]
            if {[dict exists $results $key] && [dict get [dict get $results $key] failure] eq ""} {
                set figures [dict merge $figures [dict get [dict get $results $key] figures]]
            }
        }
        foreach column $columns {
            lappend cells [expr {[dict exists $figures $column] ? [format_number [dict get $figures $column]] : "failed"}]
        }
        set misses {}
        foreach row [dict get $config rows] {
            if {![dict exists [dict get $plan points] [dict get $row name]]
                    || ([dict get $row min] eq "" && [dict get $row max] eq "")} {
                continue
            }
            lassign [values $row [list $point] $results] values missing
            if {[dict size $missing]} {
                lappend misses "[dict get $row name] (no figure)"
                continue
            }
            set worst [worst $values [dict get $row min] [dict get $row max]]
            if {[dict get $worst margin] < 0} {
                lappend misses "[dict get $row name] ([format_number [dict get $worst value]])"
            }
        }
        if {[llength $misses]} {
            incr failures
        }
        lappend cells [expr {[llength $misses] ? [join $misses ", "] : "none"}]
        lappend table $cells
    }
    set widths [lmap cell $header {string length $cell}]
    foreach cells $table {
        set widths [lmap width $widths cell $cells {expr {max($width, [string length $cell])}}]
    }
    set rule [join [lmap width $widths {string repeat = $width}] "  "]
    set lines [list $rule]
    foreach cells $table index [lseq_count [llength $table]] {
        lappend lines [string trimright [join [lmap width $widths cell $cells {format %-${width}s $cell}] "  "]]
        if {$index == 0} {
            lappend lines $rule
        }
    }
    lappend lines $rule
    return "[join $lines \n]\n\n[llength [crossings]] points, $failures with a miss.\n"
}
