# ----------------------------------------------------------------------------
# trim_search.tcl   capacitor and bias code search of the production trim
# ----------------------------------------------------------------------------

package require Tcl 8.6
package provide trim_search 1.0

namespace eval trim_search {
    namespace export bisect nearer lowest_passing measure calls reset

    # Measured figures keyed by {measure_cmd code}, and the number of runs.
    variable cache [dict create]
    variable runs 0
}

# ----------------------------------------------------------------------------
# Measurement cache
# ----------------------------------------------------------------------------

proc trim_search::reset {} {
    variable cache
    variable runs
    set cache [dict create]
    set runs 0
}

# calls -> number of measurements actually run since the last reset
proc trim_search::calls {} {
    variable runs
    return $runs
}

proc trim_search::check_code {caller code} {
    if {![regexp {^(?:0|[1-9][0-9]*)$} $code]} {
        error "$caller: '$code' is not a code"
    }
}

# Decimal numbers only. A leading zero is refused because expr reads 010
# as octal.
proc trim_search::check_number {caller what value} {
    if {![regexp {^[-+]?(?:(?:0|[1-9][0-9]*)(?:\.[0-9]*)?|\.[0-9]+)(?:[eE][-+]?[0-9]{1,3})?$} $value]} {
        error "$caller: $what '$value' is not a number"
    }
}

# measure measure_cmd code -> figure, run once per code and command
proc trim_search::measure {measure_cmd code} {
    variable cache
    variable runs
    check_code measure $code
    set key [list $measure_cmd $code]
    if {[dict exists $cache $key]} {
        return [dict get $cache $key]
    }

    incr runs
    set value [uplevel #0 [linsert $measure_cmd end $code]]
    check_number measure "figure of '$measure_cmd' for code $code" $value
    dict set cache $key $value
    return $value
}

# ----------------------------------------------------------------------------
# Searches
# ----------------------------------------------------------------------------

# bisect measure_cmd target lo hi -> {code_high code_low}
# Code 0 is the highest frequency. The search keeps f(lo) >= target >= f(hi)
# at every step, so it ends on an adjacent bracketing pair even where the
# bank is not monotonic.
proc trim_search::bisect {measure_cmd target lo hi} {
    check_number bisect target $target
    check_code bisect $lo
    check_code bisect $hi
    if {$hi <= $lo} {
        error "bisect: code range $lo to $hi is empty"
    }
    set f_lo [measure $measure_cmd $lo]
    set f_hi [measure $measure_cmd $hi]
    if {!($f_lo >= $target && $target >= $f_hi)} {
        error "bisect: target $target lies outside f($lo) = $f_lo to\
            f($hi) = $f_hi"
    }

    while {$hi - $lo > 1} {
        set middle [expr {($lo + $hi) / 2}]
        if {[measure $measure_cmd $middle] >= $target} {
            set lo $middle
        } else {
            set hi $middle
        }
    }
    return [list $lo $hi]
}

# nearer measure_cmd target pair -> the code whose figure is nearer target
proc trim_search::nearer {measure_cmd target pair} {
    if {[llength $pair] != 2} {
        error "nearer: '$pair' is not a pair of codes"
    }
    check_number nearer target $target
    lassign $pair first second
    set error_first [expr {abs([measure $measure_cmd $first] - $target)}]
    set error_second [expr {abs([measure $measure_cmd $second] - $target)}]
    return [expr {$error_second < $error_first ? $second : $first}]
}

# lowest_passing measure_cmd codes limit -> lowest code whose figure >= limit
proc trim_search::lowest_passing {measure_cmd codes limit} {
    if {[llength $codes] == 0} {
        error "lowest_passing: no codes to try"
    }
    check_number lowest_passing limit $limit
    foreach code $codes {
        check_code lowest_passing $code
    }
    set best {}
    foreach code [lsort -integer -unique $codes] {
        set value [measure $measure_cmd $code]
        if {$value >= $limit} {
            return $code
        }
        if {$best eq "" || $value > [lindex $best 0]} {
            set best [list $value $code]
        }
    }
    error "lowest_passing: no code of {$codes} reaches $limit\
        (best [lindex $best 0] at code [lindex $best 1])"
}
