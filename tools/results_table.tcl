# ----------------------------------------------------------------------------
# results_table.tcl   results table of a sign-off run
# ----------------------------------------------------------------------------
# Usage: tclsh tools/results_table.tcl markdown|rst|characteristics RUN_FOLDER OUTPUT
#        tclsh tools/results_table.tcl splice RUN_FOLDER README DATASHEET
# RUN_FOLDER is the spec folder of a signoff run. Its values.csv leaves out
# a row that gave no value at some corner, so such a row's figures come
# from the logs of its bench's runs.
# The first form writes a table alone. The second replaces the tables
# between the marker lines of the README and of the datasheet.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools crossings.tcl]

namespace eval results {
    variable configs {signoff/lucid_burst.limits.toml signoff/lucid_burst.toml}
    variable corners {tt slow_cold slow_hot fast_cold}
}

# rows of every configuration, in file order, with their corners and figure
proc results::rows {} {
    global root
    variable configs
    variable corners
    set rows [dict create]
    foreach config $configs {
        set path [file join $root $config]
        set limits [crossings::limits $path]
        set channel [open $path]
        set text [read $channel]
        close $channel
        # blocks run from one table header line to the next
        set blocks {}
        set block ""
        foreach line [split $text \n] {
            if {[regexp {^\[} $line]} {
                lappend blocks $block
                set block ""
            }
            append block $line \n
        }
        lappend blocks $block
        foreach block $blocks {
            if {![string match {\[\[spec\]\]*} $block]} {
                continue
            }
            regexp -line {^name\s*=\s*"([^"]+)"} $block -> name
            set row [dict get $limits $name]
            set row_corners $corners
            if {[regexp -line {^corners\s*=\s*\[([^\]]*)\]} $block -> list]} {
                set row_corners [regexp -all -inline {[a-z_]+} $list]
            } elseif {[regexp -line {^samples\s*=} $block]} {
                set row_corners {tt}
            }
            regexp -line {^figure\s*=\s*"([^"]+)"} $block -> figure
            dict set row corners $row_corners
            dict set row figure $figure
            dict set row stretch [regexp -line {^stretch\s*=\s*true} $block]
            dict set row samples [regexp -line {^samples\s*=} $block]
            dict set rows $name $row
        }
    }
    return $rows
}

# source of a figure: model, logic, flow or transistors
proc results::source {figure} {
    switch -glob -- $figure {
        driver.* -
        bias.*   {return "schematic"}
        model.*  {return "model against extracted core"}
        logic.*  {return "RTL and model, Icarus"}
        reset.*  {return "RTL, Icarus"}
        flow.*   {return "routed sequencer, OpenROAD"}
        default  {return "extracted core, schematic blocks"}
    }
}

proc results::number {value} {
    return [format %.4g $value]
}

# text of one cell
proc results::cell {row values name corner} {
    if {$corner ni [dict get $row corners]} {
        return ""
    }
    if {[dict get $row samples]} {
        set found {}
        if {[dict exists $values $name]} {
            dict for {where value} [dict get $values $name] {
                if {[string match "$corner sample *" $where]} {
                    lappend found $value
                }
            }
        }
        if {[llength $found] == 0} {
            return "no figure"
        }
        set failing 0
        foreach value $found {
            if {![crossings::met $row $value]} {
                incr failing
            }
        }
        set sorted [lsort -real $found]
        set text "[number [lindex $sorted 0]] to [number [lindex $sorted end]] in [llength $found] samples"
        if {$failing > 0} {
            append text ", $failing missed"
        }
        return $text
    }
    if {![dict exists $values $name $corner]} {
        return [settings_cell $row $values $name $corner]
    }
    set value [dict get $values $name $corner]
    set text [number $value]
    if {![crossings::met $row $value]} {
        append text [expr {[dict get $row stretch] ? " (stretch, missed)" : " (missed)"}]
    }
    return $text
}

# text of a row run at settings of its own (signoff's "at"), whose values
# stand under "CORNER SETTINGS", one figure for each setting
proc results::settings_cell {row values name corner} {
    set parts {}
    if {[dict exists $values $name]} {
        foreach where [lsort [dict keys [dict get $values $name]]] {
            if {![string match "$corner *" $where] || [string match "$corner sample *" $where]} {
                continue
            }
            set value [dict get $values $name $where]
            set setting [string range $where [string length "$corner "] end]
            set mark [expr {[crossings::met $row $value] ? "" : ", missed"}]
            lappend parts "[number $value] ($setting$mark)"
        }
    }
    if {[llength $parts] == 0} {
        return "no figure"
    }
    return [join $parts "; "]
}

# figures of one run folder, from its post or command log
proc results::logged {folder} {
    set figures [dict create]
    foreach name {post.log command.log} {
        set path [file join $folder $name]
        if {![file readable $path]} {
            continue
        }
        set channel [open $path]
        foreach line [split [read $channel] \n] {
            if {[regexp {^(\w+) = (\S+)$} $line -> key value] && [regexp {^[-+]?[0-9.]+([eE][-+]?[0-9]+)?$} $value]} {
                dict set figures $key $value
            }
        }
        close $channel
    }
    return $figures
}

# values.csv, completed from the logs of every row missing from it
proc results::values {run rows} {
    variable corners
    set values [crossings::values [file join $run values.csv]]
    dict for {name row} $rows {
        if {[dict exists $values $name]} {
            continue
        }
        lassign [split [dict get $row figure] .] bench figure
        foreach folder [glob -nocomplain -directory [file join $run $bench] -type d *] {
            set where [string map {_sample_ " sample "} [file tail $folder]]
            set figures [logged $folder]
            if {[dict exists $figures $figure]} {
                dict set values $name $where [dict get $figures $figure]
            }
        }
    }
    return $values
}

