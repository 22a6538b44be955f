# Shared helpers of the Aroset steps

namespace eval aroset {
    variable version 0.1
}

# Stop the step with a plain message; the command line prints it without a trace.
proc aroset::fail {message} {
    return -code error -errorcode AROSET $message
}

# Write a set of files together, or none of them.
# Every file goes to a temporary name first and is renamed once all are written.
proc aroset::write_files {contents} {
    set staged {}
    try {
        dict for {path text} $contents {
            file mkdir [file dirname $path]
            set temporary $path.tmp[pid]
            lappend staged $temporary $path
            set channel [open $temporary w]
            fconfigure $channel -translation lf -encoding utf-8
            puts -nonewline $channel $text
            close $channel
        }
    } on error {message options} {
        foreach {temporary path} $staged {
            file delete -force $temporary
        }
        return -options $options $message
    }
    foreach {temporary path} $staged {
        file rename -force $temporary $path
    }
}

proc aroset::read_text {path} {
    set channel [open $path r]
    fconfigure $channel -encoding utf-8
    set text [read $channel]
    close $channel
    return $text
}

# A plain decimal number, so that "Inf", "NaN", hex and octal never pass as a size
proc aroset::is_number {value} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]
}
