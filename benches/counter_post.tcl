# ----------------------------------------------------------------------------
# counter_post.tcl   counter figures from the vectors of counter.sp
# ----------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools measure.tcl]

set vddd $::env(SIGNOFF_VDDD)
set half [expr {$vddd / 2.0}]

# one file a run, counter_CODE_MHZ.txt
set runs {}
foreach path [glob -directory $::env(SIGNOFF_DIR) counter_*_*.txt] {
    if {![regexp {counter_([1-7])_([0-9]+)\.txt$} $path -> code mhz]} {
        error "counter_post: unexpected file $path"
    }
    lappend runs [list $mhz $code $path]
}
if {[llength $runs] != 21} {
    error "counter_post: [llength $runs] runs, expected 21"
}
set runs [lsort -integer -index 1 $runs]
set runs [lsort -integer -index 0 $runs]

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

# the last event at or before time, or {} if none
proc last_before {events time} {
    set result {}
    foreach event $events {
        if {$event > $time} {
            break
        }
        set result $event
    }
    return $result
}

proc nearest {events time} {
    set best {}
    foreach event $events {
        if {$best eq "" || abs($event - $time) < abs($best - $time)} {
            set best $event
        }
    }
    return $best
}

proc count_in {events t_from t_to} {
    return [llength [measure::between $events $t_from $t_to]]
}

proc max_in {times values t_from t_to} {
    lassign [measure::slice $times $values $t_from $t_to] t_slice v_slice
    return [tcl::mathfunc::max {*}$v_slice]
}

proc median {values} {
    set sorted [lsort -real $values]
    return [lindex $sorted [expr {[llength $sorted] / 2}]]
}

# ----------------------------------------------------------------------------
# Events of each run
# ----------------------------------------------------------------------------
# The counted tank crossing of a clock edge is found through the buffer
# delay measured at 2.8 GHz, where it is shorter than half a period. This
# holds whichever tank crossing the buffer counts.

set delays {}
set data {}
foreach run $runs {
    lassign $run mhz code path
    set table [measure::read_table $path]
    set times [measure::column $table time]
    set diff [measure::difference $table v(tank_p) v(tank_n)]
    set rises [measure::edges $times $diff 0 rise]
    set crossings [lsort -real [concat $rises [measure::edges $times $diff 0 fall]]]
    set releases [measure::edges $times [measure::column $table v(run)] $half rise]
    set ends [measure::edges $times [measure::column $table v(run)] $half fall]
    if {[llength $releases] != 3 || [llength $ends] != 3} {
        error "counter_post: $path has [llength $releases] releases and [llength $ends] ends"
    }
    set clocks [measure::edges $times [measure::column $table v(clk_stop)] $half rise]
    set segment_rises [measure::between $rises [lindex $releases 0] [lindex $ends 0]]
    set period [expr {([lindex $segment_rises end] - [lindex $segment_rises 0]) \
        / ([llength $segment_rises] - 1)}]

    if {$mhz == 2800} {
        foreach k {1 2} {
            set burst [measure::between $clocks [lindex $releases $k] [lindex $ends $k]]
            foreach clock [lrange $burst 1 end] {
                lappend delays [expr {$clock - [last_before $crossings $clock]}]
            }
        }
    }
    dict set data $path [dict create mhz $mhz code $code table $table times $times \
        rises $rises crossings $crossings releases $releases ends $ends \
        clocks $clocks period $period]
}
set buffer_delay [median $delays]

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

set carriers [lsort -unique -integer [lmap run $runs {lindex $run 0}]]
foreach mhz $carriers {
    foreach name {division last preset prescaler ck2_division ck2_last} {
        set errors($name,$mhz) 0
    }
}
foreach mhz $carriers {
    set setup_worst($mhz) 1.0
    set early_worst($mhz) 1.0
    set ck2_worst($mhz) 0.0
    set last_worst($mhz) 0.0
}

