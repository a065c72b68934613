# ----------------------------------------------------------------------------
# test_posts.tcl   tests of the bench post scripts
# ----------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set pi [expr {acos(-1)}]
source [file join $here post_helpers.tcl]

set vdd 1.2
set vddd 1.2

# ----------------------------------------------------------------------------
# Burst signals
# ----------------------------------------------------------------------------

# Each burst is a dict of its cycle count and the keys below. The tank
# starts delay after release as amplitude sin(2 pi f t), positive first as
# after the kick, so counted edge k (the k-th falling crossing) comes at
# k - 0.5 periods and cycle k ends at k periods. The shunt gate falls
# latency after counted edge N, and the antenna decays as exp(-t / ring)
# from 25 ps after that. The stop latch clock rises 30 ps after each counted
# edge, armed rises qualifier before its edge N, and last rises setup before
# 1.5 periods after counted edge N-2, or never when setup is empty. With
# rise above zero the tank envelope is 1 - exp(-t / rise). With pull above
# zero the last half cycle is that much shorter, so that the N-th rising
# crossing comes early, as when the shunt lands next to it.
proc plan {bursts {first 1e-9} {gap 1.5e-9}} {
    set release $first
    set plan {}
    foreach burst $bursts {
        set burst [dict merge {
            frequency 4e9  delay 30e-12  latency 160e-12  setup 100e-12
            ring 20e-12    rise 0        qualifier 60e-12  pull 0
        } $burst]
        set period [expr {1.0 / [dict get $burst frequency]}]
        set cycles [dict get $burst cycles]
        set start [expr {$release + [dict get $burst delay]}]
        set crossing [expr {$start + ($cycles - 0.5) * $period}]
        dict set burst release $release
        dict set burst start $start
        dict set burst crossing $crossing
        dict set burst shunt [expr {$crossing + [dict get $burst latency]}]
        dict set burst cut [expr {$crossing + [dict get $burst latency] + 25e-12}]
        lappend plan $burst
        set release [expr {$release + $cycles * $period + $gap}]
    }
    return $plan
}

proc plan_end {plan {gap 1.5e-9}} {
    set burst [lindex $plan end]
    return [expr {[dict get $burst release]
        + [dict get $burst cycles] / [dict get $burst frequency] + $gap}]
}

# Columns diff, antenna, run, shunt, last, done, armed and clock of a plan.
proc burst_columns {times plan} {
    set names {diff antenna run shunt last done armed clock}
    foreach name $names {
        set column($name) {}
    }
    set releases [lmap burst $plan {dict get $burst release}]
    foreach t $times {

        # A burst takes over 50 ps before its release, so that the run edge
        # is whole.
        set index [lsearch -bisect -real $releases [expr {$t + 50e-12}]]
        if {$index < 0} {
            foreach name $names {
                lappend column($name) 0.0
            }
            continue
        }
        set burst [lindex $plan $index]
        dict with burst {}
        set omega [expr {2.0 * $::pi * $frequency}]

        # tank and antenna
        if {$t < $start} {
            set value 0.0
        } elseif {$t <= $shunt} {
            set value [expr {0.5 * sin($omega * ($t - $start))}]
            set half [expr {0.5 / $frequency - $pull}]
            if {$pull > 0 && $t > $crossing && $t < $crossing + $half} {
                set value [expr {-0.5 * sin($::pi * ($t - $crossing) / $half)}]
            } elseif {$pull > 0 && $t >= $crossing + $half} {
                set value [expr {0.5 * sin($omega * ($t - $start + $pull))}]
            }
            if {$rise > 0} {
                set value [expr {$value * (1.0 - exp(-($t - $start) / $rise))}]
            }
        } else {
            set value [expr {0.5 * sin($omega * ($shunt - $start))
                * exp(-($t - $shunt) / 5e-12)}]
            if {$rise > 0} {
                set value [expr {$value * (1.0 - exp(-($shunt - $start) / $rise))}]
            }
        }
        lappend column(diff) $value
        if {$t < $start} {
            lappend column(antenna) 0.0
        } elseif {$t <= $cut} {
            lappend column(antenna) [expr {0.3 * sin($omega * ($t - $start))}]
        } else {
            lappend column(antenna) [expr {0.3 * exp(-($t - $cut) / $ring)}]
        }

        # controls
        lappend column(run) [expr {1.2 * ([edge $t $release]
            - [edge $t [expr {$release + 0.5e-9}]])}]
        lappend column(shunt) [expr {1.2 * ([edge $t $release] - [edge $t $shunt])}]
        if {$setup eq ""} {
            lappend column(last) 0.0
        } else {
            lappend column(last) [expr {1.2 * ([edge $t [expr {$crossing
                - 0.5 / $frequency - $setup}]] - [edge $t [expr {$shunt + 100e-12}]])}]
        }
        lappend column(armed) [expr {1.2 * ([edge $t [expr {$crossing + 30e-12
            - $qualifier}]] - [edge $t [expr {$shunt + 100e-12}]])}]
        set rank [expr {int(floor(($t - $start - 30e-12) * $frequency - 0.25))}]
        set clock 0.0
        if {$rank >= 0 && $rank < $cycles} {
            set rise [expr {$start + 30e-12 + ($rank + 0.5) / $frequency}]
            set clock [expr {1.2 * ([edge $t $rise]
                - [edge $t [expr {$rise + 0.5 / $frequency}]])}]
        }
        lappend column(clock) $clock
        lappend column(done) [expr {1.2 * ([edge $t $shunt]
            - [edge $t [expr {$shunt + 300e-12}]])}]
    }
    return [array get column]
}

