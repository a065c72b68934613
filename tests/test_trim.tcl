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

test trim-1.9 {a middle code over the tank limit gives way to a lower code} -setup {
    # The tank reaches 850 mV at bias 2 and 600 mV at bias 1, and bias 1
    # already swings 220 mV.
    set bank_step_fF 9.0
    set bank_kink 99
    set tank_base_mv 350
    reset_trim
    rename made_up_point made_up_plain
    proc made_up_point {cap bias} {
        set point [made_up_plain $cap $bias]
        dict set point swing_mv [expr {160 + 60 * $bias}]
        return $point
    }
} -body {
    set row [trim::trim_target 4.5]
    list [dict get $row bias] [dict get $row tank_mv] [dict get $row check]
} -cleanup {
    rename made_up_point {}
    rename made_up_plain made_up_point
    set tank_base_mv 300
} -result {1 600 ok}

test trim-1.10 {later targets reuse the points already run} -setup {
    set bank_step_fF 9.0
    set bank_kink 99
    reset_trim
    set made_up_runs 0
} -body {
    trim::trim_target 3.5
    set first $made_up_runs
    trim::trim_target 4.0
    trim::trim_target 4.5
    list [expr {$first <= 8}] [expr {$made_up_runs - $first <= 10}] \
        [dict exists $trim::points {32 2}]
} -result {1 1 1}

test trim-1.11 {a search from a poor guess still ends on the nearest code} -setup {
    set bank_step_fF 9.0
    set bank_kink 99
    reset_trim
} -body {
    set result {}
    foreach guess {0.0 63.0 31.5} {
        set cap [trim::search_code 2 4.0 $guess]
        lappend result [expr {$cap == [nearest_code 2 4.0]}]
    }
    set result
} -result {1 1 1}

test trim-1.12 {a final code below the swing goal is flagged in the row} -setup {
    # Bias 1 runs 3% faster than bias 2, so its search lands about three
    # codes higher, where the swing has fallen below 220 mV.
    set bank_step_fF 9.0
    set bank_kink 99
    reset_trim
    set middle_code [nearest_code 2 4.0]
    rename made_up_point made_up_plain
    proc made_up_point {cap bias} {
        set point [made_up_plain $cap $bias]
        set f [expr {[dict get $point pin_ghz] * (1 + 0.03 * (2 - $bias)) / (1 - 0.003 * (2 - $bias))}]
        dict set point pin_ghz $f
        dict set point tank_ghz $f
        dict set point swing_mv [expr {165 + 60 * $bias - 10 * ($cap - $::middle_code)}]
        return $point
    }
} -body {
    set row [trim::trim_target 4.0]
    list [dict get $row bias] [expr {[dict get $row cap] > $middle_code}] [dict get $row check]
} -cleanup {
    rename made_up_point {}
    rename made_up_plain made_up_point
} -result {1 1 fail}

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

test trim-3.1 {the run stops on the second rise of div_out past 25 expected cycles} -setup {
    set saved [array get env SIGNOFF_*]
    array set env {SIGNOFF_HEADER header.spice SIGNOFF_NETLIST netlist.spice
        SIGNOFF_VDDD 1.08}
} -body {
    set with [lsearch -inline -all [split [trim::deck_text 20 1 5.0] \n] stop*]
    set without [lsearch -inline -all [split [trim::deck_text 20 1] \n] stop*]
    list $with $without
} -cleanup {
    array unset env SIGNOFF_*
    array set env $saved
} -result {{{stop when time > 7.200n when v(div_out) > 0.540}} {}}

test trim-3.2 {the expected carrier follows the points already run} -setup {
    set bank_step_fF 9.0
    set bank_kink 99
    reset_trim
} -body {
    trim::simulate 30 2
    trim::simulate 40 2
    set error_between [expr {[trim::expected_ghz 35 2] /
        [dict get [made_up_point 35 2] pin_ghz] - 1}]
    set error_other_bias [expr {[trim::expected_ghz 35 0] /
        [dict get [made_up_point 35 0] pin_ghz] - 1}]
    list [expr {abs($error_between) < 0.002}] [expr {abs($error_other_bias) < 0.01}]
} -result {1 1}

test trim-3.3 {with nothing run, the expected carrier is the design's} -setup {
    reset_trim
} -body {
    format %.3f [trim::expected_ghz 0 2]
} -result 4.850

test trim-3.5 {the record ends half a step off the step grid} -setup {
    set saved [array get env SIGNOFF_*]
    array set env {SIGNOFF_HEADER header.spice SIGNOFF_NETLIST netlist.spice
        SIGNOFF_VDDD 1.08}
} -body {
    lsearch -inline -all [split [trim::deck_text 20 1] \n] tran*
} -cleanup {
    array unset env SIGNOFF_*
    array set env $saved
} -result {{tran 1p 13.802n 0 4p}}

test trim-3.4 {a run stopped on the first rise of div_out is run again in full} -setup {
    reset_trim
    set calls {}
    rename trim::run_point trim::run_point_ngspice
    proc trim::run_point {cap bias {expected_ghz {}}} {
        lappend ::calls [expr {$expected_ghz ne ""}]
        if {$expected_ghz ne ""} {
            return [dict create pin_ghz {} tank_ghz 4.1 swing_mv 230.0 tank_mv 600.0]
        }
        return [dict create pin_ghz 4.1 tank_ghz 4.1 swing_mv 230.0 tank_mv 600.0]
    }
} -body {
    set point [trim::simulate_ngspice 20 1]
    list $calls [dict get $point pin_ghz]
} -cleanup {
    rename trim::run_point {}
    rename trim::run_point_ngspice trim::run_point
} -result {{1 0} 4.1}

test trim-3.5 {a flat tank is not run again} -setup {
    reset_trim
    set calls 0
    rename trim::run_point trim::run_point_ngspice
    proc trim::run_point {cap bias {expected_ghz {}}} {
        incr ::calls
        return [dict create pin_ghz {} tank_ghz {} swing_mv 3.0 tank_mv 2.0]
    }
} -body {
    trim::simulate_ngspice 20 0
    set calls
} -cleanup {
    rename trim::run_point {}
    rename trim::run_point_ngspice trim::run_point
} -result 1

test trim-1.13 {a bias code that leaves div_out flat is never chosen} -setup {
    set bank_step_fF 9.0
    set bank_kink 99
    reset_trim
    rename made_up_point made_up_plain
    proc made_up_point {cap bias} {
        set point [made_up_plain $cap $bias]
        dict set point swing_mv [expr {230 + 60 * $bias}]
        if {$bias == 0} {
            dict set point pin_ghz {}
        }
        return $point
    }
} -body {
    dict get [trim::trim_target 4.0] bias
} -cleanup {
    rename made_up_point {}
    rename made_up_plain made_up_point
} -result 1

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
