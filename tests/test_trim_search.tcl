# ----------------------------------------------------------------------------
# test_trim_search.tcl   tests of the trim code searches
# ----------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tools trim_search.tcl]

# ----------------------------------------------------------------------------
# Made-up bank table
# ----------------------------------------------------------------------------

# The bit weights of the table are 1.0 2.1 3.9 8.2 14.9 29.5 units, so the
# frequency rises again at codes 16, 32 and 48.
set bank [dict create]
set channel [open [file join $here cases trim_bank_nonmonotonic.txt]]
gets $channel
while {[gets $channel line] >= 0} {
    dict set bank {*}$line
}
close $channel

proc bank_frequency {code} {
    lappend ::measured $code
    return [dict get $::bank $code]
}

proc frequency {code} {
    return [dict get $::bank $code]
}

# Checks a search result against the table, returns ok or the fault.
proc bracket_fault {pair target} {
    lassign $pair high low
    if {$low != $high + 1} {
        return "codes $high and $low are not adjacent"
    }
    if {!([frequency $high] >= $target && $target >= [frequency $low])} {
        return "f($high) = [frequency $high] and f($low) = [frequency $low]\
            do not bracket $target"
    }
    return ok
}

proc start {} {
    trim_search::reset
    set ::measured {}
}

# ----------------------------------------------------------------------------
# bisect
# ----------------------------------------------------------------------------

test bisect-1.1 {4.0 GHz is bracketed by an adjacent pair in 8 runs} -setup start -body {
    set pair [trim_search::bisect bank_frequency 4.0e9 0 63]
    list $pair [bracket_fault $pair 4.0e9] [trim_search::calls]
} -result {{21 22} ok 8}

test bisect-1.2 {every target across the band is bracketed} -setup start -body {
    set faults {}
    set top [frequency 0]
    set bottom [frequency 63]
    for {set k 0} {$k <= 200} {incr k} {
        set target [expr {$bottom + ($top - $bottom) * $k / 200.0}]
        start
        set pair [trim_search::bisect bank_frequency $target 0 63]
        set fault [bracket_fault $pair $target]
        if {$fault ne "ok"} {
            lappend faults $fault
        }
        if {[trim_search::calls] > 8} {
            lappend faults "[trim_search::calls] runs for $target"
        }
    }
    set faults
} -result {}

test bisect-1.3 {target inside the inversion at code 16} -setup start -body {
    set target [expr {0.5 * ([frequency 15] + [frequency 16])}]
    set inverted [expr {[frequency 15] < $target && $target < [frequency 16]}]
    set pair [trim_search::bisect bank_frequency $target 0 63]
    list $inverted [bracket_fault $pair $target]
} -result {1 ok}

test bisect-1.4 {target inside the inversion at code 32} -setup start -body {
    set target [expr {0.5 * ([frequency 31] + [frequency 32])}]
    set inverted [expr {[frequency 31] < $target && $target < [frequency 32]}]
    set pair [trim_search::bisect bank_frequency $target 0 63]
    list $inverted [bracket_fault $pair $target]
} -result {1 ok}

test bisect-1.5 {a sub-range search keeps its own ends} -setup start -body {
    set pair [trim_search::bisect bank_frequency 3.5e9 33 47]
    list $pair [bracket_fault $pair 3.5e9]
} -result {{41 42} ok}

test bisect-1.6 {no code is measured twice by bisect and nearer} -setup start -body {
    set pair [trim_search::bisect bank_frequency 4.5e9 0 63]
    trim_search::nearer bank_frequency 4.5e9 $pair
    list [llength $::measured] [llength [lsort -unique $::measured]] \
        [trim_search::calls]
} -result {8 8 8}

test bisect-1.7 {target exactly on an end code} -setup start -body {
    trim_search::bisect bank_frequency [frequency 0] 0 63
} -result {0 1}

test bisect-2.1 {target above code 0 fails} -setup start -body {
    trim_search::bisect bank_frequency 5.0e9 0 63
} -returnCodes error -match glob -result {bisect: target 5.0e9 lies outside*}

test bisect-2.2 {target below code 63 fails} -setup start -body {
    trim_search::bisect bank_frequency 3.0e9 0 63
} -returnCodes error -match glob -result {bisect: target 3.0e9 lies outside*}

test bisect-2.3 {empty code range fails} -setup start -body {
    trim_search::bisect bank_frequency 4.0e9 20 20
} -returnCodes error -result {bisect: code range 20 to 20 is empty}

test bisect-2.4 {a code that is not an integer fails} -setup start -body {
    trim_search::bisect bank_frequency 4.0e9 0 six
} -returnCodes error -result {bisect: 'six' is not a code}

test bisect-2.5 {a measurement that gives no number fails} -setup start -body {
    trim_search::bisect {apply {code {return nan}}} 4.0e9 0 63
} -returnCodes error -match glob -result {*for code 0 'nan' is not a number}