proc plus {values offset} {
    return [lmap value $values {expr {$offset + 0.5 * $value}}]
}

proc minus {values offset} {
    return [lmap value $values {expr {$offset - 0.5 * $value}}]
}

# ----------------------------------------------------------------------------
# burst_post.tcl
# ----------------------------------------------------------------------------

# Ring-down in periods of a 4 GHz burst whose antenna decays with ring
# from 25 ps after the shunt gate's centre, 21 ps after its 30% point.
proc ringdown {ring} {
    return [expr {(21e-12 + $ring * log(10.0)) * 4e9}]
}

proc burst_file {name cycles {changes {}}} {
    set bursts {}
    set index 0
    foreach n $cycles {
        set burst [dict create cycles $n]
        if {[dict exists $changes $index]} {
            set burst [dict merge $burst [dict get $changes $index]]
        }
        lappend bursts $burst
        incr index
    }
    set plan [plan $bursts]
    set times [time_grid 0 [plan_end $plan] 2.5e-12]
    set columns [burst_columns $times $plan]
    set directory [makeDirectory $name]
    write_vectors [file join $directory burst.txt] \
        {time v(run) v(xdut.tank_p) v(xdut.tank_n) v(ant_p) v(ant_n)
            v(xdut.xcore.shunt_g) v(xdut.last) v(xdut.xcore.xstop_armed)
            v(xdut.xcore.clk_stop)} \
        [list $times [dict get $columns run] \
            [plus [dict get $columns diff] 1.2] \
            [minus [dict get $columns diff] 1.2] \
            [plus [dict get $columns antenna] 0.9] \
            [minus [dict get $columns antenna] 0.9] \
            [dict get $columns shunt] [dict get $columns last] \
            [dict get $columns armed] [dict get $columns clock]]
    return $directory
}

set expected_cycles {16 8 4 16 8 4 8}

test burst_post-1.1 {seven exact bursts} -setup {
    set directory [burst_file post_burst_exact $expected_cycles]
} -body {
    check [run_post burst $directory] [list \
        cycles_1 16 0  cycles_2 8 0  cycles_3 4 0 \
        cycles_4 16 0  cycles_5 8 0  cycles_6 4 0  cycles_7 8 0 \
        cycle_errors 0 0  pulse_errors 0 0  last_missing 0 0 \
        stop_missing 0 0  armed_missing 0 0  settle_error_pct 0 0.01 \
        stop_delay_ps_1 164 0.5  stop_delay_periods_1 0.656 0.002 \
        stop_delay_min_ps 164 0.5  stop_delay_max_ps 164 0.5 \
        stop_window_early_ps 82.5 0.2  stop_window_late_ps 270 0.2 \
        stop_early_margin_ps 81.5 0.5  stop_late_margin_ps 106 0.5 \
        qualifier_margin_ps 60 0.5  last_setup_ps 100 0.5 \
        ringdown_periods [ringdown 20e-12] 0.005]
} -cleanup {
    removeDirectory post_burst_exact
} -result ok

