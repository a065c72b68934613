# ----------------------------------------------------------------------------
# burst_post.tcl   burst figures from the vectors of burst.sp
# ----------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools measure.tcl]

set expected {16 8 4 16 8 4}
set vddd $::env(SIGNOFF_VDDD)
set table [measure::read_table [file join $::env(SIGNOFF_DIR) burst.txt]]
set times [measure::column $table time]

# ----------------------------------------------------------------------------
# Events
# ----------------------------------------------------------------------------

set releases [measure::edges $times [measure::column $table v(run)] \
    [expr {$vddd / 2}] rise]
set shunts [measure::edges $times [measure::column $table v(xdut.xcore.shunt_g)] \
    [expr {$vddd / 2}] fall]
set lasts [measure::edges $times [measure::column $table v(xdut.last)] \
    [expr {$vddd / 2}] rise]
set diff [measure::difference $table v(xdut.tank_p) v(xdut.tank_n)]
set antenna [measure::difference $table v(ant_p) v(ant_n)]
set t_end [lindex $times end]

# ----------------------------------------------------------------------------
# Cycle count
# ----------------------------------------------------------------------------

set bursts [measure::burst_crossings $times $diff $releases $t_end]
set counts [lmap inside $bursts {llength $inside}]
set index 0
foreach count $counts {
    puts "cycles_[incr index] = $count"
}
puts "cycle_errors = [measure::cycle_errors $counts $expected]"
puts "pulse_errors = [measure::pulse_errors $counts $expected]"

# ----------------------------------------------------------------------------
# Stop latency, setup of last and ring-down, burst by burst
# ----------------------------------------------------------------------------

set latencies {}
set setups {}
set missing 0
set ringdowns {}
foreach release $releases stop [concat [lrange $releases 1 end] $t_end] n $expected \
        burst $bursts {
    set shunt [measure::first_after $shunts $release $stop]
    set inside [measure::between $burst $release $shunt]
    set period [measure::mean_period $inside]
    lappend latencies [expr {($shunt - [lindex $inside end]) * 1e12}]
    if {[llength $inside] >= $n} {
        set edge_n [lindex $inside $n-1]
        set last_rise [lindex [measure::between $lasts $release $edge_n] end]
        if {$last_rise ne ""} {
            lappend setups [expr {($edge_n - $last_rise) * 1e12}]
        } else {
            incr missing
        }
    }
    lappend ringdowns [measure::ringdown_periods $times $antenna $shunt \
        $release $period $stop]
}

puts "stop_latency_ps = [lindex [measure::worst_max $latencies] 0]"
puts "last_missing = $missing"
if {[llength $setups] > 0} {
    puts "last_setup_ps = [lindex [measure::worst_min $setups] 0]"
}
puts "ringdown_periods = [lindex [measure::worst_max $ringdowns] 0]"
