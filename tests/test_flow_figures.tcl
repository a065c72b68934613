# ----------------------------------------------------------------------------
# test_flow_figures.tcl   tests of the flow figure reader
# ----------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set here   [file dirname [file normalize [info script]]]
set reader [file join [file dirname $here] tools flow_figures.tcl]
set cases  [file join $here cases]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    flow_figures_test_[pid]]
file delete -force $scratch
file mkdir $scratch

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

# Copies the base run, puts each case file of changes in place of the named
# file ("" deletes it, "-" leaves it empty), runs the reader on the copy and
# returns {exit_code printed_text}.
proc read_run {{changes {}}} {
    global reader cases scratch
    set run [file join $scratch run_[incr ::run_count]]
    file copy [file join $cases flow_base] $run
    foreach {name source} $changes {
        set target [file join $run $name]
        file delete $target
        if {$source eq "-"} {
            close [open $target w]
        } elseif {$source ne ""} {
            file copy [file join $cases $source] $target
        }
    }
    set status [catch {
        exec [info nameofexecutable] $reader $run $run 2>@1
    } message options]
    if {$status == 0} {
        return [list 0 $message]
    }
    set message [regsub {\n?child process exited abnormally$} $message ""]
    set code [dict get $options -errorcode]
    if {[lindex $code 0] eq "CHILDSTATUS"} {
        return [list [lindex $code 2] $message]
    }
    return [list -1 $message]
}

# Returns the printed figures as a dict.
proc figures {text} {
    set result [dict create]
    foreach line [split $text \n] {
        if {[regexp {^(\S+)\s*=\s*(\S+)$} $line -> name value]} {
            dict set result $name $value
        }
    }
    return $result
}

proc pick {text names} {
    set values [figures $text]
    return [lmap name $names {dict get $values $name}]
}

# Writes a changed copy of a case file into the scratch folder and returns
# its name relative to the case folder.
proc edited {source pattern replacement} {
    global cases scratch
    set channel [open [file join $cases $source] r]
    set text [read $channel]
    close $channel
    set count [regsub -all -line -- $pattern $text $replacement text]
    if {$count == 0} {
        error "pattern $pattern not found in $source"
    }
    set name edited_[incr ::edit_count]_[file tail $source]
    set channel [open [file join $scratch $name] w]
    puts -nonewline $channel $text
    close $channel
    return [file join $scratch $name]
}

set slack_names {setup_slack_ns hold_slack_ns}
set count_names {violations drc_errors antenna_nets cells}

# ----------------------------------------------------------------------------
# Runs with known figures
# ----------------------------------------------------------------------------

test clean_run {positive slacks, hold from the metrics, no violation} -body {
    lassign [read_run] code text
    list $code [pick $text $slack_names] [pick $text $count_names]
} -result {0 {1.2300 0.0873} {0 0 0 112}}

test worst_first {the failing corner listed first for setup, second for hold} -body {
    lassign [read_run {6_finish.rpt flow_finish_worst_first.rpt}] code text
    list $code [pick $text $slack_names]
} -result {0 {-0.2100 -0.0300}}

test worst_second {the failing corner listed second for setup, first for hold} -body {
    lassign [read_run {6_finish.rpt flow_finish_worst_second.rpt}] code text
    list $code [pick $text $slack_names]
} -result {0 {-0.2100 -0.0300}}

test violations {routing and antenna violations add up} -body {
    lassign [read_run {
        5_2_route.json   flow_route_violations.json
        5_route_drc.rpt  flow_route_drc.rpt
        drt_antennas.log flow_antennas.log
    }] code text
    list $code [pick $text $count_names]
} -result {0 {5 3 2 112}}

# ----------------------------------------------------------------------------
# Missing and empty reports
# ----------------------------------------------------------------------------

foreach name {6_report.json 5_2_route.json 6_finish.rpt 5_route_drc.rpt drt_antennas.log} {
    test missing_$name "a missing $name fails" -body {
        read_run [list $name ""]
    } -match glob -result [list 1 "*$name does not exist"]
}