test burst_post-1.2 {one extra cycle in the second burst} -setup {
    set directory [burst_file post_burst_extra {16 9 4 16 8 4 8}]
} -body {
    check [run_post burst $directory] {
        cycles_1 16 0  cycles_2 9 0  cycles_3 4 0
        cycle_errors 1 0  pulse_errors 1 0
    }
} -cleanup {
    removeDirectory post_burst_extra
} -result ok

test burst_post-1.3 {an extra and a missing cycle add, not cancel} -setup {
    set directory [burst_file post_burst_both {16 9 3 16 8 4 8}]
} -body {
    check [run_post burst $directory] {
        cycles_2 9 0  cycles_3 3 0  cycle_errors 2 0  pulse_errors 2 0
    }
} -cleanup {
    removeDirectory post_burst_both
} -result ok

test burst_post-1.4 {worst delay and margins first, worst ring-down last} -setup {
    set directory [burst_file post_burst_worst_a $expected_cycles {
        0 {latency 200e-12 setup 70e-12 qualifier 40e-12}
        1 {latency 120e-12}
        6 {ring 50e-12}
    }]
} -body {
    check [run_post burst $directory] [list \
        stop_delay_min_ps 124 0.5  stop_delay_max_ps 204 0.5 \
        stop_early_margin_ps 41.5 0.5  stop_late_margin_ps 66 0.5 \
        last_setup_ps 70 0.5  qualifier_margin_ps 40 0.5  last_missing 0 0 \
        ringdown_periods [ringdown 50e-12] 0.005]
} -cleanup {
    removeDirectory post_burst_worst_a
} -result ok

test burst_post-1.5 {worst delay and margins last, worst ring-down first} -setup {
    set directory [burst_file post_burst_worst_b $expected_cycles {
        0 {ring 50e-12}
        4 {latency 120e-12}
        6 {latency 200e-12 setup 70e-12 qualifier 40e-12}
    }]
} -body {
    check [run_post burst $directory] [list \
        stop_delay_min_ps 124 0.5  stop_delay_max_ps 204 0.5 \
        stop_early_margin_ps 41.5 0.5  stop_late_margin_ps 66 0.5 \
        last_setup_ps 70 0.5  qualifier_margin_ps 40 0.5  last_missing 0 0 \
        ringdown_periods [ringdown 50e-12] 0.005]
} -cleanup {
    removeDirectory post_burst_worst_b
} -result ok

test burst_post-1.6 {a burst without last is counted and the rest still give setup} -setup {
    set directory [burst_file post_burst_no_last $expected_cycles {
        2 {setup {}}
        3 {setup 80e-12}
    }]
} -body {
    check [run_post burst $directory] {
        cycle_errors 0 0  last_missing 1 0  last_setup_ps 80 0.5
    }
} -cleanup {
    removeDirectory post_burst_no_last
} -result ok

test burst_post-1.7 {the window follows the band, from the longest and shortest period} -setup {
    set directory [burst_file post_burst_band $expected_cycles {
        0 {frequency 5e9 latency 180e-12}  1 {frequency 5e9 latency 180e-12}
        2 {frequency 5e9 latency 180e-12}  3 {frequency 3e9 latency 180e-12}
        4 {frequency 3e9 latency 180e-12}  5 {frequency 3e9 latency 180e-12}
        6 {frequency 5e9 latency 180e-12}
    }]
} -body {
    check [run_post burst $directory] {
        cycle_errors 0 0  stop_window_early_ps 110 0.2  stop_window_late_ps 216 0.2
        stop_early_margin_ps 74 0.5  stop_late_margin_ps 32 0.5
    }
} -cleanup {
    removeDirectory post_burst_band
} -result ok

test burst_post-1.8 {a shunt before counted edge N cuts the burst and leaves no delay} -setup {
    set directory [burst_file post_burst_early $expected_cycles {
        1 {latency 40e-12}
    }]
} -body {
    check [run_post burst $directory] {
        cycles_2 7 0  cycle_errors 1 0  stop_delay_ps_2 44 0.5  stop_early_margin_ps -38.5 0.5
    }
} -cleanup {
    removeDirectory post_burst_early
} -result ok

