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
set shunts [measure::edges $times [measure::column $table v(xdut.xcore.shunt_g)] \
    [expr {$vddd / 2}] fall]
set diff [measure::difference $table v(xdut.tank_p) v(xdut.tank_n)]
if {[llength $releases] != 2} {
    error "expected two releases, found [llength $releases]"
}

# The burst ends at its shunt, so the reference amplitude is that of the
# last half of the N = 16 burst itself.
set t80s {}
foreach release $releases code {0 63} {
    set shunt [measure::first_after $shunts $release]
    set t80 [expr {[measure::t80 $times $diff $release $shunt] * 1e9}]
    puts "t80_code${code}_ns = $t80"
    lappend t80s $t80
}
puts "t80_ns = [lindex [measure::worst_max $t80s] 0]"
