# ----------------------------------------------------------------------------
# test_measure.tcl   tests of the measurement procedures
# ----------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tools measure.tcl]
set cases [file join $here cases]
set pi [expr {acos(-1)}]

# ----------------------------------------------------------------------------
# Signal helpers
# ----------------------------------------------------------------------------

# Irregular time grid, as ngspice's own step is.
source [file join $here post_helpers.tcl]
interp alias {} grid {} time_grid

proc sample {times body} {
    set lambda [list t $body]
    set values {}
    foreach t $times {
        lappend values [apply $lambda $t]
    }
    return $values
}

# Differential tank voltage of a burst of n cycles at f from release. It
# starts negative, as after the kick, and grows exponentially from a first
# lobe of first_lobe volts with time constant grow up to final volts. After
# the stop it rings with a first lobe of ring volts, falling to 0.3 of the
# previous lobe each half cycle.
proc tank {t release n f first_lobe final grow ring} {
    set phase [expr {2.0 * $::pi * $f * ($t - $release)}]
    set stop [expr {$release + $n / $f}]
    if {$t < $release} {
        return 0.0
    }
    if {$t <= $stop} {
        set amplitude [expr {min($final,
            $first_lobe * exp(($t - $release - 0.25 / $f) / $grow))}]
        return [expr {-$amplitude * sin($phase)}]
    }
    set decay [expr {0.5 / $f / log(1.0 / 0.3)}]
    return [expr {-$ring * exp(-($t - $stop - 0.25 / $f) / $decay) * sin($phase)}]
}

# Run pin with 20 ps edges centred on rise and fall.
proc run_pin {t rise fall} {
    set up [expr {min(1.0, max(0.0, ($t - $rise + 10e-12) / 20e-12))}]
    set down [expr {min(1.0, max(0.0, ($t - $fall + 10e-12) / 20e-12))}]
    return [expr {1.2 * ($up - $down)}]
}

proc write_table {name header columns} {
    set text [join $header "  "]
    for {set index 0} {$index < [llength [lindex $columns 0]]} {incr index} {
        set line {}
        foreach column $columns {
            append line [format " %.7e" [lindex $column $index]]
        }
        append text \n $line
    }
    return [makeFile $text $name]
}

# ok when value is within relative of expected, else both figures
proc near {value expected relative} {
    if {abs($value - $expected) <= $relative * abs($expected)} {
        return ok
    }
    return "$value, expected $expected"
}

# ----------------------------------------------------------------------------
# read_table, column, difference
# ----------------------------------------------------------------------------

test read_table-1.1 {ngspice wrdata layout} -body {
    set table [measure::read_table [file join $cases measure_wrdata.txt]]
    list [dict keys $table] [measure::column $table time] \
        [measure::column $table i(vdda)]
} -result {{time v(tank_p) v(tank_n) i(vdda)} {0.0000000e+00 1.0000000e-13 2.5000000e-13 3.0000000e-13} {-1.0000000e-03 -2.0000000e-03 -3.0000000e-03 -4.0000000e-03}}

test read_table-1.2 {table written and read back} -body {
    set path [write_table measure_back.txt {time v(a)} {{0 1e-12 3e-12} {0.5 -0.25 1e-3}}]
    set table [measure::read_table $path]
    lmap value [measure::column $table v(a)] {expr {$value}}
} -cleanup {
    removeFile measure_back.txt
} -result {0.5 -0.25 0.001}

test read_table-2.1 {missing file fails} -body {
    measure::read_table [file join $cases measure_absent.txt]
} -returnCodes error -match glob -result {read_table: no vector file *measure_absent.txt}

test read_table-2.2 {empty file fails} -body {
    measure::read_table [file join $cases measure_bad_empty.txt]
} -returnCodes error -match glob -result {read_table: *measure_bad_empty.txt is empty}

test read_table-2.3 {missing header fails} -body {
    measure::read_table [file join $cases measure_bad_no_header.txt]
} -returnCodes error -match glob -result {read_table: * has no header line*}

test read_table-2.4 {short row fails} -body {
    measure::read_table [file join $cases measure_bad_short_row.txt]
} -returnCodes error -match glob -result {read_table: * line 4 has 2 fields, the header has 3}

test read_table-2.5 {nan fails} -body {
    measure::read_table [file join $cases measure_bad_nan.txt]
} -returnCodes error -match glob -result {read_table: * line 3 holds 'nan', which is not a number}

test read_table-2.6 {repeated time fails} -body {
    measure::read_table [file join $cases measure_bad_time_order.txt]
} -returnCodes error -match glob -result {read_table: * line 4: time 1.0000000e-13 does not increase*}