test burst_post-1.9 {a slow bank after the change to 63 is the worst shift} -setup {
    set directory [burst_file post_burst_settle_a $expected_cycles {
        3 {frequency 3.98e9}  6 {frequency 4.01e9}
    }]
} -body {
    check [run_post burst $directory] {
        cycle_errors 0 0  settle_shift_code63_pct 0.5 0.002
        settle_shift_code0_pct 0.25 0.002  settle_error_pct 0.5 0.002
    }
} -cleanup {
    removeDirectory post_burst_settle_a
} -result ok

test burst_post-1.10 {a fast bank after the change to 0 is the worst shift} -setup {
    set directory [burst_file post_burst_settle_b $expected_cycles {
        3 {frequency 4.01e9}  6 {frequency 3.96e9}
    }]
} -body {
    check [run_post burst $directory] {
        cycle_errors 0 0  settle_shift_code63_pct 0.25 0.002
        settle_shift_code0_pct 1.0 0.002  settle_error_pct 1.0 0.002
    }
} -cleanup {
    removeDirectory post_burst_settle_b
} -result ok

test burst_post-1.11 {the shunt's pull on the last crossing of a settled burst is no bank shift} -setup {
    set directory [burst_file post_burst_settle_c $expected_cycles {
        1 {pull 20e-12}  4 {pull 20e-12}
    }]
} -body {
    check [run_post burst $directory] {
        cycle_errors 0 0  settle_shift_code63_pct 0 0.01
        settle_shift_code0_pct 0 0.01  settle_error_pct 0 0.01
    }
} -cleanup {
    removeDirectory post_burst_settle_c
} -result ok

test burst_post-2.1 {missing and garbled vector files are refused} -setup {
    set directory [burst_file post_burst_bad $expected_cycles]
    set empty [makeDirectory post_burst_none]
} -body {
    set missing [run_post burst $empty]
    garble [file join $directory burst.txt] cut
    list [refused $missing "*no vector file*burst.txt*"] \
        [refused [run_post burst $directory] "*fields, the header has 10*"]
} -cleanup {
    removeDirectory post_burst_bad
    removeDirectory post_burst_none
} -result {ok ok}

# ----------------------------------------------------------------------------
# whole_post.tcl
# ----------------------------------------------------------------------------

proc whole_file {name cycles {error_time {}}} {
    set plan [plan [lmap n $cycles {dict create cycles $n}]]
    set times [time_grid 0 [plan_end $plan] 2.5e-12]
    set columns [burst_columns $times $plan]
    if {$error_time eq ""} {
        set error [lrepeat [llength $times] 0.0]
    } else {
        set error [lmap t $times {expr {1.2 * [edge $t $error_time]}}]
    }
    set directory [makeDirectory $name]
    write_vectors [file join $directory whole.txt] \
        {time v(run) v(xwhole.xmacro.tank_p) v(xwhole.xmacro.tank_n) v(error)} \
        [list $times [dict get $columns run] \
            [plus [dict get $columns diff] 1.2] \
            [minus [dict get $columns diff] 1.2] $error]
    return $directory
}

# Each group gives N first and the pulse count second, so 16x2 8x1 asks
# for 16, 16 and 8 cycles.
test whole_post-1.1 {three right pulses, two groups} -setup {
    set directory [whole_file post_whole_right {16 16 8}]
} -body {
    set run [run_post whole $directory 16x2 8x1]
    list [check $run {
        pulses_requested 3 0  pulses_sent 3 0  wrong_pulses 0 0
        pulse_errors 0 0  error_flag 0 0
    }] [lsearch -all -inline [dict keys [dict get $run figures]] pulse_*_cycles]
} -cleanup {
    removeDirectory post_whole_right
} -result {ok {}}

test whole_post-1.2 {a long and a short pulse, error pin raised} -setup {
    set directory [whole_file post_whole_wrong {16 17 7} 8e-9]
} -body {
    check [run_post whole $directory 16x2 8x1] {
        pulses_requested 3 0  pulses_sent 3 0  pulse_2_cycles 17 0
        pulse_3_cycles 7 0  wrong_pulses 2 0  pulse_errors 2 0  error_flag 1 0
    }
} -cleanup {
    removeDirectory post_whole_wrong
} -result ok

