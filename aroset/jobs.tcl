# ngspice runs in their own folders, spread over the cores by a job count

namespace eval aroset::jobs {}

# Number of cores, the default job count
proc aroset::jobs::cores {} {
    if {[catch {exec nproc} count] || ![regexp {^[1-9][0-9]*$} $count]} {
        return 1
    }
    return $count
}

proc aroset::jobs::count_option {value} {
    if {![regexp {^[1-9][0-9]*$} $value]} {
        aroset::fail "the job count must be a whole number of 1 or more, not \"$value\""
    }
    return $value
}

# Run "ngspice -b DECK" in each FOLDER of RUNS ({folder deck ...}), at most COUNT at once.
# Returns {folder output ...} in the order given. A run that exits non-zero, prints an error line
# or asks for a vector that does not exist (ngspice only warns of that) fails, and so the whole call
# fails once every started run has ended, naming each failed run.
# The seed goes in each deck as .option seed, because ngspice 45 takes none from .spiceinit.
# SETTINGS are further .spiceinit lines for every run, such as the mode signoff runs the kit in.
proc aroset::jobs::ngspice {runs count {settings {}}} {
    variable pending
    variable finished
    set queue $runs
    set started 0
    set finished {}
    set order {}
    foreach {folder deck} $runs {
        lappend order $folder
        set spiceinit [open [file join $folder .spiceinit] w]
        puts $spiceinit "set num_threads=1"
        foreach line $settings {
            puts $spiceinit $line
        }
        close $spiceinit
    }
    while {[dict size $finished] < [llength $order]} {
        while {[llength $queue] && $started - [dict size $finished] < $count} {
            set queue [lassign $queue folder deck]
            set channel [open |[list sh -c {cd "$1" && exec ngspice -b "$2" >run.log 2>&1} sh $folder $deck] r]
            fconfigure $channel -blocking 0
            fileevent $channel readable [list aroset::jobs::ended $channel $folder $deck]
            incr started
        }
        vwait aroset::jobs::finished
    }

    set outputs {}
    set failures {}
    foreach folder $order {
        lassign [dict get $finished $folder] deck message
        set log [file join $folder run.log]
        set output ""
        if {[file isfile $log]} {
            set output [aroset::read_text $log]
        }
        if {$message ne ""} {
            lappend failures "ngspice failed on $folder/$deck ($message); see $log"
        } elseif {[regexp -line -nocase {^\s*(error|fatal)\M.*$} $output line]
                || [regexp -line {^Warning from checkvalid:.*$} $output line]} {
            lappend failures "ngspice: [string trim $line] ($folder/$deck, see $log)"
        }
        lappend outputs $folder $output
    }
    if {[llength $failures]} {
        aroset::fail [join $failures \n]
    }
    return $outputs
}

proc aroset::jobs::ended {channel folder deck} {
    variable finished
    read $channel
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set message ""
    if {[catch {close $channel} error]} {
        set message $error
        if {$message eq ""} {
            set message "exit status non-zero"
        }
    }
    dict set finished $folder [list $deck $message]
}
