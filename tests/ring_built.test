# Guard ring check on the layout of the last build
package require tcltest
namespace import tcltest::test

set root [file dirname [file dirname [file normalize [info script]]]]

# the Python with KLayout's module, as the Makefile and CI choose it
set python python3
if {[info exists env(PYTHON)] && $env(PYTHON) ne ""} {
    set python $env(PYTHON)
} elseif {[info exists env(PYTHON_EXE)] && $env(PYTHON_EXE) ne ""} {
    set python $env(PYTHON_EXE)
}

test ring-built-betaref {build/layout/betaref.gds has a closed guard ring around every device, tied to VSS} -body {
    set gds [file join $root build layout betaref.gds]
    if {![file exists $gds]} {
        error "no $gds: build the layout first"
    }
    exec $::python [file join $root layout check_ring.py] $gds 2>@1
} -match glob -result "ring check passed:*"

tcltest::cleanupTests
