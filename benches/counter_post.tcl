# ----------------------------------------------------------------------------
# counter_post.tcl   counter figures from the vectors of counter.sp
# ----------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools measure.tcl]

set vddd $::env(SIGNOFF_VDDD)
set half [expr {$vddd / 2.0}]

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

# one file a run, counter_CODE_MHZ.txt
set runs {}
set codes [dict create]
foreach path [glob -directory $::env(SIGNOFF_DIR) counter_*_*.txt] {
    if {![regexp {counter_([1-7])_([0-9]+)\.txt$} $path -> code mhz]} {
        error "counter_post: unexpected file $path"
    }
    lappend runs [list $mhz $code $path]
    dict lappend codes $mhz $code
}
if {[llength $runs] != 21} {
    error "counter_post: [llength $runs] runs, expected 21"
}

# every code at each of three carriers
set carriers [lsort -integer [dict keys $codes]]
if {[llength $carriers] != 3} {
    error "counter_post: runs at [llength $carriers] carriers\
        ([join $carriers {, }] MHz), expected 3"
}
foreach mhz $carriers {
    set found [lsort -integer [dict get $codes $mhz]]
    if {$found ne {1 2 3 4 5 6 7}} {
        error "counter_post: codes [join $found {, }] at $mhz MHz, expected 1 to 7"
    }
}
set runs [lsort -integer -index 1 $runs]
set runs [lsort -integer -index 0 $runs]

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

proc count_in {events t_from t_to} {
    return [llength [measure::between $events $t_from $t_to]]
}

proc median {values} {
    set sorted [lsort -real $values]
    return [lindex $sorted [expr {[llength $sorted] / 2}]]
}

proc picoseconds {seconds} {
    return [format %.1f [expr {$seconds * 1e12}]]
}

# ----------------------------------------------------------------------------
# Events of each run
# ----------------------------------------------------------------------------
# The tank buffer's clock rises on each falling crossing of the tank, so
# counted edge k of a burst is the k-th falling crossing after its release
# and pairs with clock edge k. The buffer delay is taken at the lowest
# carrier.

set delays {}
set data {}
foreach run $runs {
    lassign $run mhz code path
    set table [measure::read_table $path]
    set times [measure::column $table time]
    set run_level [measure::column $table v(run)]
    set releases [measure::edges $times $run_level $half rise]
    set ends [measure::edges $times $run_level $half fall]
    if {[llength $releases] != 3 || [llength $ends] != 3} {
        error "counter_post: $path has [llength $releases] releases and [llength $ends] ends"
    }

    # counted edges, one list a segment
    set inverted [lmap value [measure::difference $table v(tank_p) v(tank_n)] {
        expr {-$value}
    }]
    set counted [measure::burst_crossings $times $inverted $releases [lindex $times end]]
    set period [measure::mean_period [measure::between [lindex $counted 0] \
        [lindex $releases 0] [lindex $ends 0]]]
    set clocks [measure::edges $times [measure::column $table v(clk_stop)] $half rise]

    # buffer delay
    if {$mhz == [lindex $carriers 0]} {
        foreach k {1 2} {
            set window [list [lindex $releases $k] [lindex $ends $k]]
            foreach clock [measure::between $clocks {*}$window] \
                    edge [measure::between [lindex $counted $k] {*}$window] {
                if {$clock ne "" && $edge ne ""} {
                    lappend delays [expr {$clock - $edge}]
                }
            }
        }
    }
    dict set data $path [dict create table $table times $times releases $releases \
        ends $ends counted $counted clocks $clocks period $period]
}

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

foreach mhz $carriers {
    foreach name {division last preset prescaler ck2_division ck2_last} {
        set errors($name,$mhz) 0
    }
    foreach name {setup early ck2 last} {
        set timing($name,$mhz) {}
    }
}

