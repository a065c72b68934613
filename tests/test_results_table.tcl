# ----------------------------------------------------------------------------
# test_results_table.tcl   tests of the results table
# ----------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set ::argv0 [file join $here test_results_table.tcl]
source [file join $root tools results_table.tcl]

proc run_folder {name csv_lines {logs {}}} {
    set run [makeDirectory $name]
    set channel [open [file join $run values.csv] w]
    puts $channel [join [list "row,where,value,unit,netlist" {*}$csv_lines] \n]
    close $channel
    foreach {folder text} $logs {
        file mkdir [file join $run $folder]
        set channel [open [file join $run $folder post.log] w]
        puts $channel $text
        close $channel
    }
    return $run
}

proc line_of {lines name} {
    return [lsearch -inline -glob $lines "| $name |*"]
}

test table-1.1 {a corner over its limit is marked, the others are not} -setup {
    set run [run_folder results_1 {
        startup,tt,0.58,ns,schematic startup,slow_cold,1.2,ns,schematic
        startup,slow_hot,0.79,ns,schematic startup,fast_cold,0.24,ns,schematic}]
} -body {
    line_of [results::table markdown $run] startup
} -cleanup {
    removeDirectory results_1
} -result {| startup | at most 1.0 ns | 0.58 | 1.2 (missed) | 0.79 | 0.24 | extracted core, schematic blocks |}

test table-1.2 {samples give their least and greatest in either order} -setup {
    set first [run_folder results_2 {
        {cycles_mismatch,tt sample 1,2,cycles,schematic}
        {cycles_mismatch,tt sample 2,0,cycles,schematic}}]
    set second [run_folder results_3 {
        {cycles_mismatch,tt sample 1,0,cycles,schematic}
        {cycles_mismatch,tt sample 2,2,cycles,schematic}}]
} -body {
    list [line_of [results::table markdown $first] cycles_mismatch] \
        [line_of [results::table markdown $second] cycles_mismatch]
} -cleanup {
    removeDirectory results_2
    removeDirectory results_3
} -result [lrepeat 2 {| cycles_mismatch | at most 0 cycles | 0 to 2 in 2 samples, 1 missed |  |  |  | extracted core, schematic blocks |}]

test table-1.4 {a row run at settings of its own gives each setting's figure, missed ones marked} -setup {
    set first [run_folder results_9 {
        {cycles_bias,tt ibias_code=3.0,0.0,cycles,schematic}
        {cycles_bias,tt ibias_code=0.0,54.0,cycles,schematic}}]
    set second [run_folder results_10 {
        {cycles_bias,tt ibias_code=0.0,54.0,cycles,schematic}
        {cycles_bias,tt ibias_code=3.0,0.0,cycles,schematic}}]
} -body {
    list [line_of [results::table markdown $first] cycles_bias] \
        [line_of [results::table markdown $second] cycles_bias]
} -cleanup {
    removeDirectory results_9
    removeDirectory results_10
} -result [lrepeat 2 {| cycles_bias | at most 0 cycles | 54 (ibias_code=0.0, missed); 0 (ibias_code=3.0) |  |  |  | extracted core, schematic blocks |}]

test table-1.3 {a row left out of values.csv is read from its bench's logs} -setup {
    set run [run_folder results_4 {} {trim/tt "error_pct = 0.48" trim/fast_cold "error_pct = 1.18"}]
} -body {
    line_of [results::table markdown $run] trim_accuracy
} -cleanup {
    removeDirectory results_4
} -result {| trim_accuracy | at most 1.0 % | 0.48 | no figure | no figure | 1.18 (missed) | extracted core, schematic blocks |}

test table-2.1 {a garbled value fails} -setup {
    set run [run_folder results_5 {startup,tt,fast,ns,schematic}]
} -body {
    results::table markdown $run
} -cleanup {
    removeDirectory results_5
} -returnCodes error -match glob -result {crossings: value 'fast' of startup at tt is not a number}

test table-2.2 {a run without values.csv fails} -setup {
    set run [makeDirectory results_6]
} -body {
    results::table markdown $run
} -cleanup {
    removeDirectory results_6
} -returnCodes error -match glob -result {couldn't open *values.csv*}

test characteristics-1.1 {least, typical and greatest over the corners} -setup {
    set run [run_folder results_7 {
        startup,slow_cold,0.76,ns,schematic startup,tt,0.58,ns,schematic
        startup,fast_cold,0.24,ns,schematic startup,slow_hot,0.79,ns,schematic}]
} -body {
    set lines [results::characteristics $run]
    set index [lsearch -exact $lines "   * - Release to 80% of the tank amplitude"]
    lrange $lines $index+1 $index+4
} -cleanup {
    removeDirectory results_7
} -result {{     - 0.24} {     - 0.58} {     - 0.79} {     - ns}}

test characteristics-1.2 {a row without values prints no figure} -setup {
    set run [run_folder results_8 {}]
} -body {
    set lines [results::characteristics $run]
    set index [lsearch -exact $lines "   * - Supply power, 10 MP/s, N = 16, 4.0 GHz"]
    lrange $lines $index+1 $index+3
} -cleanup {
    removeDirectory results_8
} -result {{     - no figure} {     - no figure} {     - no figure}}

test splice-1.1 {the lines between the markers are replaced} -setup {
    set path [makeFile "head\n<!-- b -->\nold\n<!-- e -->\ntail" splice_1.md]
} -body {
    results::splice $path "<!-- b -->" "<!-- e -->" {one two}
    viewFile splice_1.md
} -cleanup {
    removeFile splice_1.md
} -result "head\n<!-- b -->\n\none\ntwo\n\n<!-- e -->\ntail"

test splice-2.1 {a missing end marker fails} -setup {
    set path [makeFile "head\n<!-- b -->\nold" splice_2.md]
} -body {
    results::splice $path "<!-- b -->" "<!-- e -->" {one}
} -cleanup {
    removeFile splice_2.md
} -returnCodes error -match glob -result {results: * needs one '<!-- b -->' line before one '<!-- e -->' line}

cleanupTests
