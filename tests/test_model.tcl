# ----------------------------------------------------------------------------
# test_model.tcl   tests of the real-number model under Icarus
# ----------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root tools spectrum.tcl]

proc near {value expected relative} {
    if {abs($value - $expected) <= $relative * abs($expected)} {
        return ok
    }
    return "$value, expected $expected"
}

# ----------------------------------------------------------------------------
# Build and run
# ----------------------------------------------------------------------------
# The model is compiled here from source, so the tests need no build folder.

set scratch [makeDirectory model_runs]
set image [file join $scratch burst_record.vvp]
exec iverilog -g2012 -o $image [file join $root model lucid_burst.sv] \
    [file join $root model burst_record.sv]

# record ?plusarg ...? -> table of one run, bias at 0.5 ns and run at 2.5 ns
proc record {name args} {
    global scratch image
    set path [file join $scratch $name.txt]
    exec vvp -n $image +out=$path {*}$args
    return [measure::read_table $path]
}

proc antenna {table} {
    measure::difference $table v(ant_p) v(ant_n)
}

proc cycles {table} {
    set times [measure::column $table time]
    llength [measure::rising_crossings $times [antenna $table] 0.005 0]
}

# Carrier of the default bank (tt figures) at a code.
proc carrier {code} {
    expr {1.0 / (2.0 * acos(-1) * sqrt(3.0e-9 * (362.8e-15 + $code * 8.172e-15)))}
}

# ----------------------------------------------------------------------------
# Bursts
# ----------------------------------------------------------------------------

test model-1.1 {n_code 7 sends 16 cycles and raises done} -body {
    set table [record n7 +cap=20 +n_code=7]
    set times [measure::column $table time]
    list [cycles $table] \
        [expr {[llength [measure::edges $times [measure::column $table v(done)] 0.6 rise]]}]
} -result {16 1}

test model-1.2 {n_code 3 sends 8 cycles} -body {
    cycles [record n3 +cap=20 +n_code=3]
} -result 8

test model-1.3 {n_code 0 sends 18 cycles, as the counter wraps} -body {
    cycles [record n0 +cap=20 +n_code=0]
} -result 18

test model-1.4 {the N=16 lobe is near 2 f / N} -body {
    set table [record lobe +cap=20 +n_code=7]
    set lobe [spectrum::main_lobe [measure::column $table time] [antenna $table]]
    list [near [dict get $lobe width_hz] [expr {2.0 * [carrier 20] / 16}] 0.03] \
        [near [dict get $lobe peak_hz] [carrier 20] 0.01]
} -result {ok ok}

test model-1.5 {a run without bias_en leaves the antenna quiet and done low} -body {
    set table [record idle +cap=20 +n_code=7 +bias_ps=9000]
    set times [measure::column $table time]
    set quiet [measure::peak_abs $times [antenna $table] [lindex $times 0] [lindex $times end]]
    list [expr {$quiet < 1e-3}] \
        [llength [measure::edges $times [measure::column $table v(done)] 0.6 rise]]
} -result {1 0}

# ----------------------------------------------------------------------------
# Free-run
# ----------------------------------------------------------------------------

test model-2.1 {free-run never stops, and div_out divides by N at n_code 3} -body {
    set table [record free +cap=20 +n_code=3 +free_run=1 +end_ps=20000]
    set times [measure::column $table time]
    set rises [measure::edges $times [measure::column $table v(div_out)] 0.6 rise]
    list [expr {[llength $rises] >= 4}] [expr {[cycles $table] > 60}] \
        [near [measure::mean_period $rises] [expr {8.0 / [carrier 20]}] 0.002]
} -result {1 1 ok}

# ----------------------------------------------------------------------------
# Parameter file
# ----------------------------------------------------------------------------

test model-3.1 {a parameter file moves the carrier} -body {
    set path [makeFile "c_unit 16.344e-15\n# bank twice as large\n" model_params.txt]
    set table [record params +cap=20 +n_code=7 +params=$path]
    set lobe [spectrum::main_lobe [measure::column $table time] [antenna $table]]
    set expected [expr {1.0 / (2.0 * acos(-1) * sqrt(3.0e-9 * (362.8e-15 + 20 * 16.344e-15)))}]
    near [dict get $lobe peak_hz] $expected 0.01
} -result ok

test model-3.2 {an unknown parameter fails} -body {
    set path [makeFile "c_unitt 8e-15\n" model_bad.txt]
    record bad +params=$path
} -returnCodes error -match glob -result {*unknown parameter 'c_unitt'*}

test model-3.3 {a missing parameter file fails} -body {
    record absent +params=[file join $scratch absent.txt]
} -returnCodes error -match glob -result {*cannot open parameter file*}

test model-3.4 {a name without a value fails} -body {
    set path [makeFile "c_unit\n" model_short.txt]
    record short +params=$path
} -returnCodes error -match glob -result {*no value*}

removeDirectory model_runs
cleanupTests