foreach run $runs {
    lassign $run mhz code path
    dict with data $path {}
    set count [expr {2 * ($code + 1)}]
    set ck2_rises [measure::edges $times [measure::column $table v(ck2)] $half rise]
    set last [measure::column $table v(last)]
    set last_rises [measure::edges $times $last $half rise]

    # free-run division
    # Each whole div_out period must be N tank periods to within half a
    # period, and n_code + 1 periods of ck2 alone.
    set div [measure::edges $times [measure::column $table v(div_out)] $half rise]
    set div [measure::between $div [lindex $releases 0] [lindex $ends 0]]
    set division_bad [expr {[llength $div] < 2}]
    set ck2_bad $division_bad
    foreach t_from [lrange $div 0 end-1] t_to [lrange $div 1 end] {
        if {abs($t_to - $t_from - $count * $period) > 0.5 * $period} {
            set division_bad 1
        }
        if {[count_in $ck2_rises $t_from $t_to] != $code + 1} {
            set ck2_bad 1
        }
    }
    incr errors(division,$mhz) $division_bad
    incr errors(ck2_division,$mhz) $ck2_bad

    # last in the burst with a missed stop and in the one after it
    foreach k {1 2} {
        set t_release [lindex $releases $k]
        set t_end [lindex $ends $k]
        set burst [measure::between $clocks $t_release $t_end]
        set edges [lindex $counted $k]

        # last against ck2 alone: it must rise after the n_code-th rising
        # edge of ck2 and before the next one, whatever the prescaler did
        set ck2_burst [measure::between $ck2_rises $t_release $t_end]
        set last_burst [measure::between $last_rises $t_release $t_end]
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

        # prescaler: N/2 rises of ck2 up to clock edge N
        # The window reaches 1.9 periods past the edge, so a slow ck2 still
        # counts and the next one does not. It closes at the latest when run
        # falls, since ck2 is then set high again without a clock.
        set t_close [expr {min([lindex $burst $count-1] + 1.9 * $period, $t_end)}]
        if {[count_in $ck2_rises $t_release $t_close] != $count / 2} {
            incr errors(prescaler,$mhz)
        }

        if {[llength $edges] < $count - 2} {
            incr errors(last,$mhz)
            continue
        }
        set t_clock [lindex $burst $count-3]
        set t_due [expr {[lindex $edges $count-3] + 1.5 * $period}]

        # first rise of last, at the release if it is high there already
        if {[measure::value_at $times $last $t_release] >= $half} {
            set t_last $t_release
        } else {
            set t_last [lindex $last_burst 0]
        }
        if {$t_last eq ""} {
            incr errors(last,$mhz)
            continue
        }

        # early margin, from clock edge N-2
        set early [expr {$t_last - $t_clock}]
        lappend timing(early,$mhz) $early
        if {$early <= 0} {
            incr errors(last,$mhz)
            continue
        }

        # setup margin, to 1.5 periods past counted edge N-2
        set setup [expr {$t_due - $t_last}]
        lappend timing(setup,$mhz) $setup
        set t_ck2 [lindex [measure::between $ck2_rises $t_clock $t_last] 0]
        if {$t_ck2 ne ""} {
            lappend timing(ck2,$mhz) [expr {$t_ck2 - $t_clock}]
            lappend timing(last,$mhz) [expr {$t_last - $t_ck2}]
        }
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

# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

foreach name {division last preset prescaler ck2_division ck2_last} {
    set total 0
    foreach mhz $carriers {
        puts "${name}_errors_${mhz}mhz = $errors($name,$mhz)"
        incr total $errors($name,$mhz)
    }
    puts "${name}_errors = $total"
}

# margins of last and the delays behind them, worst per carrier
# A figure that no burst measured is left out.
set timing_figures {
    setup_margin_ps  setup  min
    early_margin_ps  early  min
    clock_to_ck2_ps  ck2    max
    ck2_to_last_ps   last   max
}
foreach mhz $carriers {
    foreach {figure name worst} $timing_figures {
        if {[llength $timing($name,$mhz)] > 0} {
            set value [::tcl::mathfunc::$worst {*}$timing($name,$mhz)]
            puts "${figure}_${mhz}mhz = [picoseconds $value]"
        }
    }
}
foreach {figure name worst} [lrange $timing_figures 0 5] {
    set values [concat {*}[lmap mhz $carriers {set timing($name,$mhz)}]]
    if {[llength $values] > 0} {
        puts "$figure = [picoseconds [::tcl::mathfunc::$worst {*}$values]]"
    }
}
if {[llength $delays] > 0} {
    puts "buffer_delay_ps = [picoseconds [median $delays]]"
}
