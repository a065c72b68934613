# ----------------------------------------------------------------------------
# phase_post.tcl   start-phase spread over five bursts
# ----------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools measure.tcl]

set vddd $::env(SIGNOFF_VDDD)

set table [measure::read_table [file join $::env(SIGNOFF_DIR) phase.txt]]

# tank noise of the .noise run, read before anything is printed
set path [file join $::env(SIGNOFF_DIR) noise.txt]
set channel [open $path]
set text [string trim [read $channel]]
close $channel
if {![regexp {^onoise_total\s*=\s*(\S+)$} $text -> noise] || ![measure::is_number $noise]} {
    error "cannot read the tank noise from $path"
}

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
set periods {}
foreach release $releases burst $bursts {
    set shunt [measure::first_after $shunts $release]
    set inside [measure::between $burst $release $shunt]
    set period [measure::mean_period $inside]
    lappend periods $period
    lappend phases [measure::start_phase $times $diff $release $period]
}
set index 0
foreach phase $phases {
    puts "start_phase_[incr index]_deg = $phase"
}
puts "spread_deg = [measure::spread $phases]"

# ----------------------------------------------------------------------------
# Noise estimate
# ----------------------------------------------------------------------------
# The transient is noiseless, so the spread that noise would add comes from
# the .noise run at the shunted tank, against the amplitude of the first
# burst over the period before its measured crossing. The noise that the
# pair and the tank's loss add during the ring-up is left out.

set release [lindex $releases 0]
set period [lindex $periods 0]
set crossing [expr {$release + [lindex $phases 0] / 360.0 * $period}]
set amplitude [measure::peak_abs $times $diff [expr {$crossing - $period}] $crossing]
puts "tank_noise_uv = [expr {$noise * 1e6}]"
puts "noise_spread_deg_estimate = [measure::noise_spread_deg $noise $amplitude $period \
    $::env(SIGNOFF_TEMP) 3.0e-9 [llength $phases]]"
