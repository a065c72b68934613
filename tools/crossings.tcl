# ----------------------------------------------------------------------------
# crossings.tcl   crossing-corner table for the design documents
# ----------------------------------------------------------------------------
# Usage: tclsh tools/crossings.tcl CONFIG VALUES_CSV OUTPUT_RST

namespace eval crossings {}

# limits CONFIG -> dict of row name -> {about unit min max}
proc crossings::limits {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    set rows [dict create]
    foreach block [lrange [regexp -all -inline {\[\[spec\]\][^\[]*} $text] 0 end] {
        if {![regexp -line {^name\s*=\s*"([^"]+)"} $block -> name]} {
            error "crossings: a row without a name in $path"
        }
        set row [dict create about "" unit "" min "" max ""]
        foreach key {about unit} {
            if {[regexp -line "^$key\\s*=\\s*\"(\[^\"\]*)\"" $block -> value]} {
                dict set row $key $value
            }
        }
        foreach key {min max} {
            if {[regexp -line "^$key\\s*=\\s*(\\S+)" $block -> value]} {
                dict set row $key $value
            }
        }
        dict set rows $name $row
    }
    if {[dict size $rows] == 0} {
        error "crossings: no rows in $path"
    }
    return $rows
}

# corners CONFIG -> corner names in the order of the file
proc crossings::corners {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    set names {}
    foreach block [regexp -all -inline {\[\[corner\]\][^\[]*} $text] {
        if {![regexp -line {^name\s*=\s*"([^"]+)"} $block -> name]} {
            error "crossings: a corner without a name in $path"
        }
        lappend names $name
    }
    if {[llength $names] == 0} {
        error "crossings: no corners in $path"
    }
    return $names
}

# conditions CONFIG -> list-table lines of each corner's devices, supply,
# temperature and passives, in the order of the file
proc crossings::conditions {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    set lines [list ".. list-table::" "   :header-rows: 1" "" \
        "   * - Corner" "     - Devices" "     - Supply (V)" \
        "     - Temperature (C)" "     - Passives"]
    foreach block [regexp -all -inline {\[\[corner\]\][^\[]*} $text] {
        set fields [dict create res typ]
        foreach key {name process vdd temp res} {
            if {[regexp -line "^$key\\s*=\\s*\"?(\[^\"\\s\]+)\"?" $block -> value]} {
                dict set fields $key $value
            } elseif {$key ne "res"} {
                error "crossings: a corner without $key in $path"
            }
        }
        dict with fields {
            lappend lines "   * - $name" "     - $process" "     - $vdd" \
                "     - $temp" "     - $res"
        }
    }
    return $lines
}

# values CSV -> dict of row name -> corner -> value
proc crossings::values {path} {
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "crossings: $path does not start with the values header"
    }
    set values [dict create]
    foreach line [lrange $lines 1 end] {
        set fields [split $line ,]
        if {[llength $fields] != 5} {
            error "crossings: cannot read the line '$line' of $path"
        }
        lassign $fields row where value
        if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
            error "crossings: value '$value' of $row at $where is not a number"
        }
        dict set values $row $where $value
    }
    return $values
}

proc crossings::met {row value} {
    dict with row {}
    if {$min ne "" && $value < $min} {
        return 0
    }
    if {$max ne "" && $value > $max} {
        return 0
    }
    return 1
}

proc crossings::limit_text {row} {
    dict with row {}
    if {$min ne "" && $max ne ""} {
        return "$min to $max $unit"
    }
    if {$min ne ""} {
        return "at least $min $unit"
    }
    return "at most $max $unit"
}

# table ROWS VALUES CORNERS -> list-table lines; a missing value reads "none"
# A row run at settings of its own (signoff's "at") has its values under
# "CORNER SETTINGS", and gets one table row for each setting.
proc crossings::table {rows values corners} {
    set lines [list ".. list-table::" "   :header-rows: 1" ""]
    lappend lines "   * - Row" "     - Limit"
    foreach corner $corners {
        lappend lines "     - $corner"
    }
    dict for {name row} $rows {
        set settings {}
        if {[dict exists $values $name]} {
            foreach where [dict keys [dict get $values $name]] {
                set corner [lindex [split $where " "] 0]
                if {$corner ni $corners} {
                    error "crossings: $name has a value at the unknown corner $corner"
                }
                set setting [string trim [string range $where [string length $corner] end]]
                if {$setting ni $settings} {
                    lappend settings $setting
                }
            }
        }
        if {[llength $settings] == 0} {
            set settings [list ""]
        }
        foreach setting [lsort $settings] {
            set label [expr {$setting eq "" ? $name : "$name ($setting)"}]
            lappend lines "   * - $label" "     - [limit_text $row]"
            foreach corner $corners {
                set where [string trim "$corner $setting"]
                if {[dict exists $values $name $where]} {
                    set value [dict get $values $name $where]
                    set mark [expr {[met $row $value] ? "" : " (missed)"}]
                    lappend lines "     - [format %.4g $value]$mark"
                } else {
                    lappend lines "     - none"
                }
            }
        }
    }
    return $lines
}

proc crossings::main {config csv output} {
    set rows [limits $config]
    set values [values $csv]
    set corners [corners $config]
    set text [list ".." \
        "   Generated by tools/crossings.tcl from the values that signoff run" \
        "   wrote for signoff/crossings/crossings.toml. Do not edit." "" \
        "=========================================" \
        "lucid-burst block benches at the crossings" \
        "=========================================" "" \
        "Each block's shortest bench, the burst bench and the rows that the" \
        "configuration names were run once at the corners below, which cross" \
        "process, supply, temperature and passives in ways the four corners of" \
        "the specification leave out. The drawn core is simulated from its" \
        "extracted layout and the other blocks from their schematics." "" \
        {*}[conditions $config] "" \
        "The values are those of the latest run of make crossings, dated" \
        "[clock format [file mtime $csv] -format {%d %B %Y} -gmt 1]. A value" \
        "marked missed fails its row, and none means that the bench gave no" \
        "figure. A row run at settings of its own has a line for each setting." ""]
    lappend text {*}[table $rows $values $corners] ""
    set channel [open $output w]
    puts $channel [join $text \n]
    close $channel
}

if {[file normalize [info script]] eq [file normalize $::argv0]} {
    if {[llength $argv] != 3} {
        puts stderr "usage: tclsh tools/crossings.tcl CONFIG VALUES_CSV OUTPUT_RST"
        exit 2
    }
    if {[catch {crossings::main {*}$argv} message]} {
        puts stderr $message
        exit 1
    }
}
