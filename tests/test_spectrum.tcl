# ----------------------------------------------------------------------------
# test_spectrum.tcl   tests of the burst spectrum and main lobe
# ----------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tools spectrum.tcl]
source [file join $here post_helpers.tcl]
set cases [file join $here cases]
set pi [expr {acos(-1)}]

# ----------------------------------------------------------------------------
# Signal helpers
# ----------------------------------------------------------------------------

# Burst of n cycles at f from start, 0.25 V peak, under an envelope that is
# rect (flat) or hann (raised cosine over the burst), on an irregular grid.
proc burst {times start n f {shape rect}} {
    set length [expr {$n / $f}]
    set values {}
    foreach t $times {
        set u [expr {($t - $start) / $length}]
        if {$u < 0 || $u > 1} {
            lappend values 0.0
            continue
        }
        set weight [expr {$shape eq "hann" ? 0.5 * (1.0 - cos(2.0 * $::pi * $u)) : 1.0}]
        lappend values [expr {0.25 * $weight * sin(2.0 * $::pi * $f * ($t - $start))}]
    }
    return $values
}

proc add {a b} {
    lmap x $a y $b {expr {$x + $y}}
}

proc near {value expected relative} {
    if {abs($value - $expected) <= $relative * abs($expected)} {
        return ok
    }
    return "$value, expected $expected"
}

set times [time_grid 0 7e-9 2e-12]

# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

test main_lobe-1.1 {16 cycles at 4 GHz span 3.75 to 4.25 GHz} -body {
    set lobe [spectrum::main_lobe $times [burst $times 1e-9 16 4e9]]
    list [near [dict get $lobe width_hz] 0.5e9 0.005] \
        [near [dict get $lobe low_hz] 3.75e9 0.001] \
        [near [dict get $lobe high_hz] 4.25e9 0.001] \
        [near [dict get $lobe peak_hz] 4.0e9 0.005]
} -result {ok ok ok ok}

test main_lobe-1.2 {8 cycles at 4 GHz span 3.5 to 4.5 GHz} -body {
    set lobe [spectrum::main_lobe $times [burst $times 1e-9 8 4e9]]
    list [near [dict get $lobe width_hz] 1.0e9 0.005] \
        [near [dict get $lobe low_hz] 3.5e9 0.001]
} -result {ok ok}

test main_lobe-1.3 {a raised-cosine envelope doubles the lobe} -body {
    set lobe [spectrum::main_lobe $times [burst $times 1e-9 16 4e9 hann]]
    near [dict get $lobe width_hz] 1.0e9 0.005
} -result ok

test main_lobe-1.4 {the sign of the record does not move the lobe} -body {
    set values [lmap x [burst $times 1e-9 16 4e9] {expr {-$x}}]
    near [dict get [spectrum::main_lobe $times $values] width_hz] 0.5e9 0.005
} -result ok

# ----------------------------------------------------------------------------
# Highest peak, in both orders
# ----------------------------------------------------------------------------
# A 16-cycle tone and a weaker 8-cycle tone apart in frequency: the lobe is
# the stronger one's, whichever side it is on.

test main_lobe-2.1 {stronger 16-cycle burst below the weaker one} -body {
    set strong [burst $times 1e-9 16 3e9]
    set weak [lmap x [burst $times 1e-9 8 6e9] {expr {0.5 * $x}}]
    set lobe [spectrum::main_lobe $times [add $strong $weak]]
    list [near [dict get $lobe peak_hz] 3e9 0.005] \
        [near [dict get $lobe width_hz] 0.375e9 0.01]
} -result {ok ok}

test main_lobe-2.2 {stronger 16-cycle burst above the weaker one} -body {
    set strong [burst $times 1e-9 16 6e9]
    set weak [lmap x [burst $times 1e-9 8 3e9] {expr {0.5 * $x}}]
    set lobe [spectrum::main_lobe $times [add $strong $weak]]
    list [near [dict get $lobe peak_hz] 6e9 0.005] \
        [near [dict get $lobe width_hz] 0.75e9 0.01]
} -result {ok ok}

# ----------------------------------------------------------------------------
# Direct DFT
# ----------------------------------------------------------------------------

