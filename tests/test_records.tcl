# ----------------------------------------------------------------------------
# test_records.tcl   tests of the long-record tables
# ----------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set ::argv0 [file join $here test_records.tcl]
source [file join $root tools records.tcl]

set header "row,where,value,unit,netlist"
set limits [dict create \
    stop_late_mismatch {about "" unit ps min 0 max ""} \
    cycles_mismatch {about "" unit cycles min "" max 0}]

proc field {lines name} {
    set index [lsearch -exact $lines "   * - $name"]
    return [lrange $lines $index+1 $index+5]
}

# ----------------------------------------------------------------------------
# Mismatch
# ----------------------------------------------------------------------------

test samples-1.1 {samples in sample order, nominal rows left out} -setup {
    set path [makeFile [join [list $header \
        "stop_late_mismatch,tt sample 2,-3.5,ps,schematic" \
        "stop_late_mismatch,tt sample 1,12.0,ps,schematic" \
        "stop_late,tt,14.0,ps,schematic"] \n] records_1.csv]
} -body {
    records::samples $path
} -cleanup {
    removeFile records_1.csv
} -result {stop_late_mismatch {12.0 -3.5}}

test mismatch_table-1.1 {least, greatest and failing samples, lowest first} -body {
    field [records::mismatch_table {stop_late_mismatch {-3.5 12.0 -1.0}} $limits] \
        stop_late_mismatch
} -result {{     - at least 0 ps} {     - 3} {     - -3.5} {     - 12} {     - 2}}

test mismatch_table-1.2 {the same with the lowest last} -body {
    field [records::mismatch_table {stop_late_mismatch {12.0 -1.0 -3.5}} $limits] \
        stop_late_mismatch
} -result {{     - at least 0 ps} {     - 3} {     - -3.5} {     - 12} {     - 2}}

test mismatch_table-1.3 {a maximum row fails above its limit} -body {
    field [records::mismatch_table {cycles_mismatch {0 2 0 1}} $limits] cycles_mismatch
} -result {{     - at most 0 cycles} {     - 4} {     - 0} {     - 2} {     - 2}}

test mismatch_table-2.1 {a row without a limit fails} -body {
    records::mismatch_table {unknown_row {1 2}} $limits
} -returnCodes error -result {records: no limit for the row unknown_row}

test samples-2.1 {a garbled value fails} -setup {
    set path [makeFile [join [list $header \
        "stop_late_mismatch,tt sample 1,nan,ps,schematic"] \n] records_2.csv]
} -body {
    records::samples $path
} -cleanup {
    removeFile records_2.csv
} -returnCodes error -result {crossings: value 'nan' of stop_late_mismatch at tt sample 1 is not a number}

test samples-2.2 {a file without samples fails} -setup {
    set path [makeFile [join [list $header "stop_late,tt,14.0,ps,schematic"] \n] records_3.csv]
} -body {
    records::samples $path
} -cleanup {
    removeFile records_3.csv
} -returnCodes error -match glob -result {records: no mismatch sample in *}

test samples-2.3 {a missing file fails} -body {
    records::samples [file join [temporaryDirectory] no_such.csv]
} -returnCodes error -match glob -result {records: cannot read *no_such.csv}

test samples-2.4 {a short line fails} -setup {
    set path [makeFile [join [list $header "stop_late_mismatch,tt sample 1,3"] \n] records_4.csv]
} -body {
    records::samples $path
} -cleanup {
    removeFile records_4.csv
} -returnCodes error -match glob -result {crossings: cannot read the line *}

# ----------------------------------------------------------------------------
# Trim
# ----------------------------------------------------------------------------

set trim_header "target_ghz cap   bias  pin_ghz    tank_ghz   swing_mv  tank_mv   check"

test trim_rows-1.1 {one target read} -setup {
    set path [makeFile [join [list $trim_header \
        "4.000      21    1     4.0053     4.0054     267.3     588.3     ok"] \n] trim_1.txt]
} -body {
    set row [lindex [records::trim_rows $path] 0]
    list [dict get $row cap] [dict get $row tank_ghz] [dict get $row check]
} -cleanup {
    removeFile trim_1.txt
} -result {21 4.0054 ok}

test trim_rows-2.1 {a garbled carrier fails} -setup {
    set path [makeFile [join [list $trim_header \
        "4.000      21    1     4.0053     x4.0054    267.3     588.3     ok"] \n] trim_2.txt]
} -body {
    records::trim_rows $path
} -cleanup {
    removeFile trim_2.txt
} -returnCodes error -match glob -result {records: tank_ghz 'x4.0054' in * is not a number}

test trim_rows-2.2 {a file without the header fails} -setup {
    set path [makeFile "4.000 21 1 4.0053 4.0054 267.3 588.3 ok" trim_3.txt]
} -body {
    records::trim_rows $path
} -cleanup {
    removeFile trim_3.txt
} -returnCodes error -match glob -result {records: * does not start with the trim table header}

test trim_figures-2.1 {a log without the simulation count fails} -setup {
    set path [makeFile "trim_failures = 0" trim_4.log]
} -body {
    records::trim_figures $path
} -cleanup {
    removeFile trim_4.log
} -returnCodes error -match glob -result {records: * gives no simulations}

cleanupTests