test read_table-1.9 {a row repeated whole at a breakpoint is read once} -body {
    set path [makeFile " time v(a)\n 0 1\n 1e-12 2\n 1e-12 2\n 2e-12 3" measure_repeat.txt]
    set table [measure::read_table $path]
    list [measure::column $table time] [measure::column $table v(a)]
} -cleanup {
    removeFile measure_repeat.txt
} -result {{0 1e-12 2e-12} {1 2 3}}

test read_table-2.7 {one data row fails} -body {
    measure::read_table [file join $cases measure_bad_one_row.txt]
} -returnCodes error -match glob -result {read_table: * has 1 data rows, at least 2 are needed}

test read_table-2.8 {header alone fails} -body {
    measure::read_table [file join $cases measure_bad_header_only.txt]
} -returnCodes error -match glob -result {read_table: * has 0 data rows, at least 2 are needed}

test read_table-2.9 {simulator message inside the data fails} -body {
    measure::read_table [file join $cases measure_bad_text.txt]
} -returnCodes error -match glob -result {read_table: * line 4 has 6 fields, the header has 3}

test read_table-2.10 {falling time fails} -body {
    set path [makeFile " time v(a)\n 0 1\n 2e-12 1\n 1e-12 1" measure_back.txt]
    measure::read_table $path
} -cleanup {
    removeFile measure_back.txt
} -returnCodes error -match glob -result {read_table: * line 4: time 1e-12 does not increase (after 2e-12)}

test read_table-2.11 {hexadecimal field fails} -body {
    set path [makeFile " time v(a)\n 0 1\n 1e-12 0x10" measure_back.txt]
    measure::read_table $path
} -cleanup {
    removeFile measure_back.txt
} -returnCodes error -match glob -result {read_table: * line 3 holds '0x10', which is not a number}

test read_table-2.12 {first column other than time fails} -body {
    set path [makeFile " frequency v(a)\n 0 1\n 1e3 1" measure_back.txt]
    measure::read_table $path
} -cleanup {
    removeFile measure_back.txt
} -returnCodes error -match glob -result {read_table: * starts with column 'frequency', not time}

test read_table-2.13 {field of legal characters that is no number fails} -body {
    set path [makeFile " time v(a)\n 0 1\n 1e-12 1-2" measure_back.txt]
    measure::read_table $path
} -cleanup {
    removeFile measure_back.txt
} -returnCodes error -match glob -result {read_table: * line 3 holds '1-2', which is not a number}

test read_table-2.14 {integer with a leading zero fails} -body {
    set path [makeFile " time v(a)\n 0 1\n 1e-12 010" measure_back.txt]
    measure::read_table $path
} -cleanup {
    removeFile measure_back.txt
} -returnCodes error -match glob -result {read_table: * line 3 holds '010', which is not a number}

test column-1.1 {missing column names itself and what is there} -body {
    set table [measure::read_table [file join $cases measure_wrdata.txt]]
    measure::column $table v(ant_p)
} -returnCodes error -result {column: no column 'v(ant_p)' (columns: time v(tank_p) v(tank_n) i(vdda))}

test difference-1.1 {tank_p minus tank_n, in that order} -body {
    set table [measure::read_table [file join $cases measure_wrdata.txt]]
    lmap value [measure::difference $table v(tank_p) v(tank_n)] {
        format %.3f $value
    }
} -result {0.000 0.100 -0.200 0.000}

test difference-2.1 {missing column fails} -body {
    set table [measure::read_table [file join $cases measure_wrdata.txt]]
    measure::difference $table v(tank_p) v(tank_x)
} -returnCodes error -match glob -result {column: no column 'v(tank_x)'*}

# ----------------------------------------------------------------------------
# edges
# ----------------------------------------------------------------------------

# Trapezoid rising from 1.0 to 1.1 ns and falling from 2.0 to 2.2 ns.
set times [grid 0 3e-9 2e-12]
set pulse [sample $times {
    expr {1.2 * min(1.0, max(0.0, ($t - 1.0e-9) / 0.1e-9))
        - 1.2 * min(1.0, max(0.0, ($t - 2.0e-9) / 0.2e-9))}
}]

test edges-1.1 {rising edge at half supply} -body {
    lmap edge [measure::edges $times $pulse 0.6 rise] {format %.4e $edge}
} -result {1.0500e-09}

test edges-1.2 {a rising edge is not counted as falling} -body {
    lmap edge [measure::edges $times $pulse 0.6 fall] {format %.4e $edge}
} -result {2.1000e-09}

