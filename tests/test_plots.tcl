# ----------------------------------------------------------------------------
# test_plots.tcl   tests of the datasheet curves
# ----------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set ::argv0 [file join $here test_plots.tcl]
source [file join $root tools datasheet_plots.tcl]

test tick_step-1.1 {steps of 1, 2 or 5 times a power of ten} -body {
    list [plot::tick_step 63] [plot::tick_step 2.2] [plot::tick_step 0.04]
} -result {20.0 0.5 0.01}

test tick_step-2.1 {an empty span fails} -body {
    plot::tick_step 0
} -returnCodes error -result {plot: axis span 0 is not positive}

test lobe_edges-1.1 {minima beside the peak, the deeper one on the left} -body {
    plots::lobe_edges {1 2 3 4 5 6 7} {0.5 0.1 0.8 1.0 0.6 0.3 0.4}
} -result {2 6}

test lobe_edges-1.2 {the deeper one on the right} -body {
    plots::lobe_edges {1 2 3 4 5 6 7} {0.5 0.3 0.8 1.0 0.6 0.1 0.4}
} -result {2 6}

test sweep-2.1 {a garbled level fails} -setup {
    set path [makeFile "frequency_hz magnitude_vs\n1e9 abc" sweep_1.txt]
} -body {
    plots::sweep $path
} -cleanup {
    removeFile sweep_1.txt
} -returnCodes error -match glob -result {plots: cannot read '1e9 abc' in *}

test sweep-2.2 {a file of another kind fails} -setup {
    set path [makeFile "time v(run)\n0 0" sweep_2.txt]
} -body {
    plots::sweep $path
} -cleanup {
    removeFile sweep_2.txt
} -returnCodes error -match glob -result {plots: * is not a spectrum sweep}

test sweep-2.3 {a missing file fails} -body {
    plots::sweep [file join [temporaryDirectory] no_sweep.txt]
} -returnCodes error -match glob -result {plots: cannot read *no_sweep.txt}

cleanupTests
