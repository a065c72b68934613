# ----------------------------------------------------------------------------
# measure.tcl   figures of the specification from ngspice vectors
# ----------------------------------------------------------------------------

package require Tcl 8.6
package provide measure 1.0

namespace eval measure {
    namespace export read_table column difference edges rising_crossings \
        burst_cycles cycle_errors pulse_errors ringdown_periods mean_period \
        frequency t80 peak_abs average_power start_phase noise_spread_deg \
        spread worst_max worst_min

    # Decimal numbers only, so nan, inf and hex never pass as data. A
    # leading zero is refused because expr reads 010 as octal.
    variable number {[-+]?(?:(?:0|[1-9][0-9]*)(?:\.[0-9]*)?|\.[0-9]+)(?:[eE][-+]?[0-9]{1,3})?}

    # Text that cannot be a list of such numbers.
    variable foreign {[^-+0-9.eE \t\r\n]|(?:^|\s)[-+]?0[0-9]}
}

# ----------------------------------------------------------------------------
# Input checks
# ----------------------------------------------------------------------------

proc measure::is_number {value} {
    variable number
    return [regexp "^${number}\$" $value]
}

proc measure::check_numbers {caller what values} {
    variable foreign
    if {[llength $values] == 0} {
        error "$caller: $what is empty"
    }

    # Whole-list checks in C first, then a scan to name the culprit. The sum
    # catches fields made of legal characters, such as 1-2.
    if {![regexp $foreign $values] && ![catch {::tcl::mathop::+ {*}$values}]} {
        return
    }
    foreach value $values {
        if {![is_number $value]} {
            error "$caller: $what holds '$value', which is not a number"
        }
    }
    error "$caller: $what cannot be read as numbers"
}

proc measure::check_vectors {caller times values} {
    if {[llength $times] < 2} {
        error "$caller: need at least 2 samples, got [llength $times]"
    }
    if {[llength $values] != [llength $times]} {
        error "$caller: [llength $values] values for [llength $times] times"
    }
    check_numbers $caller values $values
    check_numbers $caller times $times
    set previous [lindex $times 0]
    foreach time [lrange $times 1 end] {
        if {$time <= $previous} {
            error "$caller: time does not increase at $time (after $previous)"
        }
        set previous $time
    }
}

proc measure::check_window {caller times t_from t_to} {
    check_numbers $caller "window" [list $t_from $t_to]
    if {$t_from >= $t_to} {
        error "$caller: window $t_from to $t_to is empty"
    }
    if {$t_from < [lindex $times 0] || $t_to > [lindex $times end]} {
        error "$caller: window $t_from to $t_to lies outside the data\
            ([lindex $times 0] to [lindex $times end])"
    }
}

# ----------------------------------------------------------------------------
# Interpolation helpers
# ----------------------------------------------------------------------------

proc measure::value_at {times values time} {
    set index [lsearch -bisect -real $times $time]
    if {$index < 0} {
        return [lindex $values 0]
    }
    if {$index >= [llength $times] - 1} {
        return [lindex $values end]
    }
    set t0 [lindex $times $index]
    set t1 [lindex $times $index+1]
    set v0 [lindex $values $index]
    set v1 [lindex $values $index+1]
    return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
}

proc measure::integral {times values t_from t_to} {
    set first [expr {[lsearch -bisect -real $times $t_from] + 1}]
    set last [lsearch -bisect -real $times $t_to]
    if {[lindex $times $last] == $t_to} {
        incr last -1
    }
    set points_t [concat $t_from [lrange $times $first $last] $t_to]
    set points_v [concat [value_at $times $values $t_from] \
        [lrange $values $first $last] [value_at $times $values $t_to]]

    set sum 0.0
    set t0 [lindex $points_t 0]
    set v0 [lindex $points_v 0]
    foreach t [lrange $points_t 1 end] v [lrange $points_v 1 end] {
        set sum [expr {$sum + 0.5 * ($v + $v0) * ($t - $t0)}]
        set t0 $t
        set v0 $v
    }
    return $sum
}