test edges-1.3 {level above the pulse gives no edge} -body {
    measure::edges $times $pulse 1.3 rise
} -result {}

test edges-2.1 {unknown direction fails} -body {
    measure::edges $times $pulse 0.6 up
} -returnCodes error -result {edges: direction must be rise or fall, not 'up'}

test edges-2.2 {unequal vector lengths fail} -body {
    measure::edges $times [lrange $pulse 1 end] 0.6 rise
} -returnCodes error -match glob -result {edges: * values for * times}

test edges-2.3 {time not increasing fails} -body {
    measure::edges {0 2e-12 1e-12} {0 1 0} 0.5 rise
} -returnCodes error -result {edges: time does not increase at 1e-12 (after 2e-12)}

test edges-2.4 {non-numeric value fails} -body {
    measure::edges {0 1e-12 2e-12} {0 high 0} 0.5 rise
} -returnCodes error -result {edges: values holds 'high', which is not a number}

# ----------------------------------------------------------------------------
# rising_crossings
# ----------------------------------------------------------------------------

set times [grid 0 2.5e-9 2e-12]

test rising_crossings-1.1 {crossings of a shifted 4 GHz sine} -body {
    # sin(2 pi f t - 1) crosses upwards at t = (k + 1 / 2 pi) / f
    set wave [sample $times {expr {0.3 * sin(2.0 * $::pi * 4e9 * $t - 1.0)}}]
    set crossings [measure::rising_crossings $times $wave]
    list [llength $crossings] [format %.4e [lindex $crossings 0]] \
        [format %.4e [lindex $crossings end]]
} -result {10 3.9789e-11 2.2898e-09}

test rising_crossings-1.2 {a first positive lobe is not a rising crossing} -body {
    set wave [sample $times {expr {0.3 * sin(2.0 * $::pi * 4e9 * $t)}}]
    set crossings [measure::rising_crossings $times $wave]
    list [llength $crossings] [format %.4e [lindex $crossings 0]]
} -result {9 2.5000e-10}

test rising_crossings-1.3 {a wiggle inside the 5 mV band is not counted} -body {
    set wave [sample $times {expr {0.002 * sin(2.0 * $::pi * 4e9 * $t)}}]
    measure::rising_crossings $times $wave
} -result {}

test rising_crossings-1.4 {the same wiggle counts with a 3 mV band} -body {
    set wave [sample $times {expr {0.002 * sin(2.0 * $::pi * 4e9 * $t)}}]
    llength [measure::rising_crossings $times $wave 0.003]
} -result 9

test rising_crossings-2.1 {negative hysteresis fails} -body {
    measure::rising_crossings {0 1e-12} {0 1} -0.001
} -returnCodes error -result {rising_crossings: hysteresis -0.001 is negative}

test rising_crossings-2.2 {single sample fails} -body {
    measure::rising_crossings {0} {0}
} -returnCodes error -result {rising_crossings: need at least 2 samples, got 1}

# ----------------------------------------------------------------------------
# burst_cycles, cycle_errors, pulse_errors
# ----------------------------------------------------------------------------

# Three bursts of 16, 8 and 4 cycles at 4 GHz, released at 1, 7 and 13 ns.
set times [grid 0 18e-9 2e-12]
set releases {1e-9 7e-9 13e-9}
set cycles {16 8 4}

proc bursts {times first_lobe ring} {
    set values {}
    foreach t $times {
        set value 0.0
        foreach release $::releases n $::cycles {
            set value [expr {$value
                + [tank $t $release $n 4e9 $first_lobe 0.6 0.5e-9 $ring]}]
        }
        lappend values $value
    }
    return $values
}

test burst_cycles-1.1 {a 40 mV first lobe is counted in full} -body {
    set diff [bursts $times 0.040 0.0]
    set lobe [measure::peak_abs $times $diff 1e-9 1.125e-9]
    list [expr {$lobe > 0.039 && $lobe < 0.042}] \
        [measure::burst_cycles $times $diff $releases 18e-9]
} -result {1 {16 8 4}}

test burst_cycles-1.2 {a 20 mV ring after the stop is an extra cycle} -body {
    set diff [bursts $times 0.040 0.020]
    measure::burst_cycles $times $diff $releases 18e-9
} -result {17 9 5}

test burst_cycles-1.3 {a 2 mV ring after the stop is not counted} -body {
    set diff [bursts $times 0.040 0.002]
    measure::burst_cycles $times $diff $releases 18e-9
} -result {16 8 4}