test magnitude-1.1 {a steady tone reads half its amplitude times its length} -body {
    set step 5e-12
    set samples {}
    for {set k 0} {$k < 800} {incr k} {
        lappend samples [expr {0.2 * cos(2.0 * $::pi * 5e9 * $k * $step)}]
    }
    near [spectrum::magnitude $samples $step 5e9] [expr {0.1 * 800 * $step}] 0.01
} -result ok

test uniform-1.1 {a ramp is resampled exactly} -body {
    set samples [spectrum::uniform {0 1e-12 4e-12 10e-12} {0 1 4 10} 2e-12]
    lmap x $samples {format %.6f $x}
} -result {0.000000 2.000000 4.000000 6.000000 8.000000 10.000000}

# ----------------------------------------------------------------------------
# Vector files
# ----------------------------------------------------------------------------

test record-1.1 {4 cycles at 4 GHz from a vector file span 2 GHz} -body {
    lassign [spectrum::record [file join $cases spectrum_burst4.txt] \
        v(ant_p) v(ant_n)] record_times diff
    set lobe [spectrum::main_lobe $record_times $diff]
    list [near [dict get $lobe width_hz] 2e9 0.005] \
        [near [dict get $lobe low_hz] 3e9 0.002]
} -result {ok ok}

test record-1.2 {the command prints the lobe} -body {
    set text [exec tclsh [file join $here .. tools spectrum.tcl] \
        [file join $cases spectrum_burst4.txt] v(ant_p) v(ant_n)]
    regexp {width_hz = (\S+)} $text -> width
    near $width 2e9 0.005
} -result ok

test record-2.1 {a missing file fails} -body {
    spectrum::record [file join $cases spectrum_absent.txt] v(ant_p) v(ant_n)
} -returnCodes error -match glob -result {read_table: no vector file *spectrum_absent.txt}

test record-2.2 {an empty file fails} -body {
    spectrum::record [file join $cases spectrum_bad_empty.txt] v(ant_p) v(ant_n)
} -returnCodes error -match glob -result {read_table: *spectrum_bad_empty.txt is empty}

test record-2.3 {a file cut inside a row fails} -body {
    spectrum::record [file join $cases spectrum_bad_garbled.txt] v(ant_p) v(ant_n)
} -returnCodes error -match glob -result {read_table: * line 203 has 2 fields, the header has 3}

test record-2.4 {a missing column fails} -body {
    spectrum::record [file join $cases spectrum_burst4.txt] v(ant_p) v(out_n)
} -returnCodes error -match glob -result {column: no column 'v(out_n)'*}

test record-2.5 {a window outside the record fails} -body {
    spectrum::record [file join $cases spectrum_burst4.txt] v(ant_p) v(ant_n) 1e-9 9e-9
} -returnCodes error -match glob -result {record: window 1e-9 to 9e-9 lies outside the data*}

test record-2.6 {the command fails on a garbled file} -body {
    exec tclsh [file join $here .. tools spectrum.tcl] \
        [file join $cases spectrum_bad_garbled.txt] v(ant_p) v(ant_n)
} -returnCodes error -match glob -result {*has 2 fields*}

# ----------------------------------------------------------------------------
# Records without a lobe
# ----------------------------------------------------------------------------

test main_lobe-3.1 {a flat record fails} -body {
    spectrum::main_lobe $times [lrepeat [llength $times] 0.0]
} -returnCodes error -result {main_lobe: the record is flat zero}

test main_lobe-3.2 {a peak at the band edge leaves no minimum} -body {
    spectrum::main_lobe $times [burst $times 1e-9 16 4e9] 1e9 3.9e9
} -returnCodes error -match glob -result {main_lobe: no minimum on each side of the peak*}

test main_lobe-3.3 {a garbled value fails} -body {
    spectrum::main_lobe {0 1e-12 2e-12} {0 nan 0}
} -returnCodes error -match glob -result {uniform: values holds 'nan'*}

test sweep-1.1 {an empty band fails} -body {
    spectrum::sweep {0 1 0} 5e-12 4e9 3e9 1e7
} -returnCodes error -result {sweep: band 4e9 to 3e9 Hz at 1e7 Hz is empty}

cleanupTests
