# Tests of the ngspice job runner
package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require aroset
cd $root

set scratch [file join $root build tests jobs]
file delete -force $scratch
file mkdir $scratch

proc deck {name text} {
    set folder [file join $::scratch $name]
    file mkdir $folder
    set channel [open [file join $folder run.sp] w]
    puts $channel $text
    close $channel
    return $folder
}

set good "* divider\nV1 a 0 1\nR1 a b 1k\nR2 b 0 1k\n.control\nop\nprint v(b)\n.endc\n.end"

test jobs-order {outputs come back in the order given, each from its own folder, single-threaded} -body {
    set runs {}
    foreach name {one two three} {
        lappend runs [deck $name $good] run.sp
    }
    set outputs [aroset::jobs::ngspice $runs 2]
    list [lmap {folder output} $outputs {file tail $folder}] \
        [lmap {folder output} $outputs {regexp -line {^v\(b\) = 5\.0+e-01} $output}] \
        [aroset::read_text [file join $scratch one .spiceinit]]
} -result {{one two three} {1 1 1} {set num_threads=1
}}

test jobs-settings {further .spiceinit lines reach the run after the thread count} -body {
    set folder [deck settings "* echo\nV1 a 0 1\nR1 a 0 1k\n.control\nop\necho behavior \$ngbehavior\n.endc\n.end"]
    set output [lindex [aroset::jobs::ngspice [list $folder run.sp] 1 {{set ngbehavior=hsa}}] 1]
    list [aroset::read_text [file join $folder .spiceinit]] [regexp -line {^behavior hsa$} $output]
} -result [list "set num_threads=1\nset ngbehavior=hsa\n" 1]

test jobs-error-line {a run that prints an error fails the call, naming that run only} -body {
    set runs [list [deck fine $good] run.sp [deck broken "* broken\nV1 a 0 1\nR1 a 0 nothing\n.op\n.end"] run.sp]
    list [catch {aroset::jobs::ngspice $runs 2} message] [string match "*/broken/run.sp*/broken/run.log*" $message] \
        [string match "*fine*" $message]
} -result {1 1 0}

test jobs-missing-vector {a missing vector, which ngspice only warns of, fails the run} -body {
    set folder [deck novector "* divider\nV1 a 0 1\nR1 a 0 1k\n.control\nop\nprint v(nothing)\n.endc\n.end"]
    list [catch {exec sh -c "cd $folder && ngspice -b run.sp >/dev/null 2>&1"}] \
        [catch {aroset::jobs::ngspice [list $folder run.sp] 1} message] [string match "ngspice: Warning from checkvalid: vector nothing*novector*" $message]
} -result {0 1 1}

test jobs-missing-deck {a deck that does not exist fails} -body {
    aroset::jobs::ngspice [list [file join $scratch fine] none.sp] 1
} -returnCodes error -match glob -result {*fine/none.sp*}

# With two places, the three short runs must all start and end while the long first one still runs.
# When the runner waited on the oldest run, the second and third short runs started only after it.
test jobs-free-places {a finished run frees its place while an older run still goes on} -body {
    set runs {}
    foreach name {long short1 short2 short3} {
        set folder [file join $scratch places $name]
        file delete -force $folder
        file mkdir $folder
        set command [expr {$name eq "long" ? {sh -c "sleep 3; touch done"} : {sh -c "test ! -e ../long/done"}}]
        lappend runs $folder $command {} run.log
    }
    lmap {folder result} [aroset::jobs::commands $runs 2] {expr {[lindex $result 1] eq "" ? "ok" : "late"}}
} -result {ok ok ok ok}

test jobs-count {a job count must be a whole number of 1 or more} -body {
    list [aroset::jobs::count_option 3] [catch {aroset::jobs::count_option 0} message] $message \
        [catch {aroset::jobs::count_option 2.5}]
} -result {3 1 {the job count must be a whole number of 1 or more, not "0"} 1}

cleanupTests