foreach name {6_report.json 5_2_route.json 6_finish.rpt} {
    test empty_$name "an empty $name fails" -body {
        read_run [list $name -]
    } -match glob -result [list 1 "*$name is empty"]
}

test empty_drc_with_errors {an empty DRC report fails where the metrics count errors} -body {
    read_run {5_2_route.json flow_route_violations.json}
} -match glob -result {1 {*5_route_drc.rpt lists 0 violations, the route metrics give 3}}

# ----------------------------------------------------------------------------
# Garbled reports
# ----------------------------------------------------------------------------

test truncated_metrics {a truncated metrics file fails} -body {
    read_run {6_report.json flow_metrics_truncated.json}
} -match glob -result {1 {*6_report.json is not a JSON object}}

test metrics_not_object {a metrics file holding a list fails} -body {
    set name [file join $::scratch list.json]
    set channel [open $name w]
    puts $channel {[1.5, 0.2]}
    close $channel
    read_run [list 6_report.json $name]
} -match glob -result {1 {*6_report.json is not a JSON object}}

test missing_metric {a metrics file without the hold slack fails} -body {
    read_run [list 6_report.json \
        [edited flow_base/6_report.json {^.*"finish__timing__hold__ws".*$} ""]]
} -match glob -result {1 {*6_report.json has no finish__timing__hold__ws}}

test text_metric {a slack metric that is not a number fails} -body {
    read_run [list 6_report.json \
        [edited flow_base/6_report.json {1\.23456} {"N/A"}]]
} -match glob -result {1 {*finish__timing__setup__ws is 'N/A', not a number}}

test garbled_slack {an unreadable slack line fails at its line} -body {
    read_run {6_finish.rpt flow_finish_garbled.rpt}
} -match glob -result {1 {*6_finish.rpt:68: unreadable slack line '1.2x   slack (MET)'}}

test slack_sign {a negative slack marked as met fails} -body {
    read_run [list 6_finish.rpt \
        [edited flow_finish_worst_first.rpt {slack \(VIOLATED\)} {slack (MET)}]]
} -match glob -result {1 {*slack -0.03 marked MET}}

test no_corner {paths timed without corners fail} -body {
    read_run [list 6_finish.rpt \
        [edited flow_base/6_finish.rpt {^Corner: \S+$} ""]]
} -match glob -result {1 {*slack of a path without a corner}}

test no_hold_section {a report without hold paths fails} -body {
    read_run [list 6_finish.rpt \
        [edited flow_base/6_finish.rpt {^finish report_checks -path_delay min$} \
            "finish report_checks"]]
} -match glob -result {1 {*has no path of report_checks -path_delay min}}

test garbled_drc {a DRC report without a violation entry fails} -body {
    read_run {5_route_drc.rpt flow_drc_garbled.rpt}
} -match glob -result {1 {*5_route_drc.rpt holds no violation entry}}

test drc_disagrees {DRC entries that the metrics do not count fail} -body {
    read_run {5_route_drc.rpt flow_route_drc.rpt}
} -match glob -result {1 {*5_route_drc.rpt lists 3 violations, the route metrics give 0}}

test antenna_disagrees {antenna nets that the metrics do not count fail} -body {
    read_run {drt_antennas.log flow_antennas.log}
} -match glob -result {1 {*drt_antennas.log lists 2 antenna nets, the route metrics give 0}}

test usage {a missing argument fails} -body {
    catch {exec [info nameofexecutable] $reader $scratch 2>@1} message options
    list [lindex [dict get $options -errorcode] 2] \
        [string match "*usage:*" $message]
} -result {2 1}

# ----------------------------------------------------------------------------
# Summary
# ----------------------------------------------------------------------------

set failed $::tcltest::numTests(Failed)
cleanupTests
file delete -force $scratch
exit [expr {$failed > 0}]