# 1 ns on a 1 ps grid: 30 mV low to 0.1 ns, 1 mV low to 0.52 ns, a 4 mV
# blip to 0.56 ns, then the expression tail in t.
proc leftover_signal {tail} {
    set times {}
    set values {}
    for {set index 0} {$index <= 1000} {incr index} {
        set t [expr {$index * 1e-12}]
        lappend times $t
        lappend values [expr {$t < 100e-12 ? -0.030
            : $t < 520e-12 ? -0.001 : $t < 560e-12 ? 0.004 : [expr $tail]}]
    }
    return [list $times $values]
}

test burst_cycles-1.6 {an excursion left armed by the last burst does not count in the next} -body {
    # The first burst ends 30 mV low, the shunted tank then sits 1 mV low
    # across the second release at 0.5 ns, and a 4 mV blip follows before
    # any cycle of the second burst.
    lassign [leftover_signal {0.0}] step_times step_values
    measure::burst_cycles $step_times $step_values {0 500e-12} 1e-9
} -result {0 0}

test burst_crossings-1.1 {crossing times of each burst, disarmed at every release} -body {
    lassign [leftover_signal {0.0}] step_times step_values
    set first [measure::burst_crossings $times [bursts $times 0.040 0.0] $releases 18e-9]
    list [lmap inside $first {llength $inside}] \
        [expr {abs([lindex $first 1 0] - 7.125e-9) < 2e-12}] \
        [measure::burst_crossings $step_times $step_values {0 500e-12} 1e-9]
} -result {{16 8 4} 1 {{} {}}}

# An 8-cycle burst at 4 GHz released at 0.2 ns from a 3 mV residual below
# zero. The kick's first excursion is positive, and the shunt falls a
# quarter period after the eighth rising crossing.
proc kicked_signal {} {
    set times [grid 0 3e-9 1e-12]
    set values [sample $times {
        expr {$t < 0.2e-9 || $t > 0.2e-9 + 8.25 / 4e9 ? -0.003
            : -0.003 + 0.3 * sin(2.0 * $::pi * 4e9 * ($t - 0.2e-9))}
    }]
    return [list $times $values]
}

test burst_cycles-1.7 {a burst released from a -3 mV residual counts N} -body {
    lassign [kicked_signal] kick_times kick_values
    list [measure::burst_cycles $kick_times $kick_values {0.2e-9} 3e-9] \
        [llength [measure::rising_crossings $kick_times $kick_values 0.005 1]]
} -result {8 9}

test burst_cycles-1.4 {a 100 mV band misses the 40 mV first lobe} -body {
    set diff [bursts $times 0.040 0.0]
    measure::burst_cycles $times $diff $releases 18e-9 0.1
} -result {15 7 3}

test burst_cycles-1.5 {releases from the run pin of a written table} -body {
    set run [sample $times {
        expr {[run_pin $t 1e-9 5.5e-9] + [run_pin $t 7e-9 11.5e-9]
            + [run_pin $t 13e-9 17.5e-9]}
    }]
    set diff [bursts $times 0.040 0.0]
    set tank_p [lmap value $diff {expr {0.9 + 0.5 * $value}}]
    set tank_n [lmap value $diff {expr {0.9 - 0.5 * $value}}]
    set path [write_table measure_bursts.txt {time v(tank_p) v(tank_n) v(run)} \
        [list $times $tank_p $tank_n $run]]
    set table [measure::read_table $path]
    set time [measure::column $table time]
    set found [measure::edges $time [measure::column $table v(run)] 0.6 rise]
    list [lmap release $found {format %.3e $release}] \
        [measure::burst_cycles $time \
            [measure::difference $table v(tank_p) v(tank_n)] $found 18e-9]
} -cleanup {
    removeFile measure_bursts.txt
} -result {{1.000e-09 7.000e-09 1.300e-08} {16 8 4}}

test burst_cycles-2.1 {no release fails} -body {
    measure::burst_cycles $times [bursts $times 0.04 0.0] {} 18e-9
} -returnCodes error -result {burst_cycles: releases is empty}

test burst_cycles-2.2 {end before the last release fails} -body {
    measure::burst_cycles $times [bursts $times 0.04 0.0] $releases 12e-9
} -returnCodes error -result {burst_cycles: end time 12e-9 is not after the last release 13e-9}

test burst_cycles-2.3 {end after the data fails} -body {
    measure::burst_cycles $times [bursts $times 0.04 0.0] $releases 20e-9
} -returnCodes error -match glob -result {burst_cycles: end time 20e-9 lies after the data*}

test burst_cycles-2.4 {releases out of order fail} -body {
    measure::burst_cycles $times [bursts $times 0.04 0.0] {7e-9 1e-9} 18e-9
} -returnCodes error -result {burst_cycles: releases do not increase at 1e-9}