test whole_post-1.3 {a pulse not sent} -setup {
    set directory [whole_file post_whole_short {16 16 8}]
} -body {
    check [run_post whole $directory 16x2 8x2] {
        pulses_requested 4 0  pulses_sent 3 0  wrong_pulses 0 0
        pulse_errors 1 0
    }
} -cleanup {
    removeDirectory post_whole_short
} -result ok

test whole_post-2.1 {unreadable or absent pulse groups are refused} -setup {
    set directory [whole_file post_whole_groups {16 16 8}]
} -body {
    list [refused [run_post whole $directory 16by2] "*cannot read the pulse group*"] \
        [refused [run_post whole $directory] "*no pulses given*"]
} -cleanup {
    removeDirectory post_whole_groups
} -result {ok ok}

test whole_post-2.2 {missing and garbled vector files are refused} -setup {
    set directory [whole_file post_whole_bad {16 16 8}]
    set empty [makeDirectory post_whole_none]
} -body {
    set missing [run_post whole $empty 16x2 8x1]
    garble [file join $directory whole.txt] nan
    list [refused $missing "*no vector file*whole.txt*"] \
        [refused [run_post whole $directory 16x2 8x1] "*holds 'nan'*"]
} -cleanup {
    removeDirectory post_whole_bad
    removeDirectory post_whole_none
} -result {ok ok}

# ----------------------------------------------------------------------------
# range_post.tcl
# ----------------------------------------------------------------------------

# Free-running tank released at 0.5 ns. It runs at 6 GHz for the first
# 1.5 ns, which a measurement that keeps the start-up would see. Div_out
# rises at tank cycles 2, 18, 34 and so on (every divide cycles), so its
# first edge also falls in the start-up.
proc range_file {directory code carrier {divide 16}} {
    set release 0.5e-9
    set settle 1.5e-9
    set stop 14e-9
    set rises {}
    set falls {}
    for {set cycle 2} {1} {incr cycle $divide} {
        set rise [cycle_time $release $settle $carrier $cycle]
        if {$rise > $stop} {
            break
        }
        lappend rises $rise
        lappend falls [cycle_time $release $settle $carrier [expr {$cycle + $divide / 2}]]
    }

    set times [time_grid 0 $stop 2.5e-12]
    set run {}
    set p {}
    set n {}
    set div_out {}
    foreach t $times {
        set age [expr {$t - $release}]
        if {$age < 0} {
            set phase 0.0
        } elseif {$age < $settle} {
            set phase [expr {2.0 * $::pi * 6e9 * $age}]
        } else {
            set phase [expr {2.0 * $::pi * (6e9 * $settle + $carrier * ($age - $settle))}]
        }
        set value [expr {-0.4 * sin($phase)}]
        lappend run [expr {1.2 * [edge $t $release]}]
        lappend p [expr {1.2 + 0.5 * $value}]
        lappend n [expr {1.2 - 0.5 * $value}]
        set level 0.0
        foreach rise $rises fall $falls {
            set level [expr {$level + [edge $t $rise] - [edge $t $fall]}]
        }
        lappend div_out [expr {1.2 * $level}]
    }
    write_vectors [file join $directory range_code$code.txt] \
        {time v(run) v(xdut.tank_p) v(xdut.tank_n) v(div_out)} \
        [list $times $run $p $n $div_out]
}

# time at which the range tank completes a number of cycles
proc cycle_time {release settle carrier cycles} {
    set early [expr {6e9 * $settle}]
    if {$cycles <= $early} {
        return [expr {$release + $cycles / 6e9}]
    }
    return [expr {$release + $settle + ($cycles - $early) / $carrier}]
}

test range_post-1.1 {4.0 GHz at code 0 and 3.0 GHz at code 63} -setup {
    set directory [makeDirectory post_range]
    range_file $directory 0 4.0e9
    range_file $directory 63 3.0e9
} -body {
    check [run_post range $directory] {
        f_code0_ghz 4.0 0.004  div_out_code0_ghz 4.0 0.004
        f_code63_ghz 3.0 0.003  div_out_code63_ghz 3.0 0.003
        div_error_pct 0 0.1
    }
} -cleanup {
    removeDirectory post_range
} -result ok

test range_post-1.2 {a division by 18 at code 63 is the worst error} -setup {
    set directory [makeDirectory post_range_18]
    range_file $directory 0 4.0e9
    range_file $directory 63 3.0e9 18
} -body {
    check [run_post range $directory] {
        f_code63_ghz 3.0 0.003  div_out_code63_ghz 2.6667 0.003
        div_error_pct 11.11 0.1
    }
} -cleanup {
    removeDirectory post_range_18
} -result ok

