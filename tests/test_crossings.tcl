# ----------------------------------------------------------------------------
# test_crossings.tcl   tests of the crossing-corner table
# ----------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root tools crossings.tcl]

set config_text {
[[corner]]
name    = "ss_cold"
process = "ss"
vdd     = 1.08
temp    = -20
params  = {vddd = 1.08}

[[corner]]
name    = "ff_hot_low"
process = "ff"
vdd     = 1.08
temp    = 85
res     = "bcs"
cap     = "bcs"

[[spec]]
name   = "range_high"
figure = "range.f_code0_ghz"
min    = 4.75
unit   = "GHz"

[[spec]]
name   = "cycles"
figure = "burst.cycle_errors"
max    = 0
unit   = "cycles"
}

proc run_table {values_text} {
    set config [makeFile $::config_text crossings_test.toml]
    set csv [makeFile $values_text crossings_test.csv]
    set output [file join [temporaryDirectory] crossings_test.rst]
    set code [catch {crossings::main $config $csv $output} message]
    if {$code} {
        return [list error $message]
    }
    set channel [open $output]
    set text [read $channel]
    close $channel
    file delete $output
    return $text
}

test crossings-1.1 {values in corner order, a missed limit marked, a gap as none} -body {
    set text [run_table "row,where,value,unit,netlist
range_high,ff_hot_low,4.98,GHz,schematic
range_high,ss_cold,4.71,GHz,schematic
cycles,ss_cold,0.0,cycles,schematic"]
    set start [string first "* - range_high" $text]
    string range $text $start [expr {$start + 160}]
} -match glob -result {* - range_high
     - at least 4.75 GHz
     - 4.71 (missed)
     - 4.98
   * - cycles
     - at most 0 cycles
     - 0
     - none*}

test crossings-1.2 {a row above its maximum is marked in both orders of the csv} -body {
    set first [run_table "row,where,value,unit,netlist
cycles,ss_cold,3.0,cycles,schematic
cycles,ff_hot_low,0.0,cycles,schematic"]
    set second [run_table "row,where,value,unit,netlist
cycles,ff_hot_low,0.0,cycles,schematic
cycles,ss_cold,3.0,cycles,schematic"]
    list [string match "*- 3 (missed)\n     - 0\n*" $first] [expr {$first eq $second}]
} -result {1 1}

test crossings-1.3 {a row run at settings of its own gets one table row for each} -body {
    set text [run_table "row,where,value,unit,netlist
cycles,ss_cold ibias_code=3.0,0.0,cycles,schematic
cycles,ff_hot_low ibias_code=0.0,7.0,cycles,schematic
cycles,ss_cold ibias_code=0.0,2.0,cycles,schematic"]
    set start [string first "* - cycles" $text]
    string range $text $start end
} -match glob -result {* - cycles (ibias_code=0.0)
     - at most 0 cycles
     - 2 (missed)
     - 7 (missed)
   * - cycles (ibias_code=3.0)
     - at most 0 cycles
     - 0
     - none*}

test crossings-1.4 {a value at a corner that the configuration lacks is refused} -body {
    run_table "row,where,value,unit,netlist
cycles,tt_warm,0.0,cycles,schematic"
} -result {error {crossings: cycles has a value at the unknown corner tt_warm}}

test crossings-1.5 {each corner's devices, supply, temperature and passives are listed} -body {
    set text [run_table "row,where,value,unit,netlist
cycles,ss_cold,0.0,cycles,schematic"]
    set start [string first "* - Corner" $text]
    string range $text $start [expr {[string first "The values" $text] - 1}]
} -result {* - Corner
     - Devices
     - Supply (V)
     - Temperature (C)
     - Passives
   * - ss_cold
     - ss
     - 1.08
     - -20
     - typ
   * - ff_hot_low
     - ff
     - 1.08
     - 85
     - bcs

}

test crossings-2.4 {a corner without its supply is refused} -body {
    set config [makeFile {[[corner]]
name    = "tt_warm"
process = "tt"
temp    = 40
} crossings_bad.toml]
    catch {crossings::conditions $config} message
    set message
} -result {crossings: a corner without vdd in */crossings_bad.toml} -match glob

test crossings-2.1 {a garbled values file is refused} -body {
    run_table "row,where,value,unit,netlist
cycles,ss_cold,nan,cycles,schematic"
} -result {error {crossings: value 'nan' of cycles at ss_cold is not a number}}

test crossings-2.2 {a file without the header is refused} -body {
    lindex [run_table "cycles,ss_cold,0,cycles,schematic"] 0
} -result error

test crossings-2.3 {a missing values file is refused} -body {
    set config [makeFile $::config_text crossings_test.toml]
    catch {crossings::main $config /nonexistent/values.csv /tmp/none.rst}
} -result 1

cleanupTests
