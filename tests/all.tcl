# ----------------------------------------------------------------------------
# all.tcl   runs every tests/test_*.tcl under tcltest
# ----------------------------------------------------------------------------

package require tcltest 2.5

set here [file dirname [file normalize [info script]]]
if {[info exists env(TMPDIR)] && [file isdirectory $env(TMPDIR)]} {
    set scratch [file join $env(TMPDIR) lucid_burst_tests_[pid]]
} else {
    set scratch [file join /tmp lucid_burst_tests_[pid]]
}
file mkdir $scratch
set log [file join $scratch all.log]

# The log is read back afterwards to count test files that stopped with an
# error, because tcltest reports those only as text.
tcltest::configure -testdir $here -file test_*.tcl -tmpdir $scratch \
    -outfile $log {*}$argv
set status [tcltest::runAllTests]
close [tcltest::outputChannel]

set channel [open $log]
set text [read $channel]
close $channel
file delete -force $scratch
puts -nonewline $text

# summary
set total 0
set passed 0
set failed 0
regexp {all\.tcl:\s+Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+\d+\s+Failed\s+(\d+)} \
    $text -> total passed failed
set crashed [regexp -all -line {^Test file error:} $text]
incr failed $crashed
if {$total == 0} {
    puts "no tests ran"
    incr failed
}
puts "$passed passed, $failed failed"
exit [expr {$status || $failed > 0}]