test bisect-2.6 {a measurement that gives nothing fails} -setup start -body {
    trim_search::bisect {apply {code {return {}}}} 4.0e9 0 63
} -returnCodes error -match glob -result {*for code 0 '' is not a number}

test bisect-2.7 {a target that is not a number fails} -setup start -body {
    trim_search::bisect bank_frequency 4GHz 0 63
} -returnCodes error -result {bisect: target '4GHz' is not a number}

# ----------------------------------------------------------------------------
# nearer
# ----------------------------------------------------------------------------

# The far side of each bracket below lies 0.95 of a step from the target.
test nearer-1.1 {the high-frequency code is kept when it is nearer} -setup start -body {
    set target [expr {[frequency 20] - 0.05 * ([frequency 20] - [frequency 21])}]
    set pair [trim_search::bisect bank_frequency $target 0 63]
    list $pair [trim_search::nearer bank_frequency $target $pair]
} -result {{20 21} 20}

test nearer-1.2 {the low-frequency code is kept when it is nearer} -setup start -body {
    set target [expr {[frequency 21] + 0.05 * ([frequency 20] - [frequency 21])}]
    set pair [trim_search::bisect bank_frequency $target 0 63]
    list $pair [trim_search::nearer bank_frequency $target $pair]
} -result {{20 21} 21}

test nearer-1.3 {pair order does not matter} -setup start -body {
    set target [expr {[frequency 21] + 0.05 * ([frequency 20] - [frequency 21])}]
    list [trim_search::nearer bank_frequency $target {21 20}] \
        [trim_search::nearer bank_frequency $target {20 21}]
} -result {21 21}

test nearer-1.4 {nearer on an uncached pair measures both codes once} -setup start -body {
    trim_search::nearer bank_frequency 4.0e9 {21 22}
    trim_search::nearer bank_frequency 4.0e9 {21 22}
    list [trim_search::calls] $::measured
} -result {2 {21 22}}

test nearer-2.1 {a single code fails} -setup start -body {
    trim_search::nearer bank_frequency 4.0e9 23
} -returnCodes error -result {nearer: '23' is not a pair of codes}

test nearer-2.2 {a target that is not a number fails} -setup start -body {
    trim_search::nearer bank_frequency {} {23 24}
} -returnCodes error -result {nearer: target '' is not a number}

# ----------------------------------------------------------------------------
# lowest_passing
# ----------------------------------------------------------------------------

proc swing_rising {code} {
    lappend ::measured $code
    return [lindex {0.18 0.21 0.23 0.25} $code]
}

proc swing_falling {code} {
    lappend ::measured $code
    return [lindex {0.25 0.23 0.21 0.18} $code]
}

test lowest_passing-1.1 {lowest bias code reaching 220 mV} -setup start -body {
    list [trim_search::lowest_passing swing_rising {0 1 2 3} 0.22] $::measured
} -result {2 {0 1 2}}

test lowest_passing-1.2 {codes given in falling order} -setup start -body {
    list [trim_search::lowest_passing swing_rising {3 2 1 0} 0.22] $::measured
} -result {2 {0 1 2}}

test lowest_passing-1.3 {swing falling with the code} -setup start -body {
    list [trim_search::lowest_passing swing_falling {0 1 2 3} 0.22] $::measured
} -result {0 0}

test lowest_passing-1.4 {a figure equal to the limit passes} -setup start -body {
    trim_search::lowest_passing swing_rising {0 1 2 3} 0.21
} -result 1

test lowest_passing-2.1 {no code reaching the limit fails} -setup start -body {
    trim_search::lowest_passing swing_rising {0 1 2 3} 0.30
} -returnCodes error -result {lowest_passing: no code of {0 1 2 3} reaches 0.30 (best 0.25 at code 3)}

test lowest_passing-2.2 {an empty code list fails} -setup start -body {
    trim_search::lowest_passing swing_rising {} 0.22
} -returnCodes error -result {lowest_passing: no codes to try}

test lowest_passing-2.3 {a negative code fails} -setup start -body {
    trim_search::lowest_passing swing_rising {-1 0} 0.22
} -returnCodes error -result {lowest_passing: '-1' is not a code}

# ----------------------------------------------------------------------------
# Run count and cache
# ----------------------------------------------------------------------------

test calls-1.1 {reset clears the count and the cache} -setup start -body {
    trim_search::measure bank_frequency 5
    trim_search::measure bank_frequency 5
    set before [trim_search::calls]
    trim_search::reset
    trim_search::measure bank_frequency 5
    list $before [trim_search::calls] $::measured
} -result {1 1 {5 5}}

test calls-1.2 {each command has its own cache} -setup start -body {
    trim_search::measure swing_rising 1
    trim_search::measure swing_falling 1
    list [trim_search::calls] $::measured
} -result {2 {1 1}}

test calls-1.3 {a failed measurement still counts as a run} -setup start -body {
    catch {trim_search::measure {apply {code {error "ngspice stopped"}}} 3}
    trim_search::calls
} -result 1

cleanupTests
