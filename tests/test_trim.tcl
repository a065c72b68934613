# ----------------------------------------------------------------------------
# test_trim.tcl   production trim procedure on made-up banks
# ----------------------------------------------------------------------------

package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools trim.tcl]

# ----------------------------------------------------------------------------
# Made-up transistor point: a 3.0 nH tank, 0.345 pF at code 0 and 9 fF a
# code, the carrier 0.3% lower for each bias step, swing 60 mV a bias step
# above 100 mV and the tank 250 mV a bias step above 300 mV. The simulator
# is replaced, so no ngspice runs here.
# ----------------------------------------------------------------------------

proc made_up_point {cap bias} {
    global bank_step_fF bank_kink
    set c [expr {0.345e-12 + $cap * $bank_step_fF * 1e-15}]
    if {$cap >= $bank_kink} {
        set c [expr {$c - 15e-15}]
    }
    set f [expr {1.0 / (2 * 3.14159265358979 * sqrt(3.0e-9 * $c)) / 1e9}]
    set f [expr {$f * (1 - 0.003 * $bias)}]
    return [dict create pin_ghz $f tank_ghz $f swing_mv [expr {100 + 60 * $bias}] \
        tank_mv [expr {$::tank_base_mv + 250 * $bias}]]
}

set tank_base_mv 300

proc reset_trim {} {
    set trim::points [dict create]
    trim_search::reset
}

rename trim::simulate trim::simulate_ngspice
proc trim::simulate {cap bias} {
    variable points
    set key [list $cap $bias]
    if {![dict exists $points $key]} {
        incr ::made_up_runs
        dict set points $key [made_up_point $cap $bias]
    }
    return [dict get $points $key]
}

proc nearest_code {bias target} {
    set best {}
    for {set cap 0} {$cap <= 63} {incr cap} {
        set f [dict get [made_up_point $cap $bias] pin_ghz]
        set error [expr {abs($f - $target)}]
        if {$best eq "" || $error < [lindex $best 0]} {
            set best [list $error $cap]
        }
    }
    return [lindex $best 1]
}

# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------

test trim-1.1 {monotonic bank: each target gets the nearest code} -setup {
    set bank_step_fF 9.0
    set bank_kink 99
    reset_trim
} -body {
    set result {}
    foreach target {3.5 4.0 4.5} {
        set row [trim::trim_target $target]
        lappend result [expr {[dict get $row cap] == [nearest_code [dict get $row bias] $target]}]
    }
    set result
} -result {1 1 1}

test trim-1.2 {lowest bias code that reaches 220 mV is kept} -setup {
    set bank_step_fF 9.0
    set bank_kink 99
    reset_trim
} -body {
    dict get [trim::trim_target 4.0] bias
} -result 2

test trim-1.6 {a bias code that takes the tank over 800 mV is never chosen} -setup {
    set bank_step_fF 9.0
    set bank_kink 99
    set tank_base_mv 320
    reset_trim
} -body {
    trim::trim_target 4.0
} -cleanup {
    set tank_base_mv 300
} -returnCodes error -match glob -result {*no bias code reaches 220 mV*}

test trim-1.7 {the tank amplitude stands in the trimmed row} -setup {
    set bank_step_fF 9.0
    set bank_kink 99
    reset_trim
} -body {
    dict get [trim::trim_target 4.0] tank_mv
} -result 800

test trim-1.8 {the bias walk from the middle code runs fewer points than a scan from 0} -setup {
    set bank_step_fF 9.0
    set bank_kink 99
    reset_trim
    set made_up_runs 0
} -body {
    set row [trim::trim_target 4.0]
    set walked $made_up_runs
    set scan [trim_search::lowest_passing [list trim::swing_mv [dict get $row cap]] \
        {0 1 2 3} 220]
    list [dict get $row bias] $scan [expr {$made_up_runs > $walked}]
} -result {2 2 1}

test trim-1.3 {non-monotonic bank: the nearer code of an adjacent bracket} -setup {
    # A 15 fF drop at code 32 makes code 32 higher than code 31.
    set bank_step_fF 9.0
    set bank_kink 32
    reset_trim
} -body {
    set result {}
    foreach target {3.5 3.6 3.7} {
        set row [trim::trim_target $target]
        set cap [dict get $row cap]
        set f [dict get $row pin_ghz]
        lappend result [expr {abs($f - $target) / $target < 0.01}]
    }
    set result
} -result {1 1 1}

test trim-1.4 {a good guess costs few runs} -setup {
    set bank_step_fF 9.0
    set bank_kink 99
    reset_trim
    set made_up_runs 0
} -body {
    foreach target {3.5 4.0 4.5} {
        trim::trim_target $target
    }
    expr {$made_up_runs <= 24}
} -result 1

test trim-1.5 {a dead bias code is skipped by its swing, not by an error} -setup {
    set bank_step_fF 9.0
    set bank_kink 99
    reset_trim
    rename made_up_point made_up_live
    proc made_up_point {cap bias} {
        set point [made_up_live $cap $bias]
        if {$bias == 0} {
            set point [dict create pin_ghz {} tank_ghz {} swing_mv 5.0 tank_mv 2.0]
        }
        return $point
    }
} -body {
    dict get [trim::trim_target 4.0] bias
} -cleanup {
    rename made_up_point {}
    rename made_up_live made_up_point
} -result 2

test trim-2.1 {target outside the bank fails} -setup {
    set bank_step_fF 9.0
    set bank_kink 99
    reset_trim
} -body {
    trim::trim_target 6.0
} -returnCodes error -match glob -result {*lies outside*}

test trim-2.2 {no bias code reaching the swing goal fails} -setup {
    set bank_step_fF 9.0
    set bank_kink 99
    reset_trim
    set trim::swing_goal_mv 500
} -body {
    trim::trim_target 4.0
} -cleanup {
    set trim::swing_goal_mv 220
} -returnCodes error -match glob -result {*no bias code reaches 500 mV*}

cleanupTests
