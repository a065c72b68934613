# ----------------------------------------------------------------------------
# power_post.tcl   average power over four pulse periods in steady state
# ----------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools measure.tcl]

set vdd $::env(SIGNOFF_VDD)
set vddd $::env(SIGNOFF_VDDD)
set table [measure::read_table [file join $::env(SIGNOFF_DIR) power.txt]]
set times [measure::column $table time]
set releases [measure::edges $times [measure::column $table v(run)] \
    [expr {$vddd / 2}] rise]
if {[llength $releases] < 6} {
    error "expected six pulses, found [llength $releases]"
}

# Four whole pulse periods, from 5 ns before the second release to 5 ns
# before the sixth, so the first pulse after reset is left out. The source
# currents flow out of the positive terminal, hence the sign.
set t_from [expr {[lindex $releases 1] - 5e-9}]
set t_to [expr {[lindex $releases 5] - 5e-9}]
set currents [list \
    [lmap value [measure::column $table i(vdda)] {expr {-$value}}] \
    [lmap value [measure::column $table i(vddd)] {expr {-$value}}]]
set voltages [list \
    [lrepeat [llength $times] $vdd] [lrepeat [llength $times] $vddd]]
set power [measure::average_power $times $currents $voltages $t_from $t_to]
puts "pulse_period_ns = [expr {($t_to - $t_from) / 4 * 1e9}]"
puts "avg_mw = [expr {$power * 1e3}]"