# ----------------------------------------------------------------------------
# Vector files
# ----------------------------------------------------------------------------

# read_table path -> dict of column name to list of values
proc measure::read_table {path} {
    variable foreign
    if {![file isfile $path]} {
        error "read_table: no vector file $path"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    # header
    set first 0
    while {$first < [llength $lines] && [string trim [lindex $lines $first]] eq ""} {
        incr first
    }
    if {$first == [llength $lines]} {
        error "read_table: $path is empty"
    }
    set header [regexp -all -inline {\S+} [lindex $lines $first]]
    if {[is_number [lindex $header 0]]} {
        error "read_table: $path has no header line\
            (write it with wr_vecnames set)"
    }
    if {[lindex $header 0] ne "time"} {
        error "read_table: $path starts with column\
            '[lindex $header 0]', not time"
    }
    if {[llength [lsort -unique $header]] != [llength $header]} {
        error "read_table: $path repeats a column name in '$header'"
    }
    set width [llength $header]
    set rows [lrange $lines $first+1 end]
    set offset [expr {$first + 2}]

    # Foreign text is located before the parse, which relies on every row
    # being a plain list.
    set body [join $rows \n]
    if {[regexp -indices $foreign $body where]} {
        set row [regexp -all {\n} [string range $body 0 [lindex $where 0]]]
        bad_row $path $rows $row $offset $width
    }

    # The parse loop is written for this width, so that every field is a
    # compiled local variable. It is several times faster than a generic one.
    set fields {}
    for {set index 0} {$index < $width} {incr index} {
        lappend fields field$index
    }
    set script {
        upvar 1 row row
        set previous {}
        set previous_line {}
        foreach line $rows {
            incr row
            if {[llength $line] != WIDTH} {
                if {[llength $line] == 0} {
                    continue
                }
                error "wrong field count"
            }
            lassign $line FIELDS
            expr {SUM}
            if {$previous ne "" && $field0 <= $previous} {
                if {$field0 == $previous && $line eq $previous_line} {
                    continue
                }
                error "time does not increase"
            }
            set previous $field0
            set previous_line $line
            APPEND
        }
        list COLUMNS
    }
    set script [string map [list \
        WIDTH   $width \
        FIELDS  $fields \
        SUM     [join [lmap field $fields {string cat \$ $field}] " + "] \
        APPEND  [join [lmap field $fields {string cat "lappend column_$field \$$field"}] \n] \
        COLUMNS [join [lmap field $fields {string cat "\$column_$field"}] " "]] $script]
    foreach field $fields {
        set script "set column_$field {}\n$script"
    }
    set row -1
    if {[catch {apply [list rows $script] $rows} columns]} {
        bad_row $path $rows $row $offset $width
    }

    if {[llength [lindex $columns 0]] < 2} {
        error "read_table: $path has [llength [lindex $columns 0]] data\
            rows, at least 2 are needed"
    }
    set table [dict create]
    foreach name $header values $columns {
        dict set table $name $values
    }
    return $table
}

# Raises the error that describes one bad row of a vector file.
proc measure::bad_row {path rows row offset width} {
    set line_number [expr {$row + $offset}]
    set fields [regexp -all -inline {\S+} [lindex $rows $row]]
    if {[llength $fields] != $width} {
        error "read_table: $path line $line_number has [llength $fields]\
            fields, the header has $width"
    }
    foreach field $fields {
        if {![is_number $field]} {
            error "read_table: $path line $line_number holds '$field',\
                which is not a number"
        }
    }
    for {set before [expr {$row - 1}]} {$before >= 0} {incr before -1} {
        set previous [lindex [regexp -all -inline {\S+} [lindex $rows $before]] 0]
        if {$previous ne ""} {
            error "read_table: $path line $line_number: time [lindex $fields 0]\
                does not increase (after $previous)"
        }
    }
    error "read_table: $path line $line_number cannot be read"
}

proc measure::column {table name} {
    if {![dict exists $table $name]} {
        error "column: no column '$name' (columns: [dict keys $table])"
    }
    return [dict get $table $name]
}

proc measure::difference {table a b} {
    set result {}
    foreach x [column $table $a] y [column $table $b] {
        lappend result [expr {$x - $y}]
    }
    return $result
}

# ----------------------------------------------------------------------------
# Edges and crossings
# ----------------------------------------------------------------------------

# edges times values level rise|fall -> interpolated crossing times
proc measure::edges {times values level direction} {
    check_vectors edges $times $values
    check_numbers edges level [list $level]
    switch -- $direction {
        rise    {set sign 1.0}
        fall    {set sign -1.0}
        default {error "edges: direction must be rise or fall, not '$direction'"}
    }

    set result {}
    set t0 [lindex $times 0]
    set v0 [lindex $values 0]
    foreach t [lrange $times 1 end] v [lrange $values 1 end] {
        if {$sign * ($v0 - $level) < 0 && $sign * ($v - $level) >= 0} {
            lappend result [expr {$t0 + ($level - $v0) * ($t - $t0) / ($v - $v0)}]
        }
        set t0 $t
        set v0 $v
    }
    return $result
}

# rising_crossings times diff ?hysteresis? ?start_armed? -> rising
# zero-crossing times; with start_armed 0 the first sample never arms
proc measure::rising_crossings {times values {hysteresis 0.005} {start_armed 1}} {
    check_vectors rising_crossings $times $values
    check_numbers rising_crossings hysteresis [list $hysteresis]
    if {$hysteresis < 0} {
        error "rising_crossings: hysteresis $hysteresis is negative"
    }
    set half [expr {$hysteresis / 2.0}]

    # A crossing is armed below -h/2 and counted above +h/2. The time kept
    # is the last zero crossing seen while armed.
    set result {}
    set armed 0
    set zero {}
    set t0 [lindex $times 0]
    set v0 [lindex $values 0]
    if {$start_armed && $v0 < -$half} {
        set armed 1
    }
    foreach t [lrange $times 1 end] v [lrange $values 1 end] {
        if {$v < -$half} {
            set armed 1
            set zero {}
        } elseif {$armed} {
            if {$v0 < 0 && $v >= 0} {
                set zero [expr {$t0 - $v0 * ($t - $t0) / ($v - $v0)}]
            }
            if {$v > $half && $zero ne ""} {
                lappend result $zero
                set armed 0
                set zero {}
            }
        }
        set t0 $t
        set v0 $v
    }
    return $result
}

# ----------------------------------------------------------------------------
# Cycle counts
# ----------------------------------------------------------------------------

# first_after events time ?before? -> the first event after time (and
# before before); fails when there is none.
proc measure::first_after {events time {before {}}} {
    check_numbers first_after time [list $time]
    foreach event $events {
        if {$event > $time && ($before eq "" || $event < $before)} {
            return $event
        }
    }
    if {$before eq ""} {
        error "first_after: no event after $time"
    }
    error "first_after: no event between $time and $before"
}

# between values t_from t_to -> the values with t_from <= value < t_to
proc measure::between {values t_from t_to} {
    check_numbers between "window" [list $t_from $t_to]
    return [lmap value $values {
        expr {$value >= $t_from && $value < $t_to ? $value : [continue]}
    }]
}

# slice times values t_from t_to -> {times values} of the samples that
# bracket the window, so a crossing at either end is kept.
proc measure::slice {times values t_from t_to} {
    set first [lsearch -bisect -real $times $t_from]
    if {$first < 0} {
        set first 0
    }
    set last [lsearch -bisect -real $times $t_to]
    if {$last < [llength $times] - 1} {
        incr last
    }
    return [list [lrange $times $first $last] [lrange $values $first $last]]
}

# burst_crossings times diff releases end_time -> the rising crossing times
# of each burst, one list a burst, from its release to the next release or
# end_time
proc measure::burst_crossings {times diff releases end_time {hysteresis 0.005}} {
    return [burst_windows burst_crossings $times $diff $releases $end_time \
        $hysteresis]
}

# The work of burst_crossings, with errors named after the caller.
proc measure::burst_windows {caller times diff releases end_time hysteresis} {
    check_vectors $caller $times $diff
    check_numbers $caller releases $releases
    check_numbers $caller end_time [list $end_time]
    set previous {}
    foreach release $releases {
        if {$previous ne "" && $release <= $previous} {
            error "$caller: releases do not increase at $release"
        }
        set previous $release
    }
    if {[lindex $releases 0] < [lindex $times 0]} {
        error "$caller: release [lindex $releases 0] lies before the data"
    }
    if {$end_time <= [lindex $releases end]} {
        error "$caller: end time $end_time is not after the last\
            release [lindex $releases end]"
    }
    if {$end_time > [lindex $times end]} {
        error "$caller: end time $end_time lies after the data\
            ([lindex $times end])"
    }

    # Each burst starts from the shunted tank, so the hysteresis is disarmed
    # at every release, whatever the level there. A residual left below the
    # band by the previous stop must not turn the kick's first rise into a
    # counted crossing.
    set bursts {}
    foreach start $releases stop [concat [lrange $releases 1 end] $end_time] {
        lassign [slice $times $diff $start $stop] window_times window_diff
        set inside {}
        foreach crossing [rising_crossings $window_times $window_diff \
                $hysteresis 0] {
            if {$crossing >= $start && ($crossing < $stop
                    || ($stop == $end_time && $crossing == $end_time))} {
                lappend inside $crossing
            }
        }
        lappend bursts $inside
    }
    return $bursts
}

# burst_cycles times diff releases end_time -> cycle count of each burst
proc measure::burst_cycles {times diff releases end_time {hysteresis 0.005}} {
    return [lmap inside [burst_windows burst_cycles $times $diff $releases \
        $end_time $hysteresis] {llength $inside}]
}

proc measure::check_counts {caller what counts} {
    foreach count $counts {
        if {![string is integer -strict $count] || $count < 0} {
            error "$caller: $what holds '$count', which is not a count"
        }
    }
}

# cycle_errors counts n -> sum of abs(count - n); n is one value or a list
proc measure::cycle_errors {counts n} {
    if {[llength $counts] == 0} {
        error "cycle_errors: no bursts"
    }
    check_counts cycle_errors counts $counts
    check_counts cycle_errors "expected cycles" $n
    if {[llength $n] == 1} {
        set n [lrepeat [llength $counts] $n]
    } elseif {[llength $n] != [llength $counts]} {
        error "cycle_errors: [llength $n] expected counts for\
            [llength $counts] bursts"
    }

    set sum 0
    foreach count $counts expected $n {
        incr sum [expr {abs($count - $expected)}]
    }
    return $sum
}

# pulse_errors counts expected -> missing or extra bursts plus wrong bursts
proc measure::pulse_errors {counts expected} {
    if {[llength $expected] == 0} {
        error "pulse_errors: no pulses requested"
    }
    check_counts pulse_errors counts $counts
    check_counts pulse_errors "expected cycles" $expected

    set errors [expr {abs([llength $counts] - [llength $expected])}]
    foreach count $counts n $expected {
        if {$count ne "" && $n ne "" && $count != $n} {
            incr errors
        }
    }
    return $errors
}

# ----------------------------------------------------------------------------
# Timing figures
# ----------------------------------------------------------------------------

proc measure::mean_period {crossing_times} {
    if {[llength $crossing_times] < 2} {
        error "mean_period: need at least 2 crossings, got\
            [llength $crossing_times]"
    }
    check_numbers mean_period "crossing times" $crossing_times
    set first [lindex $crossing_times 0]
    set last [lindex $crossing_times end]
    if {$last <= $first} {
        error "mean_period: crossing times do not increase"
    }
    return [expr {($last - $first) / ([llength $crossing_times] - 1)}]
}

# frequency times diff t_from ?min_periods? -> carrier frequency in Hz
proc measure::frequency {times diff t_from {min_periods 32}} {
    check_numbers frequency t_from [list $t_from]
    if {![string is integer -strict $min_periods] || $min_periods < 1} {
        error "frequency: '$min_periods' is not a number of periods"
    }
    set crossings {}
    foreach crossing [rising_crossings $times $diff] {
        if {$crossing >= $t_from} {
            lappend crossings $crossing
        }
    }
    set periods [expr {[llength $crossings] - 1}]
    if {$periods < $min_periods} {
        error "frequency: [expr {max($periods, 0)}] periods after $t_from,\
            at least $min_periods are needed"
    }
    return [expr {1.0 / [mean_period $crossings]}]
}

# ringdown_periods times vant shunt_time burst_start ?period? ?t_end?
# Returns a negative value when the antenna is already below 10% at the
# shunt crossing.
proc measure::ringdown_periods {times vant shunt_time burst_start {period {}} {t_end {}}} {
    check_vectors ringdown_periods $times $vant
    if {$t_end eq ""} {
        set t_end [lindex $times end]
    }
    check_window ringdown_periods $times $burst_start $t_end
    check_numbers ringdown_periods shunt_time [list $shunt_time]
    if {$shunt_time <= $burst_start || $shunt_time >= $t_end} {
        error "ringdown_periods: shunt at $shunt_time lies outside the burst\
            ($burst_start to $t_end)"
    }
    if {$period eq ""} {
        set crossings {}
        foreach crossing [rising_crossings $times $vant] {
            if {$crossing >= $burst_start && $crossing <= $shunt_time} {
                lappend crossings $crossing
            }
        }
        set period [mean_period $crossings]
    }
    check_numbers ringdown_periods period [list $period]
    if {$period <= 0} {
        error "ringdown_periods: period $period is not positive"
    }

    # burst peak
    set first [lsearch -bisect -real $times $burst_start]
    if {[lindex $times $first] < $burst_start} {
        incr first
    }
    set last [lsearch -bisect -real $times $t_end]
    set peak 0.0
    foreach value [lrange $vant $first $last] {
        set peak [expr {max($peak, abs($value))}]
    }
    if {$peak == 0} {
        error "ringdown_periods: antenna is flat zero from $burst_start\
            to $t_end"
    }
    set limit [expr {0.1 * $peak}]

    # last sample at or above 10%
    set index $last
    while {$index >= $first && abs([lindex $vant $index]) < $limit} {
        incr index -1
    }
    if {$index == $last} {
        error "ringdown_periods: antenna is still at\
            [expr {abs([lindex $vant $last])}] V, above 10% of its peak\
            $peak V, at $t_end"
    }
    set t0 [lindex $times $index]
    set t1 [lindex $times $index+1]
    set v0 [lindex $vant $index]
    set v1 [lindex $vant $index+1]
    set level [expr {$v0 >= 0 ? $limit : -$limit}]
    set settle [expr {$t0 + ($v0 - $level) * ($t1 - $t0) / ($v0 - $v1)}]
    return [expr {($settle - $shunt_time) / $period}]
}

# t80 times diff release t_end -> seconds from release to 80% envelope
proc measure::t80 {times diff release t_end {hysteresis 0.005}} {
    check_vectors t80 $times $diff
    check_window t80 $times $release $t_end
    check_numbers t80 hysteresis [list $hysteresis]
    if {$hysteresis < 0} {
        error "t80: hysteresis $hysteresis is negative"
    }
    set half [expr {$hysteresis / 2.0}]

    # Envelope points are the peak of each half cycle, which starts when
    # the signal leaves the hysteresis band on the other side. The half
    # cycle cut by t_end is dropped.
    set first [lsearch -bisect -real $times $release]
    if {[lindex $times $first] < $release} {
        incr first
    }
    set last [lsearch -bisect -real $times $t_end]
    set envelope_t {}
    set envelope_v {}
    set side 0
    set peak 0.0
    set peak_time {}
    foreach t [lrange $times $first $last] v [lrange $diff $first $last] {
        set now [expr {$v > $half ? 1 : ($v < -$half ? -1 : $side)}]
        if {$now != $side} {
            if {$side != 0} {
                lappend envelope_t $peak_time
                lappend envelope_v $peak
            }
            set side $now
            set peak 0.0
        }
        if {$side != 0 && abs($v) > $peak} {
            set peak [expr {abs($v)}]
            set peak_time $t
        }
    }

    # final amplitude over the last half
    set middle [expr {0.5 * ($release + $t_end)}]
    set sum 0.0
    set count 0
    foreach t $envelope_t v $envelope_v {
        if {$t >= $middle} {
            set sum [expr {$sum + $v}]
            incr count
        }
    }
    if {$count < 2} {
        error "t80: only $count half cycles in the last half of the burst\
            ($middle to $t_end)"
    }
    set level [expr {0.8 * $sum / $count}]

    # The tank is shunted at release, so the envelope starts from zero there.
    # A parabola through the next point as well follows the curved envelope,
    # where a straight line would be late by several percent.
    set envelope_t [linsert $envelope_t 0 $release]
    set envelope_v [linsert $envelope_v 0 0.0]
    for {set k 1} {$k < [llength $envelope_v]} {incr k} {
        if {[lindex $envelope_v $k] >= $level} {
            break
        }
    }
    if {$k == [llength $envelope_v]} {
        error "t80: envelope never reaches 80% of its final value"
    }
    lassign [lrange $envelope_t $k-1 $k+1] x0 x1 x2
    lassign [lrange $envelope_v $k-1 $k+1] y0 y1 y2
    set slope [expr {($y1 - $y0) / ($x1 - $x0)}]
    set crossing [expr {$x0 + ($level - $y0) / $slope}]
    if {$k >= 2 && $x2 ne ""} {
        set curve [expr {(($y2 - $y1) / ($x2 - $x1) - $slope) / ($x2 - $x0)}]
        set b [expr {$slope - $curve * ($x1 - $x0)}]
        set discriminant [expr {$b * $b - 4.0 * $curve * ($y0 - $level)}]
        if {$curve != 0 && $discriminant >= 0} {
            foreach sign {1.0 -1.0} {
                set u [expr {(-$b + $sign * sqrt($discriminant)) / (2.0 * $curve)}]
                if {$u >= 0 && $u <= $x1 - $x0} {
                    set crossing [expr {$x0 + $u}]
                    break
                }
            }
        }
    }
    return [expr {$crossing - $release}]
}

proc measure::start_phase {times diff release period {hysteresis 0.005}} {
    check_numbers start_phase "release and period" [list $release $period]
    if {$period <= 0} {
        error "start_phase: period $period is not positive"
    }
    # The hysteresis starts disarmed at the release, as in burst_cycles.
    lassign [slice $times $diff $release [lindex $times end]] window_times window_diff
    foreach crossing [rising_crossings $window_times $window_diff $hysteresis 0] {
        if {$crossing >= $release} {
            return [expr {360.0 * ($crossing - $release) / $period}]
        }
    }
    error "start_phase: no rising crossing after release at $release"
}

# noise_spread_deg noise_vrms amplitude period temp_c ?inductance? ?pulses?
# -> expected spread in degrees of the start phase over PULSES bursts
# The tank's state at release carries the shunted tank's voltage noise
# (from .noise) and the inductor's current noise, kT/L, which the release
# turns into a voltage of variance kT/C. Either, against the amplitude at
# the first crossing, moves the crossing by noise / amplitude radians. The
# expected range of five normal samples is 2.326 sigma.
proc measure::noise_spread_deg {noise_vrms amplitude period temp_c {inductance 3.0e-9} {pulses 5}} {
    check_numbers noise_spread_deg "noise, amplitude, period, temperature and inductance" \
        [list $noise_vrms $amplitude $period $temp_c $inductance]
    foreach {name value} [list noise $noise_vrms amplitude $amplitude period $period \
            inductance $inductance] {
        if {$value <= 0} {
            error "noise_spread_deg: $name $value is not positive"
        }
    }
    set ranges {2 1.128 3 1.693 4 2.059 5 2.326 6 2.534 10 3.078}
    if {![dict exists $ranges $pulses]} {
        error "noise_spread_deg: no range factor for $pulses pulses"
    }
    set boltzmann 1.380649e-23
    set omega [expr {2.0 * acos(-1) / $period}]
    set current_term [expr {$boltzmann * ($temp_c + 273.15) * $inductance * $omega * $omega}]
    set sigma [expr {sqrt($noise_vrms * $noise_vrms + $current_term) / $amplitude}]
    return [expr {[dict get $ranges $pulses] * $sigma * 180.0 / acos(-1)}]
}

# ----------------------------------------------------------------------------
# Amplitude and power
# ----------------------------------------------------------------------------

proc measure::peak_abs {times values t_from t_to} {
    check_vectors peak_abs $times $values
    check_window peak_abs $times $t_from $t_to
    set first [lsearch -bisect -real $times $t_from]
    if {[lindex $times $first] < $t_from} {
        incr first
    }
    set last [lsearch -bisect -real $times $t_to]
    if {$last < $first} {
        error "peak_abs: no sample between $t_from and $t_to"
    }
    set peak 0.0
    foreach value [lrange $values $first $last] {
        set peak [expr {max($peak, abs($value))}]
    }
    return $peak
}

# average_power times currents voltages t_from t_to -> watts
# Each current is positive into the circuit from its supply. An ngspice
# supply source whose plus node is the rail reports the opposite sign, so
# pass -i(vsource) for it.
proc measure::average_power {times currents voltages t_from t_to} {
    if {[llength $currents] == 0} {
        error "average_power: no supply currents"
    }
    if {[llength $currents] != [llength $voltages]} {
        error "average_power: [llength $currents] currents for\
            [llength $voltages] voltages"
    }
    set power [lrepeat [llength $times] 0.0]
    foreach current $currents voltage $voltages {
        check_vectors average_power $times $current
        check_vectors average_power $times $voltage
        set index 0
        foreach i $current v $voltage {
            lset power $index [expr {[lindex $power $index] + $v * $i}]
            incr index
        }
    }
    check_window average_power $times $t_from $t_to
    return [expr {[integral $times $power $t_from $t_to] / ($t_to - $t_from)}]
}

# ----------------------------------------------------------------------------
# Picking a worst
# ----------------------------------------------------------------------------

proc measure::spread {values} {
    check_numbers spread values $values
    if {[llength $values] < 2} {
        error "spread: need at least 2 values, got [llength $values]"
    }
    set sorted [lsort -real $values]
    return [expr {[lindex $sorted end] - [lindex $sorted 0]}]
}

# worst_max values -> {largest index}
proc measure::worst_max {values} {
    check_numbers worst_max values $values
    set index 0
    set worst 0
    foreach value $values {
        if {$value > [lindex $values $worst]} {
            set worst $index
        }
        incr index
    }
    return [list [lindex $values $worst] $worst]
}

# worst_min values -> {smallest index}
proc measure::worst_min {values} {
    check_numbers worst_min values $values
    set index 0
    set worst 0
    foreach value $values {
        if {$value < [lindex $values $worst]} {
            set worst $index
        }
        incr index
    }
    return [list [lindex $values $worst] $worst]
}