test cycle_errors-1.1 {one N for every burst} -body {
    measure::cycle_errors {16 17 14} 16
} -result 3

test cycle_errors-1.2 {one N per burst} -body {
    list [measure::cycle_errors {16 8 4} {16 8 4}] \
        [measure::cycle_errors {16 9 4} {16 8 4}] \
        [measure::cycle_errors {4 8 16} {16 8 4}]
} -result {0 1 24}

test cycle_errors-2.1 {no bursts fail} -body {
    measure::cycle_errors {} 16
} -returnCodes error -result {cycle_errors: no bursts}

test cycle_errors-2.2 {expected list of the wrong length fails} -body {
    measure::cycle_errors {16 8 4} {16 8}
} -returnCodes error -result {cycle_errors: 2 expected counts for 3 bursts}

test cycle_errors-2.3 {non-integer count fails} -body {
    measure::cycle_errors {16 8.5} 16
} -returnCodes error -result {cycle_errors: counts holds '8.5', which is not a count}

test pulse_errors-1.1 {all pulses right} -body {
    measure::pulse_errors {16 16 8} {16 16 8}
} -result 0

test pulse_errors-1.2 {missing, extra and wrong pulses} -body {
    list [measure::pulse_errors {16 16} {16 16 16}] \
        [measure::pulse_errors {16 16 16 16} {16 16 16}] \
        [measure::pulse_errors {16 15 16} {16 16 16}] \
        [measure::pulse_errors {15 16} {16 16 16}] \
        [measure::pulse_errors {} {16 16}]
} -result {1 1 1 2 2}

test pulse_errors-2.1 {nothing requested fails} -body {
    measure::pulse_errors {16} {}
} -returnCodes error -result {pulse_errors: no pulses requested}

test pulse_errors-2.2 {garbled count fails} -body {
    measure::pulse_errors {16 x} {16 16}
} -returnCodes error -result {pulse_errors: counts holds 'x', which is not a count}

# ----------------------------------------------------------------------------
# mean_period, frequency, start_phase
# ----------------------------------------------------------------------------

test mean_period-1.1 {even spacing} -body {
    format %.4e [measure::mean_period {1.0e-9 1.25e-9 1.5e-9 1.75e-9}]
} -result 2.5000e-10

test mean_period-2.1 {one crossing fails} -body {
    measure::mean_period {1e-9}
} -returnCodes error -result {mean_period: need at least 2 crossings, got 1}

test mean_period-2.2 {falling crossing times fail} -body {
    measure::mean_period {2e-9 1e-9}
} -returnCodes error -result {mean_period: crossing times do not increase}

set times [grid 0 12e-9 2e-12]

test frequency-1.1 {4 GHz sine gives 4.000 GHz} -body {
    set wave [sample $times {expr {0.4 * sin(2.0 * $::pi * 4e9 * $t + 0.3)}}]
    near [measure::frequency $times $wave 1e-9] 4e9 1e-3
} -result ok

test frequency-1.2 {3.25 GHz sine gives 3.25 GHz} -body {
    set wave [sample $times {expr {0.4 * sin(2.0 * $::pi * 3.25e9 * $t)}}]
    near [measure::frequency $times $wave 1e-9] 3.25e9 1e-3
} -result ok

test frequency-2.1 {fewer than 32 periods fail} -body {
    set wave [sample $times {expr {0.4 * sin(2.0 * $::pi * 4e9 * $t)}}]
    measure::frequency $times $wave 4.1e-9
} -returnCodes error -result {frequency: 30 periods after 4.1e-9, at least 32 are needed}

test frequency-2.2 {a flat signal fails} -body {
    measure::frequency $times [lrepeat [llength $times] 0.0] 0 2
} -returnCodes error -result {frequency: 0 periods after 0, at least 2 are needed}

test frequency-2.3 {a period count that is not a number fails} -body {
    measure::frequency $times [lrepeat [llength $times] 0.0] 0 many
} -returnCodes error -result {frequency: 'many' is not a number of periods}

set times [grid 0 3e-9 1e-12]

test start_phase-1.1 {burst kicked at release starts at 180 degrees} -body {
    set wave [sample $times {tank $t 1e-9 8 4e9 0.3 0.3 1.0 0.0}]
    format %.2f [measure::start_phase $times $wave 1e-9 250e-12]
} -result 180.00

test start_phase-1.2 {burst starting 20 ps late} -body {
    set wave [sample $times {tank $t 1.02e-9 8 4e9 0.3 0.3 1.0 0.0}]
    format %.2f [measure::start_phase $times $wave 1e-9 250e-12]
} -result 208.80

