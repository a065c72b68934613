# ----------------------------------------------------------------------------
# burst_post.tcl   burst figures from the vectors of burst.sp
# ----------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools measure.tcl]

set expected {16 8 4 16 8 4 8}
set vddd $::env(SIGNOFF_VDDD)
set table [measure::read_table [file join $::env(SIGNOFF_DIR) burst.txt]]
set times [measure::column $table time]
set half [expr {$vddd / 2}]

# ----------------------------------------------------------------------------
# Events
# ----------------------------------------------------------------------------

set releases [measure::edges $times [measure::column $table v(run)] $half rise]
set shunts [measure::edges $times [measure::column $table v(xdut.xcore.shunt_g)] \
    [expr {0.3 * $vddd}] fall]
set lasts [measure::edges $times [measure::column $table v(xdut.last)] $half rise]
set arms [measure::edges $times \
    [measure::column $table v(xdut.xcore.xstop_armed)] $half rise]
set clocks [measure::edges $times \
    [measure::column $table v(xdut.xcore.clk_stop)] $half rise]
set diff [measure::difference $table v(xdut.tank_p) v(xdut.tank_n)]
set antenna [measure::difference $table v(ant_p) v(ant_n)]
set t_end [lindex $times end]

# Counted edges are the falling crossings, found as the rising crossings
# of the inverted difference with the same hysteresis.
set inverted [lmap value $diff {expr {-$value}}]
set bursts [measure::burst_crossings $times $diff $releases $t_end]
set counted [measure::burst_crossings $times $inverted $releases $t_end]

# ----------------------------------------------------------------------------
# Cycle count
# ----------------------------------------------------------------------------

set counts [lmap inside $bursts {llength $inside}]
set index 0
foreach count $counts {
    puts "cycles_[incr index] = $count"
}
puts "cycle_errors = [measure::cycle_errors $counts $expected]"
puts "pulse_errors = [measure::pulse_errors $counts $expected]"

# ----------------------------------------------------------------------------
# Stop delay, qualifier, setup of last and ring-down, burst by burst
# ----------------------------------------------------------------------------
# The stop delay runs from counted edge N at the tank to the shunt gate at
# 30% of vddd. Both margins are counted at the stop latch, the qualifier's
# from armed to the latch's own clock edge of counted edge N, and that of
# last from its rise to 1.5 periods after counted edge N-2.

set delays {}
set periods {}
set qualifiers {}
set setups {}
set missing_last 0
set missing_stop 0
set missing_armed 0
set ringdowns {}
set index 0
foreach release $releases stop [concat [lrange $releases 1 end] $t_end] n $expected \
        inside $bursts falling $counted {
    incr index
    set shunt [measure::first_after $shunts $release $stop]
    set period [measure::mean_period [measure::between $inside $release $shunt]]
    lappend periods $period
    set edges [measure::between $falling $release $shunt]
    if {[llength $edges] < $n} {
        incr missing_stop
        puts "stop_delay_ps_$index = none"
    } else {
        set edge_n [lindex $edges $n-1]
        set delay [expr {$shunt - $edge_n}]
        lappend delays $delay
        puts "stop_delay_ps_$index = [format %.1f [expr {$delay * 1e12}]]"
        puts "stop_delay_periods_$index = [format %.3f [expr {$delay / $period}]]"

        set clock_n [lindex [measure::between $clocks $edge_n $stop] 0]
        set armed {}
        if {$clock_n ne ""} {
            set armed [lindex [measure::between $arms $release $clock_n] end]
        }
        if {$armed eq ""} {
            incr missing_armed
        } else {
            set margin [expr {$clock_n - $armed}]
            lappend qualifiers $margin
            puts "qualifier_margin_ps_$index = [format %.1f [expr {$margin * 1e12}]]"
        }

        set edge_early [lindex $edges $n-3]
        set last_rise [lindex [measure::between $lasts $release $stop] 0]
        if {$last_rise eq ""} {
            incr missing_last
        } else {
            set margin [expr {$edge_early + 1.5 * $period - $last_rise}]
            lappend setups $margin
            puts "last_setup_ps_$index = [format %.1f [expr {$margin * 1e12}]]"
        }
    }
    lappend ringdowns [measure::ringdown_periods $times $antenna $shunt \
        $release $period $stop]
}

# ----------------------------------------------------------------------------
# Worst figures
# ----------------------------------------------------------------------------
# The window is that of this run's own band, from the longest and the
# shortest burst period, with 10% kept at each end.

puts "stop_missing = $missing_stop"
puts "armed_missing = $missing_armed"
puts "last_missing = $missing_last"
set shortest [lindex [measure::worst_min $periods] 0]
set longest [lindex [measure::worst_max $periods] 0]
set window_early [expr {1.1 * 0.3 * $longest}]
set window_late [expr {0.9 * 1.2 * $shortest}]
puts "stop_window_early_ps = [expr {$window_early * 1e12}]"
puts "stop_window_late_ps = [expr {$window_late * 1e12}]"
if {[llength $delays] > 0} {
    set first [lindex [measure::worst_min $delays] 0]
    set latest [lindex [measure::worst_max $delays] 0]
    puts "stop_delay_min_ps = [expr {$first * 1e12}]"
    puts "stop_delay_max_ps = [expr {$latest * 1e12}]"
    puts "stop_early_margin_ps = [expr {($first - $window_early) * 1e12}]"
    puts "stop_late_margin_ps = [expr {($window_late - $latest) * 1e12}]"
}
if {[llength $qualifiers] > 0} {
    puts "qualifier_margin_ps = [expr {[lindex [measure::worst_min $qualifiers] 0] * 1e12}]"
}
if {[llength $setups] > 0} {
    puts "last_setup_ps = [expr {[lindex [measure::worst_min $setups] 0] * 1e12}]"
}
puts "ringdown_periods = [lindex [measure::worst_max $ringdowns] 0]"

# ----------------------------------------------------------------------------
# Bank settling
# ----------------------------------------------------------------------------
# Bursts 4 and 7 follow a change of the bank from 0 to 63 and back. Each is
# compared over its first seven cycles with the settled burst of eight
# cycles at the same code (bursts 5 and 2). The eighth crossing of those
# is left out, because the shunt lands next to it and moves it.

set shifts {}
foreach changed {3 6} settled {4 1} code {63 0} {
    set fresh [lrange [lindex $bursts $changed] 0 6]
    set steady [lrange [lindex $bursts $settled] 0 6]
    set shift [expr {100.0 * abs([measure::mean_period $steady]
        / [measure::mean_period $fresh] - 1.0)}]
    puts "settle_shift_code${code}_pct = $shift"
    lappend shifts $shift
}
puts "settle_error_pct = [lindex [measure::worst_max $shifts] 0]"
