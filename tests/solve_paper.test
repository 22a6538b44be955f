# The paper's zero-drift ratio R1/Rs = 3.255, recomputed, and the sizing step that depends on it
package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require aroset
cd $root

set scratch [file join $root build tests solve_paper]

proc ratio {args} {
    format %.3f [aroset::solve::zero_drift_ratio {*}$args]
}

# Run bin/aroset ARGS from a copy of the tool whose solver has the paper's dVgs3/dT with its sign flipped.
# Returns {exit-code output}.
proc flipped_copy {args} {
    set copy [file join $::scratch flipped]
    file delete -force $copy
    file mkdir $copy
    file copy aroset bin $copy
    set channel [open [file join $copy aroset solve.tcl] a]
    puts $channel {dict set aroset::solve::paper dvgs_dt [expr {-[dict get $aroset::solve::paper dvgs_dt]}]}
    close $channel
    set code [catch {exec [info nameofexecutable] [file join $copy bin aroset] {*}$args 2>@1} output]
    return [list $code [regsub {\nchild process exited abnormally$} $output ""]]
}

test solve-paper-3.255 {the paper's inputs give R1/Rs = 3.255 to three decimals} -body {
    aroset::solve::paper_check
} -result 3.255

test solve-paper-3.255-formula {alpha1 1/3, alpha2 1, beta 24, 0.087 and -0.3 mV/C give 3.255} -body {
    ratio [expr {1.0 / 3}] 1 24 0.087e-3 -0.3e-3
} -result 3.255

test solve-paper-n {n divides the ratio: n = 1.5 gives 3.255 / 1.5} -body {
    ratio [expr {1.0 / 3}] 1 24 0.087e-3 -0.3e-3 1.5
} -result 2.170

test solve-paper-main {aroset solve --paper prints R1/Rs = 3.255} -body {
    set output [exec [info nameofexecutable] bin/aroset solve --paper]
    regexp -line {^R1/Rs = 3\.255$} $output
} -result 1

# limits of the inputs
test solve-paper-beta-one {beta = 1 fails, beta just above 1 passes} -body {
    list [catch {ratio 1 1 1 0.087e-3 -0.3e-3} message] $message \
        [expr {[ratio 1 1 1.001 0.087e-3 -0.3e-3] > 0}]
} -result {1 {zero-drift ratio: beta = 1, and it must be above 1 so that ln(beta) is above 0} 1}

test solve-paper-positive-slope {a positive dVgs3/dT gives a negative ratio, which fails} -body {
    ratio [expr {1.0 / 3}] 1 24 0.087e-3 0.3e-3
} -returnCodes error -result {zero-drift ratio: R1/Rs comes out at -3.255, not above 0 (dVgs3/dT = 0.0003 V/C must be below 0)}

test solve-paper-zero-slope {dVgs3/dT = 0 gives a ratio of 0, which fails} -body {
    ratio [expr {1.0 / 3}] 1 24 0.087e-3 0
} -returnCodes error -match glob -result {zero-drift ratio: R1/Rs comes out at 0, not above 0*}

test solve-paper-not-number {an input that is no number fails and is named} -body {
    list [catch {ratio 1/3 1 24 0.087e-3 -0.3e-3} message] $message \
        [catch {ratio 0.3 1 24 0.087e-3 -0.3e-3 Inf} message] $message
} -result {1 {zero-drift ratio: alpha1 = "1/3" is not a number} 1 {zero-drift ratio: n = "Inf" is not a number}}

test solve-paper-zero-alpha {alpha1 = 0 fails instead of dividing by zero} -body {
    ratio 0 1 24 0.087e-3 -0.3e-3
} -returnCodes error -result {zero-drift ratio: alpha1 = 0, and it must be above 0}

# the sizing step
# These need nothing built: the fault dvgs_sign_flipped runs this file alone on a copy of the project,
# whatever was built there. The test that the sizing step runs when the recompute holds is in size.test.
test solve-paper-size-refused-3.255 {aroset size betaref refuses to run when dVgs3/dT has the wrong sign} -body {
    lassign [flipped_copy size betaref] code output
    list $code [regexp {^aroset size: refused: paper recompute: .*-3\.255.*R1/Rs = 3\.255$} $output]
} -result {1 1}

test solve-paper-solve-refused-3.255 {aroset solve --paper fails on the same copy and names 3.255} -body {
    lassign [flipped_copy solve --paper] code output
    list $code [string match "*3.255*" $output]
} -result {1 1}

cleanupTests