test range_post-1.3 {a division by 14 at code 0 is the worst error} -setup {
    set directory [makeDirectory post_range_14]
    range_file $directory 0 4.0e9 14
    range_file $directory 63 3.0e9 18
} -body {
    check [run_post range $directory] {
        div_out_code0_ghz 4.5714 0.005  div_error_pct 14.29 0.1
    }
} -cleanup {
    removeDirectory post_range_14
} -result ok

test range_post-2.1 {missing and garbled vector files are refused} -setup {
    set empty [makeDirectory post_range_none]
    set directory [makeDirectory post_range_bad]
    range_file $directory 0 4.0e9
    range_file $directory 63 3.0e9
    garble [file join $directory range_code0.txt] cut
} -body {
    list [refused [run_post range $empty] "*no vector file*range_code0.txt*"] \
        [refused [run_post range $directory] "*fields, the header has 5*"]
} -cleanup {
    removeDirectory post_range_none
    removeDirectory post_range_bad
} -result {ok ok}

test range_post-1.4 {a flat div_out is reported by its edge count, the carrier still is} -setup {
    set directory [makeDirectory post_range_flat]
    range_file $directory 0 4.0e9
    range_file $directory 63 3.0e9
    # flatten div_out of code 63 in place
    set path [file join $directory range_code63.txt]
    set channel [open $path]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    set flat [list [lindex $lines 0]]
    foreach line [lrange $lines 1 end] {
        set fields [regexp -all -inline {\S+} $line]
        lset fields end 0.0
        lappend flat [join $fields { }]
    }
    set channel [open $path w]
    puts $channel [join $flat \n]
    close $channel
} -body {
    set run [run_post range $directory]
    set figures [dict get $run figures]
    list [dict get $run status] [dict get $figures div_out_code63_edges] \
        [dict exists $figures div_out_code63_ghz] \
        [expr {abs([dict get $figures f_code63_ghz] - 3.0) < 0.003}] \
        [dict get $figures div_error_pct]
} -cleanup {
    removeDirectory post_range_flat
} -result {0 0 0 1 100.0}

test range_post-2.2 {a missing code 63 file fails after the code 0 figures} -setup {
    set directory [makeDirectory post_range_half]
    range_file $directory 0 4.0e9
} -body {
    set run [run_post range $directory]
    list [dict get $run status] [dict keys [dict get $run figures]] \
        [string match "*no vector file*range_code63.txt*" [dict get $run stderr]]
} -cleanup {
    removeDirectory post_range_half
} -result {1 {f_code0_ghz div_out_code0_edges div_out_code0_ghz} 1}

# ----------------------------------------------------------------------------
# startup_post.tcl
# ----------------------------------------------------------------------------

# Two free-running records at 4 GHz, released at 1 ns and 25 ns, each
# with envelope 1 - exp(-t / tau) and run high for length seconds. Over a
# record of 20 ns or more the settled amplitude is 1, so 80% of it is
# reached at tau ln 5.
proc startup_file {name tau_0 tau_63 {length 22e-9}} {
    set times [time_grid 0 48e-9 2e-12]
    set run {}
    set diff {}
    foreach t $times {
        set level 0.0
        set value 0.0
        foreach release {1e-9 25e-9} tau [list $tau_0 $tau_63] {
            if {$t > $release - 50e-12 && $t < $release + $length + 50e-12} {
                set level [expr {1.2 * ([edge $t $release]
                    - [edge $t [expr {$release + $length}]])}]
            }
            if {$t >= $release && $t <= $release + $length} {
                set value [expr {0.5 * sin(2.0 * $::pi * 4e9 * ($t - $release))
                    * (1.0 - exp(-($t - $release) / $tau))}]
            }
        }
        lappend run $level
        lappend diff $value
    }
    set directory [makeDirectory $name]
    write_vectors [file join $directory startup.txt] \
        {time v(run) v(xdut.tank_p) v(xdut.tank_n)} \
        [list $times $run [plus $diff 1.2] [minus $diff 1.2]]
    return $directory
}

