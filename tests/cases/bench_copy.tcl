# A bench as text for a copy in a scratch folder

# ngspice resolves a relative .include from the including file's folder, so the copy's own
# includes are made absolute to benches/, and theirs then resolve from there.
proc bench_copy {name} {
    set folder [file normalize benches]
    set lines {}
    foreach line [split [aroset::read_text [file join $folder $name]] \n] {
        if {[regexp {^(\.include\s+)([^/$\s]\S*)\s*$} $line -> command path]} {
            set line $command[file join $folder $path]
        }
        lappend lines $line
    }
    return [join $lines \n]
}
