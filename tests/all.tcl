#!/usr/bin/env tclsh
# Test runner: every tests/*.test in its own tclsh, failures listed in tests/misses set apart

proc usage {} {
    return "usage: tclsh tests/all.tcl ?-dir FOLDER? ?-file PATTERNS? ?-misses FILE?"
}

proc finish {passed failed ran} {
    puts "$passed passed, $failed failed"
    exit [expr {$failed == 0 && $ran > 0 ? 0 : 1}]
}

proc read_misses {path} {
    if {![file isfile $path]} {
        error "no misses file $path"
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel

    set misses [dict create]
    set number 0
    foreach line $lines {
        incr number
        if {[regexp {^\s*(#.*)?$} $line]} {
            continue
        }
        if {![regexp {^(\S+)\s+(\S.*)$} $line -> name reason]} {
            error "$path:$number: expected a test name and a reason: $line"
        }
        dict set misses $name [string trim $reason]
    }
    return $misses
}

# one test file in a child tclsh
proc run_file {path} {
    set channel [open |[list [info nameofexecutable] $path -verbose bpe </dev/null 2>@1]]
    set output [read $channel]
    set status [catch {close $channel}]
    set complete [regexp -line {^\S+:\s+Total\s+\d+\s+Passed\s+(\d+)\s+Skipped\s+\d+\s+Failed\s+(\d+)\s*$} $output -> passed_count failed_count]
    if {$status} {
        set complete 0
    }

    set passed [regexp -all -inline -line {^\+\+\+\+ (\S+) PASSED$} $output]
    set failed [regexp -all -inline -line {^==== (\S+) FAILED$} $output]
    set report [regsub -all -line {^\+\+\+\+ \S+ PASSED\n?} $output ""]
    set result [dict create passed {} failed {} complete $complete output $report unnamed 0 unnamed_passed 0]
    foreach {line name} $passed {
        dict lappend result passed $name
    }
    foreach {line name} $failed {
        dict lappend result failed $name
    }

    # names with spaces escape the patterns above, so count those tests from the totals
    if {$complete} {
        dict set result unnamed [expr {max(0, $failed_count - [llength [dict get $result failed]])}]
        dict set result unnamed_passed [expr {max(0, $passed_count - [llength [dict get $result passed]])}]
    }
    return $result
}

# options
set folder [file dirname [file normalize [info script]]]
set patterns *.test
set misses_path ""
if {[llength $argv] % 2} {
    puts [usage]
    finish 0 1 0
}
foreach {option value} $argv {
    switch -- $option {
        -dir {set folder [file normalize $value]}
        -file {set patterns $value}
        -misses {set misses_path $value}
        default {
            puts [usage]
            finish 0 1 0
        }
    }
}
if {$misses_path eq ""} {
    set misses_path [file join $folder misses]
}

if {[catch {read_misses $misses_path} misses]} {
    puts "all.tcl: $misses"
    finish 0 1 0
}

set files {}
foreach pattern $patterns {
    lappend files {*}[glob -nocomplain -types f -directory $folder -- $pattern]
}
set files [lsort -unique $files]
if {![llength $files]} {
    puts "all.tcl: no test file matches $patterns in $folder"
}

# run
set passed 0
set failed 0
set listed 0
set ran 0
foreach path $files {
    set result [run_file $path]
    set file_passed [expr {[llength [dict get $result passed]] + [dict get $result unnamed_passed]}]
    set file_failed [dict get $result unnamed]
    set notes {}

    foreach name [dict get $result passed] {
        if {[dict exists $misses $name]} {
            lappend notes "listed miss now passes: $name"
        }
    }
    foreach name [dict get $result failed] {
        if {[dict exists $misses $name]} {
            lappend notes "listed miss: $name ([dict get $misses $name])"
            incr listed
        } else {
            incr file_failed
        }
    }
    if {![dict get $result complete]} {
        lappend notes "[file tail $path] did not finish: an error outside a test, a crash or an exit"
        incr file_failed
    }

    if {$file_failed} {
        puts [dict get $result output]
    }
    puts "[file tail $path]: $file_passed passed, $file_failed failed"
    foreach note $notes {
        puts "    $note"
    }

    incr passed $file_passed
    incr failed $file_failed
    incr ran [expr {$file_passed + [llength [dict get $result failed]] + [dict get $result unnamed]}]
}

if {$listed} {
    puts "listed misses: $listed"
}
finish $passed $failed $ran