test startup_post-1.1 {slow start at code 0 is the worst} -setup {
    set directory [startup_file post_startup_a 0.5e-9 0.3e-9]
} -body {
    set slow [expr {0.5 * log(5.0)}]
    set fast [expr {0.3 * log(5.0)}]
    check [run_post startup $directory] [list \
        t80_code0_ns $slow [expr {0.02 * $slow}] \
        t80_code63_ns $fast [expr {0.02 * $fast}] \
        t80_ns $slow [expr {0.02 * $slow}]]
} -cleanup {
    removeDirectory post_startup_a
} -result ok

test startup_post-1.2 {slow start at code 63 is the worst} -setup {
    set directory [startup_file post_startup_b 0.3e-9 0.5e-9]
} -body {
    set slow [expr {0.5 * log(5.0)}]
    set fast [expr {0.3 * log(5.0)}]
    check [run_post startup $directory] [list \
        t80_code0_ns $fast [expr {0.02 * $fast}] \
        t80_code63_ns $slow [expr {0.02 * $slow}] \
        t80_ns $slow [expr {0.02 * $slow}]]
} -cleanup {
    removeDirectory post_startup_b
} -result ok

test startup_post-1.3 {a record shorter than 20 ns is refused} -setup {
    set directory [startup_file post_startup_short 0.3e-9 0.5e-9 15e-9]
} -body {
    refused [run_post startup $directory] "*shorter than 20 ns*"
} -cleanup {
    removeDirectory post_startup_short
} -result ok

test startup_post-2.1 {missing and garbled vector files are refused} -setup {
    set directory [startup_file post_startup_bad 0.3e-9 0.5e-9]
    set empty [makeDirectory post_startup_none]
} -body {
    set missing [run_post startup $empty]
    garble [file join $directory startup.txt] nan
    list [refused $missing "*no vector file*startup.txt*"] \
        [refused [run_post startup $directory] "*holds 'nan'*"]
} -cleanup {
    removeDirectory post_startup_bad
    removeDirectory post_startup_none
} -result {ok ok}

# ----------------------------------------------------------------------------
# power_post.tcl
# ----------------------------------------------------------------------------

# Releases every 100 ns from 10 ns on a 0.2 ns grid. Vdda draws 1 mA plus
# 10 mA for 10 ns after each release, vddd 0.5 mA, so the mean is 2 mA and
# 0.5 mA. A 40 mA start-up spike after the first release lies outside the
# window. The current ramps fall on grid points, so the trapezoid integral
# is exact.
proc power_file {name releases} {
    set times {}
    set count [expr {round(($releases * 100 + 10) / 0.2)}]
    for {set k 0} {$k <= $count} {incr k} {
        lappend times [expr {$k * 0.2e-9}]
    }
    set run {}
    set vdda {}
    set vddd {}
    foreach t $times {
        set pin 0.0
        set analog 1e-3
        for {set k 0} {$k < $releases} {incr k} {
            set release [expr {10e-9 + $k * 100e-9}]
            set pin [expr {$pin + min(1.0, max(0.0, ($t - $release) / 1e-9 + 0.5))
                - min(1.0, max(0.0, ($t - $release - 30e-9) / 1e-9 + 0.5))}]
            set pulse [expr {min(1.0, max(0.0, ($t - $release - 1e-9) / 0.2e-9))
                - min(1.0, max(0.0, ($t - $release - 11e-9) / 0.2e-9))}]
            set analog [expr {$analog + 10e-3 * $pulse}]
            if {$k == 0} {
                set analog [expr {$analog + 40e-3 * $pulse}]
            }
        }
        lappend run [expr {1.2 * $pin}]
        lappend vdda [expr {-$analog}]
        lappend vddd -0.5e-3
    }
    set directory [makeDirectory $name]
    set flat [lrepeat [llength $times] 1.2]
    write_vectors [file join $directory power.txt] \
        {time v(run) v(xwhole.xmacro.tank_p) v(xwhole.xmacro.tank_n) i(vdda) i(vddd)} \
        [list $times $run $flat $flat $vdda $vddd]
    return $directory
}

test power_post-1.1 {2.5 mA from 1.2 V is 3.0 mW} -setup {
    set directory [power_file post_power 6]
} -body {
    check [run_post power $directory] {avg_mw 3.0 1e-6}
} -cleanup {
    removeDirectory post_power
} -result ok

