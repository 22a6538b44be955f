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
    set outputs {}
    set failures {}
    foreach {folder result} [ngspice_each $runs $count $settings] {
        lassign $result output failure
        if {$failure ne ""} {
            lappend failures $failure
        }
        lappend outputs $folder $output
    }
    if {[llength $failures]} {
        aroset::fail [join $failures \n]
    }
    return $outputs
}

# As ngspice, but a failed run fails only itself: returns {folder {output failure} ...}, where
# failure is empty for a run that passed.
proc aroset::jobs::ngspice_each {runs count {settings {}}} {
    set commands {}
    set decks {}
    foreach {folder deck} $runs {
        dict set decks $folder $deck
        set spiceinit [open [file join $folder .spiceinit] w]
        puts $spiceinit "set num_threads=1"
        foreach line $settings {
            puts $spiceinit $line
        }
        close $spiceinit
        lappend commands $folder [list ngspice -b $deck] {} run.log
    }
    set results {}
    foreach {folder result} [commands $commands $count] {
        lassign $result output message
        set deck [dict get $decks $folder]
        set log [file join $folder run.log]
        set failure ""
        if {$message ne ""} {
            set failure "ngspice failed on $folder/$deck ($message); see $log"
        } elseif {[set line [error_line $output]] ne ""} {
            set failure "ngspice: $line ($folder/$deck, see $log)"
        }
        lappend results $folder [list $output $failure]
    }
    return $results
}

# The first line of ngspice's OUTPUT that fails a run, or empty: an error, or a vector asked for that
# does not exist (ngspice only warns of that)
proc aroset::jobs::error_line {output} {
    if {[regexp -line -nocase {^\s*(error|fatal)\M.*$} $output line]
            || [regexp -line {^Warning from checkvalid:.*$} $output line]} {
        return [string trim $line]
    }
    return ""
}

# Run each COMMAND of RUNS ({folder command environment log ...}) in its FOLDER, with the
# {NAME VALUE ...} of ENVIRONMENT added and stdout and stderr in LOG there, at most COUNT at once.
# Returns {folder {output message} ...} in the order given; message is empty for a run that exited 0.
proc aroset::jobs::commands {runs count} {
    variable finished
    set queue $runs
    set started 0
    set finished {}
    set order {}
    set logs {}
    foreach {folder command environment log} $runs {
        if {$folder in $order} {
            aroset::fail "two runs in one folder: $folder"
        }
        lappend order $folder
        dict set logs $folder $log
    }
    while {[dict size $finished] < [llength $order]} {
        while {[llength $queue] && $started - [dict size $finished] < $count} {
            set queue [lassign $queue folder command environment log]
            set assignments [lmap {name value} $environment {string cat $name = $value}]
            # The shell waits for the run and keeps the pipe open until then. Where the run took
            # the shell's place, its output went to the log and the pipe closed at once, so that
            # ended blocked on the oldest run while the others had long finished.
            set channel [open |[list sh -c {cd "$1" && log=$2 && shift 2 && env "$@" >"$log" 2>&1; status=$?; exit $status} \
                sh $folder $log {*}$assignments {*}$command] r]
            fconfigure $channel -blocking 0
            fileevent $channel readable [list aroset::jobs::ended $channel $folder]
            incr started
        }
        vwait aroset::jobs::finished
    }

    set results {}
    foreach folder $order {
        set log [file join $folder [dict get $logs $folder]]
        set output ""
        if {[file isfile $log]} {
            set output [aroset::read_text $log]
        }
        lappend results $folder [list $output [dict get $finished $folder]]
    }
    return $results
}

proc aroset::jobs::ended {channel folder} {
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
    dict set finished $folder $message
}
