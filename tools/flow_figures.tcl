#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# flow_figures.tcl   slack and violation figures of the sequencer flow
# ----------------------------------------------------------------------------

package require Tcl 8.6
package require json

namespace eval flow_figures {
    variable finish_keys {
        finish__timing__setup__ws
        finish__timing__hold__ws
        finish__design__instance__count__stdcell
    }
    variable route_keys {
        detailedroute__route__drc_errors
        detailedroute__antenna__violating__nets
    }
}

# ----------------------------------------------------------------------------
# Files
# ----------------------------------------------------------------------------

proc flow_figures::fail {message} {
    return -code error -errorcode FLOW_FIGURES $message
}

proc flow_figures::read_text {path} {
    if {![file exists $path]} {
        fail "$path does not exist"
    }
    if {![file isfile $path] || ![file readable $path]} {
        fail "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Returns a dict of the given keys from a flat metrics JSON file.
proc flow_figures::read_metrics {path keys} {
    set text [read_text $path]
    if {[string trim $text] eq ""} {
        fail "$path is empty"
    }
    if {[catch {json::json2dict $text} metrics]
            || ![string match "\{*" [string trim $text]]
            || [catch {dict size $metrics}]} {
        fail "$path is not a JSON object"
    }
    set values [dict create]
    foreach key $keys {
        if {![dict exists $metrics $key]} {
            fail "$path has no $key"
        }
        set value [dict get $metrics $key]
        if {![string is double -strict $value]} {
            fail "$path: $key is '$value', not a number"
        }
        dict set values $key $value
    }
    return $values
}

# ----------------------------------------------------------------------------
# Finish report
# ----------------------------------------------------------------------------

# Returns a dict from max and min to a list of {corner slack}, one pair for
# each path of the report's report_checks sections of that delay type.
proc flow_figures::path_slacks {path} {
    set text [read_text $path]
    if {[string trim $text] eq ""} {
        fail "$path is empty"
    }

    set slacks [dict create max {} min {}]
    set section ""
    set corner ""
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trimright $line]
        if {[regexp {^=+$} $line]} {
            set section ""
            continue
        }
        if {[regexp {^\S+ report_checks -path_delay (max|min)$} $line -> type]} {
            set section $type
            set corner ""
            continue
        }
        if {$section eq ""} {
            continue
        }
        if {[regexp {^Startpoint:} $line]} {
            set corner ""
        } elseif {[regexp {^Corner:\s*(\S+)$} $line -> name]} {
            set corner $name
        } elseif {[regexp {slack} $line]} {
            if {![regexp {^\s*(\S+)\s+slack \((MET|VIOLATED)\)$} $line -> value state]
                    || ![string is double -strict $value]} {
                fail "$path:$number: unreadable slack line '[string trim $line]'"
            }
            if {$corner eq ""} {
                fail "$path:$number: slack of a path without a corner"
            }
            if {($value < 0) != ($state eq "VIOLATED")} {
                fail "$path:$number: slack $value marked $state"
            }
            dict lappend slacks $section [list $corner $value]
        }
    }

    foreach type {max min} {
        if {[llength [dict get $slacks $type]] == 0} {
            fail "$path has no path of report_checks -path_delay $type"
        }
    }
    return $slacks
}

proc flow_figures::worst {pairs} {
    set worst ""
    foreach pair $pairs {
        set value [lindex $pair 1]
        if {$worst eq "" || $value < $worst} {
            set worst $value
        }
    }
    return $worst
}

# ----------------------------------------------------------------------------
# Route reports
# ----------------------------------------------------------------------------

# The router and the antenna checker write an empty report when they find
# nothing, so an empty report counts as zero only where the route metrics
# also give zero.
proc flow_figures::count_entries {path pattern metric what} {
    set text [read_text $path]
    set count [regexp -all -line -- $pattern $text]
    if {$count == 0 && [string trim $text] ne ""} {
        fail "$path holds no $what entry"
    }
    if {$count != $metric} {
        fail "$path lists $count ${what}s, the route metrics give $metric"
    }
    return $count
}

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

proc flow_figures::figures {logs reports} {
    variable finish_keys
    variable route_keys

    set finish [read_metrics [file join $logs 6_report.json] $finish_keys]
    set route [read_metrics [file join $logs 5_2_route.json] $route_keys]
    set slacks [path_slacks [file join $reports 6_finish.rpt]]

    set drc [count_entries [file join $reports 5_route_drc.rpt] \
        {^violation type:} \
        [dict get $route detailedroute__route__drc_errors] violation]
    set antenna [count_entries [file join $reports drt_antennas.log] \
        {^Net:} \
        [dict get $route detailedroute__antenna__violating__nets] "antenna net"]

    # worst of the metrics and of every corner's reported paths
    set setup [worst [concat [dict get $slacks max] \
        [list [list all [dict get $finish finish__timing__setup__ws]]]]]
    set hold [worst [concat [dict get $slacks min] \
        [list [list all [dict get $finish finish__timing__hold__ws]]]]]

    return [list \
        setup_slack_ns [format %.4f $setup] \
        hold_slack_ns  [format %.4f $hold] \
        violations     [expr {$drc + $antenna}] \
        drc_errors     $drc \
        antenna_nets   $antenna \
        cells          [format %d [dict get $finish finish__design__instance__count__stdcell]]]
}

proc flow_figures::main {arguments} {
    if {[llength $arguments] != 2} {
        puts stderr "usage: tclsh flow_figures.tcl LOG_FOLDER REPORT_FOLDER"
        exit 2
    }
    if {[catch {figures {*}$arguments} result options]} {
        if {[dict get $options -errorcode] ne "FLOW_FIGURES"} {
            set result "internal error: $result"
        }
        puts stderr "flow_figures: $result"
        exit 1
    }
    foreach {name value} $result {
        puts [format "%-14s = %s" $name $value]
    }
}

if {[info exists ::argv0]
        && [file normalize $::argv0] eq [file normalize [info script]]} {
    flow_figures::main $::argv
}