test start_phase-1.3 {an excursion left armed before the release does not count} -body {
    # 30 mV low before the release at 0.5 ns, 1 mV low across it, a 4 mV
    # blip at 0.52 ns, then a kicked burst whose first rising crossing is at
    # 0.7 ns.
    lassign [leftover_signal {$t < 600e-12 ? 0.0
        : -0.1 * sin(2 * 3.14159265358979 * ($t - 600e-12) / 200e-12)}] \
        step_times step_values
    format %.1f [measure::start_phase $step_times $step_values 500e-12 200e-12]
} -result 360.0

test start_phase-2.1 {no crossing after release fails} -body {
    set wave [sample $times {tank $t 1e-9 4 4e9 0.3 0.3 1.0 0.0}]
    measure::start_phase $times $wave 2.5e-9 250e-12
} -returnCodes error -result {start_phase: no rising crossing after release at 2.5e-9}

test start_phase-2.2 {zero period fails} -body {
    measure::start_phase $times [lrepeat [llength $times] 0.0] 1e-9 0
} -returnCodes error -result {start_phase: period 0 is not positive}

# ----------------------------------------------------------------------------
# t80
# ----------------------------------------------------------------------------

# Envelope a (1 - exp(-t / tau)) over a 16-cycle burst of duration d. Its
# mean over the last half is m = a (1 - (2 tau / d)(exp(-d / 2 tau) -
# exp(-d / tau))), and it reaches 0.8 m at -tau ln(1 - 0.8 m / a).
proc t80_expected {tau duration} {
    set mean [expr {1.0 - 2.0 * $tau / $duration
        * (exp(-$duration / (2.0 * $tau)) - exp(-$duration / $tau))}]
    return [expr {-$tau * log(1.0 - 0.8 * $mean)}]
}

proc rising_burst {times release tau} {
    set stop [expr {$release + 4e-9}]
    set values {}
    foreach t $times {
        if {$t < $release || $t > $stop} {
            lappend values 0.0
        } else {
            lappend values [expr {-0.6 * (1.0 - exp(-($t - $release) / $tau))
                * sin(2.0 * $::pi * 4e9 * ($t - $release))}]
        }
    }
    return $values
}

set times [grid 0 6e-9 1e-12]

test t80-1.1 {envelope with a 0.3 ns time constant} -body {
    set wave [rising_burst $times 1e-9 0.3e-9]
    near [measure::t80 $times $wave 1e-9 5e-9] [t80_expected 0.3e-9 4e-9] 0.02
} -result ok

test t80-1.2 {envelope with a 0.5 ns time constant} -body {
    set wave [rising_burst $times 1e-9 0.5e-9]
    near [measure::t80 $times $wave 1e-9 5e-9] [t80_expected 0.5e-9 4e-9] 0.02
} -result ok

test t80-2.1 {window outside the data fails} -body {
    measure::t80 $times [rising_burst $times 1e-9 0.3e-9] 1e-9 7e-9
} -returnCodes error -match glob -result {t80: window 1e-9 to 7e-9 lies outside the data*}

test t80-2.2 {a flat tank fails} -body {
    measure::t80 $times [lrepeat [llength $times] 0.0] 1e-9 5e-9
} -returnCodes error -match glob -result {t80: only 0 half cycles in the last half*}

test t80-2.3 {negative hysteresis fails} -body {
    measure::t80 $times [rising_burst $times 1e-9 0.3e-9] 1e-9 5e-9 -0.005
} -returnCodes error -result {t80: hysteresis -0.005 is negative}

# ----------------------------------------------------------------------------
# ringdown_periods
# ----------------------------------------------------------------------------

# A 4 GHz burst of 0.25 V cut at its crest at 4.5625 ns, then decaying as
# exp(-t / 50 ps). It falls below 10% at 50 ps ln 10 = 115.13 ps after the
# cut, which is 0.46052 periods.
proc cut_burst {times tau} {
    set cut 4.5625e-9
    set values {}
    foreach t $times {
        if {$t < 1e-9} {
            lappend values 0.0
        } elseif {$t <= $cut} {
            lappend values [expr {0.25 * sin(2.0 * $::pi * 4e9 * ($t - 1e-9))}]
        } else {
            lappend values [expr {0.25 * exp(-($t - $cut) / $tau)}]
        }
    }
    return $values
}

set times [concat [grid 0 4.5625e-9 1e-12] [lrange [grid 4.5625e-9 5.5e-9 1e-12] 1 end]]

