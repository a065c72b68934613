# ----------------------------------------------------------------------------
# whole_post.tcl   pulses sent by the whole circuit against those requested
# ----------------------------------------------------------------------------
# Arguments: the expected N of each pulse, written NxCOUNT (16x20 8x20).

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools measure.tcl]

set expected {}
foreach group $argv {
    if {![regexp {^(\d+)x(\d+)$} $group -> n count]} {
        error "cannot read the pulse group '$group'"
    }
    lappend expected {*}[lrepeat $count $n]
}
if {[llength $expected] == 0} {
    error "no pulses given"
}

set vddd $::env(SIGNOFF_VDDD)
set table [measure::read_table [file join $::env(SIGNOFF_DIR) whole.txt]]
set times [measure::column $table time]
set releases [measure::edges $times [measure::column $table v(run)] \
    [expr {$vddd / 2}] rise]
set diff [measure::difference $table v(xwhole.xmacro.tank_p) v(xwhole.xmacro.tank_n)]
set counts [measure::burst_cycles $times $diff $releases [lindex $times end]]

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

puts "pulses_requested = [llength $expected]"
puts "pulses_sent = [llength $counts]"
set index 0
set wrong 0
foreach count $counts n [lrange $expected 0 [llength $counts]-1] {
    incr index
    if {$count != $n} {
        puts "pulse_${index}_cycles = $count"
        incr wrong
    }
}
puts "wrong_pulses = $wrong"
puts "pulse_errors = [measure::pulse_errors $counts $expected]"
set error_level [lindex [measure::column $table v(error)] end]
puts "error_flag = [expr {$error_level > $vddd / 2 ? 1 : 0}]"
