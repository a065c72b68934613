# ----------------------------------------------------------------------------
# phase_post.tcl   start-phase spread over five bursts
# ----------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools measure.tcl]

set vddd $::env(SIGNOFF_VDDD)
set table [measure::read_table [file join $::env(SIGNOFF_DIR) phase.txt]]
set times [measure::column $table time]
set releases [measure::edges $times [measure::column $table v(run)] \
    [expr {$vddd / 2}] rise]
set shunts [measure::edges $times [measure::column $table v(xdut.xcore.shunt_g)] \
    [expr {$vddd / 2}] fall]
set diff [measure::difference $table v(xdut.tank_p) v(xdut.tank_n)]
if {[llength $releases] != 5} {
    error "expected five releases, found [llength $releases]"
}
set bursts [measure::burst_crossings $times $diff $releases [lindex $times end]]

# The period is each burst's own mean, from release to its shunt.
set phases {}
foreach release $releases burst $bursts {
    set shunt [measure::first_after $shunts $release]
    set inside [measure::between $burst $release $shunt]
    set period [measure::mean_period $inside]
    lappend phases [measure::start_phase $times $diff $release $period]
}
set index 0
foreach phase $phases {
    puts "start_phase_[incr index]_deg = $phase"
}
puts "spread_deg = [measure::spread $phases]"