test ringdown_periods-1.1 {shunt at the cut, period from the crossings} -body {
    set vant [cut_burst $times 50e-12]
    near [measure::ringdown_periods $times $vant 4.5625e-9 1e-9] 0.46052 0.002
} -result ok

test ringdown_periods-1.2 {shunt 20 ps before the cut} -body {
    set vant [cut_burst $times 50e-12]
    near [measure::ringdown_periods $times $vant 4.5425e-9 1e-9] 0.54052 0.002
} -result ok

test ringdown_periods-1.3 {period given explicitly} -body {
    set vant [cut_burst $times 50e-12]
    near [measure::ringdown_periods $times $vant 4.5625e-9 1e-9 125e-12] 0.92103 0.002
} -result ok

test ringdown_periods-1.4 {negative antenna polarity} -body {
    set vant [lmap value [cut_burst $times 50e-12] {expr {-$value}}]
    near [measure::ringdown_periods $times $vant 4.5625e-9 1e-9] 0.46052 0.002
} -result ok

test ringdown_periods-2.1 {an antenna that never settles fails} -body {
    set vant [cut_burst $times 1e-9]
    measure::ringdown_periods $times $vant 4.5625e-9 1e-9
} -returnCodes error -match glob -result {ringdown_periods: antenna is still at * above 10% of its peak*}

test ringdown_periods-2.2 {shunt before the burst fails} -body {
    measure::ringdown_periods $times [cut_burst $times 50e-12] 0.5e-9 1e-9
} -returnCodes error -result {ringdown_periods: shunt at 0.5e-9 lies outside the burst (1e-9 to 5.5e-9)}

test ringdown_periods-2.3 {a burst without two crossings fails} -body {
    measure::ringdown_periods $times [cut_burst $times 50e-12] 1.1e-9 1e-9
} -returnCodes error -result {mean_period: need at least 2 crossings, got 0}

# ----------------------------------------------------------------------------
# peak_abs, average_power
# ----------------------------------------------------------------------------

set times {0 1e-9 2e-9 3e-9 4e-9 5e-9}

test peak_abs-1.1 {a negative peak counts by its size} -body {
    measure::peak_abs $times {0.1 0.3 -0.5 0.2 0.9 0.0} 0 3e-9
} -result 0.5

test peak_abs-1.2 {the window excludes the larger value after it} -body {
    measure::peak_abs $times {0.1 0.3 -0.5 0.2 0.9 0.0} 2.5e-9 3.5e-9
} -result 0.2

test peak_abs-2.1 {window without a sample fails} -body {
    measure::peak_abs $times {0.1 0.3 -0.5 0.2 0.9 0.0} 2.2e-9 2.8e-9
} -returnCodes error -result {peak_abs: no sample between 2.2e-9 and 2.8e-9}

test peak_abs-2.2 {reversed window fails} -body {
    measure::peak_abs $times {0.1 0.3 -0.5 0.2 0.9 0.0} 3e-9 1e-9
} -returnCodes error -result {peak_abs: window 3e-9 to 1e-9 is empty}

set times [grid 0 10e-9 5e-12]
set rail [lrepeat [llength $times] 1.2]

test average_power-1.1 {2 mA from 1.2 V is exactly 2.4 mW} -body {
    set current [lrepeat [llength $times] 2e-3]
    near [measure::average_power $times [list $current] [list $rail] 1.3e-9 7.7e-9] \
        [expr {1.2 * 2e-3}] 1e-12
} -result ok

test average_power-1.2 {two supplies add} -body {
    set analog [lrepeat [llength $times] 1e-3]
    set digital [lrepeat [llength $times] 3e-3]
    format %.6e [measure::average_power $times [list $analog $digital] \
        [list $rail $rail] 0 10e-9]
} -result 4.800000e-03

test average_power-1.3 {current out of the circuit counts negative} -body {
    set current [lrepeat [llength $times] -2e-3]
    format %.6e [measure::average_power $times [list $current] [list $rail] 0 10e-9]
} -result -2.400000e-03

test average_power-1.4 {10 mA for 1 ns in 10 ns} -body {
    set edges {0 2e-9 2.1e-9 3e-9 3.1e-9 10e-9}
    set current {0 0 10e-3 10e-3 0 0}
    format %.6e [measure::average_power $edges [list $current] \
        [list [lrepeat 6 1.2]] 0 10e-9]
} -result 1.200000e-03

test average_power-2.1 {a current without its voltage fails} -body {
    set current [lrepeat [llength $times] 2e-3]
    measure::average_power $times [list $current $current] [list $rail] 0 1e-9
} -returnCodes error -result {average_power: 2 currents for 1 voltages}

