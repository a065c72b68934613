# ----------------------------------------------------------------------------
# startup_post.tcl   t80 of each N = 16 burst, worst printed
# ----------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools measure.tcl]

set vddd $::env(SIGNOFF_VDDD)
set table [measure::read_table [file join $::env(SIGNOFF_DIR) startup.txt]]
set times [measure::column $table time]
set releases [measure::edges $times [measure::column $table v(run)] \
    [expr {$vddd / 2}] rise]
set ends [measure::edges $times [measure::column $table v(run)] \
    [expr {$vddd / 2}] fall]
set diff [measure::difference $table v(xdut.tank_p) v(xdut.tank_n)]
if {[llength $releases] != 2} {
    error "expected two releases, found [llength $releases]"
}

# The stop is disabled, so the tank runs free until run falls and the last
# half of each record gives the settled amplitude.
set t80s {}
foreach release $releases code {0 63} {
    set end [measure::first_after $ends $release]
    if {$end - $release < 20e-9} {
        error "record after the release at $release is shorter than 20 ns"
    }
    set t80 [expr {[measure::t80 $times $diff $release $end] * 1e9}]
    puts "t80_code${code}_ns = $t80"
    lappend t80s $t80
}
puts "t80_ns = [lindex [measure::worst_max $t80s] 0]"