proc results::table {format run} {
    variable corners
    set rows [rows]
    set values [values $run $rows]
    set header [list Row Limit {*}$corners Source]
    set body {}
    dict for {name row} $rows {
        set line [list $name [crossings::limit_text $row]]
        foreach corner $corners {
            lappend line [cell $row $values $name $corner]
        }
        lappend line [source [dict get $row figure]]
        lappend body $line
    }
    if {$format eq "markdown"} {
        set lines [list "| [join $header { | }] |" "|[string repeat ---| [llength $header]]"]
        foreach line $body {
            lappend lines "| [join $line { | }] |"
        }
        return $lines
    }
    set lines [list ".. list-table::" "   :header-rows: 1" ""]
    foreach line [list $header {*}$body] {
        lappend lines "   * - [lindex $line 0]"
        foreach field [lrange $line 1 end] {
            lappend lines [string trimright "     - $field"]
        }
    }
    return $lines
}

# ----------------------------------------------------------------------------
# Electrical characteristics: least, typical and greatest over the corners
# ----------------------------------------------------------------------------

namespace eval results {
    variable characteristics {
        range_high       "Carrier at cap 0"                        GHz
        range_low        "Carrier at cap 63"                       GHz
        trim_accuracy    "Carrier error after trim"                %
        swing            "Antenna swing at the trimmed codes"      mV
        driver_swing     "Driver swing, 0.5 to 0.8 V tank"         mV
        startup          "Release to 80% of the tank amplitude"    ns
        ringdown         "Shunt to antenna below 10% of its peak"  periods
        stop_early       "Stop delay above the window's early end" ps
        stop_late        "Stop delay below the window's late end"  ps
        bank_settle      "Carrier error one clock after a code change" %
        bias_settle      "Bias settling to 2%"                     ns
        power            "Supply power, 10 MP/s, N = 16, 4.0 GHz"  mW
        phase_spread     "Start-phase spread under mismatch"       deg
        model_bw         "Model main-lobe width against transistors" %
    }
}

proc results::characteristics {run} {
    variable characteristics
    variable corners
    set rows [rows]
    set values [values $run $rows]
    set lines [list ".. list-table::" "   :header-rows: 1" "" \
        "   * - Parameter" "     - Min" "     - Typ (tt)" "     - Max" "     - Unit" \
        "     - Bench" "     - Source"]
    foreach {name text unit} $characteristics {
        if {![dict exists $rows $name]} {
            error "results: no row $name"
        }
        set row [dict get $rows $name]
        set found {}
        set typical ""
        if {[dict exists $values $name]} {
            dict for {where value} [dict get $values $name] {
                lappend found $value
                if {$where eq "tt" || ($typical eq "" && [string match "tt sample *" $where])} {
                    set typical $value
                }
            }
        }
        if {[llength $found] == 0} {
            set least "no figure"
            set greatest "no figure"
            set typical "no figure"
        } else {
            set sorted [lsort -real $found]
            set least [number [lindex $sorted 0]]
            set greatest [number [lindex $sorted end]]
            set typical [expr {$typical eq "" ? "no figure" : [number $typical]}]
        }
        lappend lines "   * - $text" "     - $least" "     - $typical" "     - $greatest" \
            "     - $unit" "     - [lindex [split [dict get $row figure] .] 0]" \
            "     - [source [dict get $row figure]]"
    }
    return $lines
}

# ----------------------------------------------------------------------------
# Tables in the documents
# ----------------------------------------------------------------------------

# splice PATH BEGIN END LINES: the lines between the two marker lines are
# replaced, and each marker must stand exactly once
proc results::splice {path begin end lines} {
    set channel [open $path]
    set text [split [read $channel] \n]
    close $channel
    set first [lsearch -all -exact $text $begin]
    set last [lsearch -all -exact $text $end]
    if {[llength $first] != 1 || [llength $last] != 1 || $last <= $first} {
        error "results: $path needs one '$begin' line before one '$end' line"
    }
    set text [concat [lrange $text 0 $first] [list ""] $lines [list ""] [lrange $text $last end]]
    set channel [open $path w]
    puts -nonewline $channel [join $text \n]
    close $channel
}

proc results::documents {run readme datasheet} {
    set note "Generated by tools/results_table.tcl from the values of a sign-off run on\
        [clock format [clock seconds] -format {%d %B %Y} -gmt 1]."
    splice $readme "<!-- results begin -->" "<!-- results end -->" \
        [list "<!-- $note -->" "" {*}[table markdown $run]]
    splice $datasheet ".. characteristics begin" ".. characteristics end" \
        [list ".. $note" "" {*}[characteristics $run]]
}

if {[file normalize [info script]] eq [file normalize $::argv0]} {
    if {[lindex $argv 0] eq "splice" && [llength $argv] == 4} {
        if {[catch {results::documents {*}[lrange $argv 1 end]} message]} {
            puts stderr $message
            exit 1
        }
        exit 0
    }
    if {[llength $argv] != 3 || [lindex $argv 0] ni {markdown rst characteristics}} {
        puts stderr "usage: tclsh tools/results_table.tcl markdown|rst|characteristics RUN_FOLDER OUTPUT"
        puts stderr "       tclsh tools/results_table.tcl splice RUN_FOLDER README DATASHEET"
        exit 2
    }
    lassign $argv format run output
    if {[catch {
        if {$format eq "characteristics"} {
            set lines [results::characteristics $run]
        } else {
            set lines [results::table $format $run]
        }
        set channel [open $output w]
        puts $channel [join $lines \n]
        close $channel
    } message]} {
        puts stderr $message
        exit 1
    }
}