test average_power-2.2 {window beyond the data fails} -body {
    set current [lrepeat [llength $times] 2e-3]
    measure::average_power $times [list $current] [list $rail] 0 11e-9
} -returnCodes error -match glob -result {average_power: window 0 to 11e-9 lies outside the data*}

test average_power-2.3 {a short current vector fails} -body {
    measure::average_power $times [list {1e-3 1e-3}] [list $rail] 0 1e-9
} -returnCodes error -match glob -result {average_power: 2 values for * times}

# ----------------------------------------------------------------------------
# noise_spread_deg
# ----------------------------------------------------------------------------

test noise_spread_deg-1.1 {100 uV at 0.3 V and 4 GHz, 27 C, five pulses} -body {
    near [measure::noise_spread_deg 100e-6 0.3 250e-12 27] 0.059356 0.002
} -result ok

test noise_spread_deg-1.2 {twice the amplitude halves the spread} -body {
    near [measure::noise_spread_deg 100e-6 0.6 250e-12 27] 0.029678 0.002
} -result ok

test noise_spread_deg-1.3 {a hotter inductor adds to the spread} -body {
    near [measure::noise_spread_deg 100e-6 0.3 250e-12 85] 0.061827 0.002
} -result ok

test noise_spread_deg-2.1 {a negative noise fails} -body {
    measure::noise_spread_deg -1e-6 0.3 250e-12 27
} -returnCodes error -result {noise_spread_deg: noise -1e-6 is not positive}

test noise_spread_deg-2.2 {garbled noise fails} -body {
    measure::noise_spread_deg nan 0.3 250e-12 27
} -returnCodes error -match glob -result {noise_spread_deg:*}

test noise_spread_deg-2.3 {a pulse count without a range factor fails} -body {
    measure::noise_spread_deg 100e-6 0.3 250e-12 27 3e-9 7
} -returnCodes error -result {noise_spread_deg: no range factor for 7 pulses}

# ----------------------------------------------------------------------------
# spread, worst_max, worst_min
# ----------------------------------------------------------------------------

test spread-1.1 {largest minus smallest in both orders} -body {
    list [measure::spread {1.5 4.0 2.0}] [measure::spread {4.0 1.5 2.0}]
} -result {2.5 2.5}

test spread-2.1 {one value fails} -body {
    measure::spread {3.0}
} -returnCodes error -result {spread: need at least 2 values, got 1}

test spread-2.2 {a non-number fails} -body {
    measure::spread {3.0 NaN}
} -returnCodes error -result {spread: values holds 'NaN', which is not a number}

test worst_max-1.1 {largest with its index in both orders} -body {
    list [measure::worst_max {1.0 5.0 3.0}] [measure::worst_max {5.0 1.0 3.0}] \
        [measure::worst_max {-3.0 -1.0}]
} -result {{5.0 1} {5.0 0} {-1.0 1}}

test worst_min-1.1 {smallest with its index in both orders} -body {
    list [measure::worst_min {3.0 -2.0 7.0}] [measure::worst_min {-2.0 3.0 7.0}] \
        [measure::worst_min {7.0 3.0}]
} -result {{-2.0 1} {-2.0 0} {3.0 1}}

test worst_max-2.1 {empty list fails} -body {
    measure::worst_max {}
} -returnCodes error -result {worst_max: values is empty}

test worst_max-2.2 {a field of legal characters that is no number fails} -body {
    measure::worst_max {1.0 1-2}
} -returnCodes error -result {worst_max: values holds '1-2', which is not a number}

test worst_min-2.1 {a non-number fails} -body {
    measure::worst_min {1.0 low}
} -returnCodes error -result {worst_min: values holds 'low', which is not a number}

# ----------------------------------------------------------------------------
# first_after, between
# ----------------------------------------------------------------------------

test first_after-1.1 {first event after a time, in both orders of search} -body {
    list [measure::first_after {1e-9 3e-9 5e-9} 2e-9] \
        [measure::first_after {1e-9 3e-9 5e-9} 3e-9 6e-9]
} -result {3e-9 5e-9}

test first_after-2.1 {no event in the window fails} -body {
    measure::first_after {1e-9 3e-9} 1e-9 2e-9
} -returnCodes error -result {first_after: no event between 1e-9 and 2e-9}

test between-1.1 {window keeps its start and drops its end} -body {
    measure::between {1 2 3 4} 2 4
} -result {2 3}

test between-2.1 {garbled window fails} -body {
    measure::between {1 2} x 4
} -returnCodes error -match glob -result {between: *}

cleanupTests