foreach run $runs {
    lassign $run mhz code path
    dict with data $path {}
    set count [expr {2 * ($code + 1)}]

    # free-run division against the tank's own crossings
    set div [measure::edges $times [measure::column $table v(div_out)] $half rise]
    set div [measure::between $div [lindex $releases 0] [lindex $ends 0]]
    # One division period, from the first to the second div_out edge, must be
    # N periods of the tank to within half a period.
    if {[llength $div] < 2
        || abs([lindex $div 1] - [lindex $div 0] - $count * $period) > 0.5 * $period} {
        incr errors(division,$mhz)
    }

    # the same period against ck2 alone, n_code + 1 of its periods
    set ck2_free [measure::edges $times [measure::column $table v(ck2)] $half rise]
    if {[llength $div] < 2
        || [count_in $ck2_free [lindex $div 0] [lindex $div 1]] != $code + 1} {
        incr errors(ck2_division,$mhz)
    }

    # last in the burst with a missed stop and in the one after it
    set last [measure::column $table v(last)]
    set ck2_rises [measure::edges $times [measure::column $table v(ck2)] $half rise]
    set last_rises [measure::edges $times $last $half rise]
    foreach k {1 2} {
        set t_release [lindex $releases $k]
        set burst [measure::between $clocks $t_release [lindex $ends $k]]

        # last against ck2 alone: it must rise after the n_code-th rising
        # edge of ck2 and before the next one, whatever the prescaler did
        set ck2_burst [measure::between $ck2_rises $t_release [lindex $ends $k]]
        set last_burst [measure::between $last_rises $t_release [lindex $ends $k]]
        if {[llength $ck2_burst] <= $code || [llength $last_burst] == 0
            || [lindex $last_burst 0] < [lindex $ck2_burst $code-1]
            || [lindex $last_burst 0] > [lindex $ck2_burst $code]} {
            incr errors(ck2_last,$mhz)
        }

        if {[llength $burst] < $count} {
            incr errors(last,$mhz)
            incr errors(prescaler,$mhz)
            continue
        }
        set t_clock [lindex $burst [expr {$count - 3}]]
        set t_tank [nearest $crossings [expr {$t_clock - $buffer_delay}]]
        set t_due [expr {$t_tank + 1.5 * $period}]

        # prescaler: N/2 rises of ck2 up to edge N, counted to 1.9 periods
        # past it, so a slow ck2 still counts and the next one does not
        set ck2_count [count_in $ck2_rises $t_release \
            [expr {[lindex $burst [expr {$count - 1}]] + 1.9 * $period}]]
        if {$ck2_count != $count / 2} {
            incr errors(prescaler,$mhz)
        }

        if {[max_in $times $last $t_release $t_clock] >= $half} {
            incr errors(last,$mhz)
            continue
        }
        set t_last [measure::between $last_rises $t_clock [lindex $ends $k]]
        if {$t_last eq ""} {
            incr errors(last,$mhz)
            continue
        }
        set t_last [lindex $t_last 0]
        set setup [expr {$t_due - $t_last}]
        set early [expr {$t_last - $t_clock}]
        set t_ck2 [measure::between $ck2_rises $t_clock $t_last]
        if {$t_ck2 ne ""} {
            set ck2_delay [expr {[lindex $t_ck2 0] - $t_clock}]
            set last_delay [expr {$t_last - [lindex $t_ck2 0]}]
            set ck2_worst($mhz) [expr {max($ck2_worst($mhz), $ck2_delay)}]
            set last_worst($mhz) [expr {max($last_worst($mhz), $last_delay)}]
        }
        set setup_worst($mhz) [expr {min($setup_worst($mhz), $setup)}]
        set early_worst($mhz) [expr {min($early_worst($mhz), $early)}]
        if {$setup < 0 || [measure::value_at $times $last $t_due] < $half} {
            incr errors(last,$mhz)
        }
    }

    # preset just before the second and third release
    set expected [dict create v(xcount.q0) [expr {$code & 1}] \
        v(xcount.q1) [expr {($code >> 1) & 1}] v(xcount.q2) [expr {($code >> 2) & 1}] \
        v(last) 0 v(xcount.wrap) 0 v(ck2) 1]
    foreach k {1 2} {
        set t_check [expr {[lindex $releases $k] - 60e-12}]
        dict for {node level} $expected {
            set value [measure::value_at $times [measure::column $table $node] $t_check]
            if {($value >= $half) != $level} {
                incr errors(preset,$mhz)
            }
        }
    }
}

foreach name {division last preset prescaler ck2_division ck2_last} {
    set total 0
    foreach mhz $carriers {
        puts "${name}_errors_${mhz}mhz = $errors($name,$mhz)"
        incr total $errors($name,$mhz)
    }
    puts "${name}_errors = $total"
}
# margins of last and the delays behind them, worst per carrier
set setup_all 1.0
set early_all 1.0
# A carrier at which no burst raised last prints no margin of its own.
foreach mhz $carriers {
    if {$setup_worst($mhz) < 1.0} {
        puts "setup_margin_ps_${mhz}mhz = [format %.1f [expr {$setup_worst($mhz) * 1e12}]]"
        puts "early_margin_ps_${mhz}mhz = [format %.1f [expr {$early_worst($mhz) * 1e12}]]"
        puts "clock_to_ck2_ps_${mhz}mhz = [format %.1f [expr {$ck2_worst($mhz) * 1e12}]]"
        puts "ck2_to_last_ps_${mhz}mhz = [format %.1f [expr {$last_worst($mhz) * 1e12}]]"
    }
    set setup_all [expr {min($setup_all, $setup_worst($mhz))}]
    set early_all [expr {min($early_all, $early_worst($mhz))}]
}
puts "setup_margin_ps = [format %.1f [expr {$setup_all * 1e12}]]"
puts "early_margin_ps = [format %.1f [expr {$early_all * 1e12}]]"
puts "buffer_delay_ps = [format %.1f [expr {$buffer_delay * 1e12}]]"
