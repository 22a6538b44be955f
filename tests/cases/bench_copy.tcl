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

# The netlist at PATH, refused unless it holds the whole block with its VREF port
proc whole_block {path} {
    if {![file isfile $path]} {
        aroset::fail "no $path; run make netlist first"
    }
    if {![regexp -line -nocase {^\.subckt\s+betaref\s+.*\mVREF\M} [aroset::read_text $path]]} {
        aroset::fail "$path holds no betaref with a VREF port; make netlist must write the whole block"
    }
    return $path
}