test power_post-1.2 {each current takes its own supply} -setup {
    set directory [power_file post_power_supplies 6]
    set vdd 1.08
    set vddd 1.32
} -body {
    check [run_post power $directory] {avg_mw 2.82 1e-6}
} -cleanup {
    set vdd 1.2
    set vddd 1.2
    removeDirectory post_power_supplies
} -result ok

test power_post-1.3 {pulse period at 10 MP/s is 100 ns} -setup {
    set directory [power_file post_power_period 6]
} -body {
    check [run_post power $directory] {pulse_period_ns 100 0.01}
} -cleanup {
    removeDirectory post_power_period
} -result ok

test power_post-2.1 {five releases, missing and garbled files are refused} -setup {
    set short [power_file post_power_short 5]
    set directory [power_file post_power_bad 6]
    set empty [makeDirectory post_power_none]
} -body {
    set missing [run_post power $empty]
    garble [file join $directory power.txt] cut
    list [refused [run_post power $short] "*expected six pulses, found 5*"] \
        [refused $missing "*no vector file*power.txt*"] \
        [refused [run_post power $directory] "*fields, the header has 6*"]
} -cleanup {
    removeDirectory post_power_short
    removeDirectory post_power_bad
    removeDirectory post_power_none
} -result {ok ok ok}

# ----------------------------------------------------------------------------
# phase_post.tcl
# ----------------------------------------------------------------------------

# Start delay and carrier of each burst. The first rising crossing comes
# half a period after the start, so the phase is 180 + 360 delay f.
set phase_bursts {
    {4.0e9 4e-12} {4.0e9 0} {3.6e9 10e-12} {4.0e9 2e-12} {4.4e9 6e-12}
}

proc phase_file {name bursts} {
    set plan [plan [lmap burst $bursts {
        dict create cycles 8 frequency [lindex $burst 0] delay [lindex $burst 1]
    }]]
    set times [time_grid 0 [plan_end $plan] 2e-12]
    set columns [burst_columns $times $plan]
    set directory [makeDirectory $name]
    write_vectors [file join $directory phase.txt] \
        {time v(run) v(xdut.tank_p) v(xdut.tank_n) v(xdut.xcore.shunt_g)} \
        [list $times [dict get $columns run] \
            [plus [dict get $columns diff] 1.2] \
            [minus [dict get $columns diff] 1.2] [dict get $columns shunt]]
    set channel [open [file join $directory noise.txt] w]
    puts $channel "onoise_total = 1.0000000000e-04"
    close $channel
    return $directory
}

test phase_post-1.1 {start phases of five bursts and their spread} -setup {
    set directory [phase_file post_phase $phase_bursts]
} -body {
    set expected {}
    set index 0
    foreach burst $phase_bursts {
        lassign $burst frequency delay
        lappend expected start_phase_[incr index]_deg \
            [expr {360.0 + 360.0 * $delay * $frequency}] 0.05
    }
    # 100 uV and the inductor's kT/C of 88.6 uV at 4 GHz against 0.5 V
    lappend expected spread_deg 12.96 0.05 tank_noise_uv 100 0.01 \
        noise_spread_deg_estimate 0.035613 0.0005
    check [run_post phase $directory] $expected
} -cleanup {
    removeDirectory post_phase
} -result ok

test phase_post-2.1 {four bursts, missing and garbled files are refused} -setup {
    set short [phase_file post_phase_short [lrange $phase_bursts 0 3]]
    set directory [phase_file post_phase_bad $phase_bursts]
    set empty [makeDirectory post_phase_none]
} -body {
    set missing [run_post phase $empty]
    set noise_file [phase_file post_phase_noise $phase_bursts]
    set channel [open [file join $noise_file noise.txt] w]
    puts $channel "onoise_total = nan"
    close $channel
    garble [file join $directory phase.txt] nan
    list [refused [run_post phase $short] "*expected five releases, found 4*"] \
        [refused $missing "*no vector file*phase.txt*"] \
        [refused [run_post phase $directory] "*holds 'nan'*"] \
        [refused [run_post phase $noise_file] "*cannot read the tank noise*"]
} -cleanup {
    removeDirectory post_phase_short
    removeDirectory post_phase_bad
    removeDirectory post_phase_none
    removeDirectory post_phase_noise
} -result {ok ok ok ok}

cleanupTests
