# ----------------------------------------------------------------------------
# test_pulse_spectrum.tcl   tests of the pulse-train line spectrum
# ----------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set ::argv0 [file join $here test_pulse_spectrum.tcl]
source [file join $here .. tools pulse_spectrum.tcl]
set cases [file join $here cases]
set pi [expr {acos(-1)}]

# ----------------------------------------------------------------------------
# Signal helpers
# ----------------------------------------------------------------------------

# Windows of a train of identical bursts of n cycles at f, 0.25 V peak,
# rectangular envelope, the first starting at 10 ns. Each window reaches
# 0.2 ns beyond its burst on the 5 ps grid.
proc train {pulses period n f} {
    set step 5e-12
    set length [expr {$n / $f}]
    set count [expr {int(round(($length + 0.4e-9) / $step)) + 1}]
    set windows {}
    for {set pulse 0} {$pulse < $pulses} {incr pulse} {
        set burst [expr {10e-9 + $pulse * $period}]
        set start [expr {$burst - 0.2e-9}]
        set samples {}
        for {set k 0} {$k < $count} {incr k} {
            set u [expr {$start + $k * $step - $burst}]
            if {$u < 0 || $u > $length} {
                lappend samples 0.0
            } else {
                lappend samples [expr {0.25 * sin(2.0 * $::pi * $f * $u)}]
            }
        }
        lappend windows [list $start $step $samples]
    }
    return $windows
}

# The same train as a record file with its testbench log
proc write_train {name pulses period n f} {
    set windows [train $pulses $period $n $f]
    set lines [list "time v(ant_p,ant_n)"]
    set total 0
    foreach window $windows {
        lassign $window start step samples
        set k 0
        foreach value $samples {
            lappend lines [format "%.12e %.9e" [expr {$start + $k * $step}] $value]
            incr k
            incr total
        }
    }
    set record [makeFile [join $lines \n] $name.txt]
    set log [makeFile [join [list "cap = 20" "carrier_hz = $f" "cycles = $n" \
        "bias_code = 2" "pulses = $pulses" "period_s = $period" "sample_s = 5e-12" \
        "samples = $total"] \n] $name.log]
    return [list $record $log]
}

# Line list of a sinc lobe at 4 GHz with nulls at 3.75 and 4.25 GHz on a
# 10 MHz grid. From 0.2 to 0.3 GHz off the centre each side is raised by
# its own floor, so its nearest minimum is shallower than the exact nulls
# further out.
proc lobe_lines {floor_low floor_high} {
    set lines {}
    for {set k 340} {$k <= 460} {incr k} {
        set f [expr {$k * 1e7}]
        set x [expr {$::pi * ($f - 4e9) / 0.25e9}]
        set level [expr {$x == 0 ? 1.0 : abs(sin($x) / $x)}]
        if {abs($f - 4e9) > 0.2e9 && abs($f - 4e9) < 0.3e9} {
            set level [expr {$level + ($f < 4e9 ? $floor_low : $floor_high)}]
        }
        lappend lines $f $level
    }
    return $lines
}

set rst_out [file join [temporaryDirectory] pulse_out.rst]
set png_out [file join [temporaryDirectory] pulse_out.png]

# Settings of the two-window case with one line changed
proc settings_with {name from to} {
    set channel [open [file join $::cases pulse_train_two_stdout.txt]]
    set text [read $channel]
    close $channel
    return [makeFile [string map [list $from $to] $text] $name]
}

proc near {value expected relative} {
    if {abs($value - $expected) <= $relative * abs($expected)} {
        return ok
    }
    return "$value, expected $expected"
}

# ----------------------------------------------------------------------------
# Window transform
# ----------------------------------------------------------------------------

test window_transform-1.1 {a steady tone reads half its amplitude times its length} -body {
    set samples {}
    for {set k 0} {$k < 800} {incr k} {
        lappend samples [expr {0.2 * cos(2.0 * $::pi * 5e9 * $k * 5e-12)}]
    }
    lassign [pulse_spectrum::window_transform [list 0.0 5e-12 $samples] 5e9] re im
    near [expr {hypot($re, $im)}] [expr {0.1 * 800 * 5e-12}] 0.01
} -result ok

test window_transform-1.2 {both parts match a direct sum from the absolute start} -body {
    set start 3.2e-6
    set samples {}
    for {set k 0} {$k < 300} {incr k} {
        lappend samples [expr {sin(0.37 * $k) + 0.2 * $k / 300.0}]
    }
    set f 3.1e9
    set re 0.0
    set im 0.0
    set k 0
    foreach x $samples {
        set angle [expr {-2.0 * $::pi * $f * ($start + $k * 5e-12)}]
        set re [expr {$re + $x * cos($angle) * 5e-12}]
        set im [expr {$im + $x * sin($angle) * 5e-12}]
        incr k
    }
    lassign [pulse_spectrum::window_transform [list $start 5e-12 $samples] $f] got_re got_im
    list [near $got_re $re 1e-6] [near $got_im $im 1e-6]
} -result {ok ok}

test magnitude-1.1 {a line of a train of four is four times one window} -body {
    set windows [train 4 100e-9 16 4e9]
    near [pulse_spectrum::magnitude $windows 4e9] \
        [expr {4.0 * [pulse_spectrum::magnitude [lrange $windows 0 0] 4e9]}] 1e-6
} -result ok

test magnitude-1.2 {half-way between lines the train cancels} -body {
    set windows [train 4 100e-9 16 4e9]
    expr {[pulse_spectrum::magnitude $windows 4.005e9]
        < 1e-3 * [pulse_spectrum::magnitude $windows 4.0e9]}
} -result 1

# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

# Figures of four N = 16 bursts at 4 GHz every 100 ns, worked out once
proc figures_16 {} {
    if {![info exists ::figures_16]} {
        set ::figures_16 [pulse_spectrum::figures [train 4 100e-9 16 4e9] 100e-9]
    }
    return $::figures_16
}

test figures-1.1 {16 cycles at 4 GHz every 100 ns: line, lobe and spacing} -body {
    set figures_16 [figures_16]
    list [near [dict get $figures_16 peak_hz] 4.0e9 1e-4] \
        [near [dict get $figures_16 width_hz] 0.5e9 0.005] \
        [near [dict get $figures_16 low_hz] 3.75e9 0.001] \
        [near [dict get $figures_16 high_hz] 4.25e9 0.001] \
        [near [dict get $figures_16 spacing_hz] 10e6 0.005]
} -result {ok ok ok ok ok}

test figures-1.2 {401 lines from 2 to 6 GHz, most power in the lobe} -body {
    set figures_16 [figures_16]
    set lines [dict get $figures_16 lines]
    list [expr {[llength $lines] / 2}] [lindex $lines 0] [lindex $lines end-1] \
        [expr {[dict get $figures_16 lobe_pct] > 85 && [dict get $figures_16 lobe_pct] < 99}]
} -result {401 2000000000.0 6000000000.0 1}

test figures-1.3 {8 cycles every 200 ns double the lobe and halve the spacing} -body {
    set figures [pulse_spectrum::figures [train 3 200e-9 8 4e9] 200e-9]
    list [near [dict get $figures width_hz] 1.0e9 0.005] \
        [near [dict get $figures spacing_hz] 5e6 0.005]
} -result {ok ok}

# ----------------------------------------------------------------------------
# Lobe and lines, in both orders
# ----------------------------------------------------------------------------

test main_lobe-1.1 {shallower minimum above the lobe} -body {
    set lobe [pulse_spectrum::main_lobe [lobe_lines 0.01 0.05]]
    list [near [dict get $lobe low_hz] 3.75e9 0.001] \
        [near [dict get $lobe high_hz] 4.25e9 0.001] [dict get $lobe peak_hz]
} -result {ok ok 4000000000.0}

test main_lobe-1.2 {shallower minimum below the lobe} -body {
    set lobe [pulse_spectrum::main_lobe [lobe_lines 0.05 0.01]]
    list [near [dict get $lobe low_hz] 3.75e9 0.001] \
        [near [dict get $lobe high_hz] 4.25e9 0.001] [dict get $lobe peak_hz]
} -result {ok ok 4000000000.0}

test main_lobe-1.3 {nulls between lines are placed by the slopes} -body {
    set lines {}
    foreach f {1e9 2e9 3e9 4e9 5e9 6e9 7e9 8e9 9e9} {
        lappend lines $f [expr {min(abs($f - 2.3e9), abs($f - 7.6e9))}]
    }
    set lobe [pulse_spectrum::main_lobe $lines]
    list [near [dict get $lobe low_hz] 2.3e9 1e-9] [near [dict get $lobe high_hz] 7.6e9 1e-9]
} -result {ok ok}

test main_lobe-2.1 {a peak at the end of the band leaves no minimum} -body {
    pulse_spectrum::main_lobe {1e9 1.0 2e9 2.0 3e9 3.0}
} -returnCodes error -match glob -result {main_lobe: no minimum of the lines on each side*}

test strongest-1.1 {the larger of two lines, first or last} -body {
    list [pulse_spectrum::strongest {1e9 0.2 2e9 0.1 3e9 0.5 4e9 0.3}] \
        [pulse_spectrum::strongest {1e9 0.3 2e9 0.5 3e9 0.1 4e9 0.2}]
} -result {{3e9 2} {2e9 1}}

test strongest-2.1 {lines that are all zero fail} -body {
    pulse_spectrum::strongest {1e9 0.0 2e9 0.0}
} -returnCodes error -result {strongest: every line is zero}

test line_spacing-1.1 {side lobes between the lines are not lines} -body {
    set sweep {}
    for {set k 0} {$k <= 40} {incr k} {
        set level [expr {$k % 10 == 0 ? 1.0 : ($k % 10 == 4 ? 0.27 : 0.05)}]
        lappend sweep [expr {4e9 + $k * 1e6}] $level
    }
    pulse_spectrum::line_spacing $sweep
} -result 10000000.0

test line_spacing-2.1 {a sweep without lines fails} -body {
    pulse_spectrum::line_spacing {1e9 1.0 2e9 0.5 3e9 0.2 4e9 0.1}
} -returnCodes error -match glob -result {line_spacing: 0 lines found*}

test lobe_power-1.1 {share of the line power inside the lobe} -body {
    format %.4f [pulse_spectrum::lobe_power {1e9 1 2e9 3 3e9 2 4e9 1} 2e9 3e9]
} -result 86.6667

test grid-1.1 {an empty band fails} -body {
    pulse_spectrum::grid 6e9 2e9 1e7
} -returnCodes error -result {grid: band 6e9 to 2e9 Hz at 1e7 Hz is empty}

# ----------------------------------------------------------------------------
# Record files
# ----------------------------------------------------------------------------

test read_windows-1.1 {two windows, split at the gap} -body {
    set windows [pulse_spectrum::read_windows [file join $cases pulse_train_two.txt]]
    lmap window $windows {
        lassign $window start step samples
        list $start [format %.3e $step] [llength $samples]
    }
} -result {{1.000000000000e-07 5.000e-12 5} {2.000000000000e-07 5.000e-12 6}}

test read_windows-2.1 {a window that starts away from zero fails} -body {
    pulse_spectrum::read_windows [file join $cases pulse_train_edge_start.txt]
} -returnCodes error -match glob -result {read_windows: the window at 1.0*e-07 s *0.005 V at an edge*}

test read_windows-2.2 {a window that ends away from zero fails} -body {
    pulse_spectrum::read_windows [file join $cases pulse_train_edge_end.txt]
} -returnCodes error -match glob -result {read_windows: the window at 2.0*e-07 s *0.0015 V at an edge*}

test read_windows-2.3 {an empty file fails} -body {
    pulse_spectrum::read_windows [file join $cases pulse_train_bad_empty.txt]
} -returnCodes error -match glob -result {read_table: *pulse_train_bad_empty.txt is empty}

test read_windows-2.4 {a garbled number fails} -body {
    pulse_spectrum::read_windows [file join $cases pulse_train_bad_garbled.txt]
} -returnCodes error -match glob -result {read_table: * line 9 holds '1.000000000e-01x', which is not*}

test read_windows-2.5 {a missing file fails} -body {
    pulse_spectrum::read_windows [file join $cases pulse_train_absent.txt]
} -returnCodes error -match glob -result {read_table: no vector file *pulse_train_absent.txt}

test read_windows-2.6 {an uneven step inside a window fails} -body {
    pulse_spectrum::read_windows [file join $cases pulse_train_bad_step.txt]
} -returnCodes error -match glob -result {read_windows: * steps by *}

test read_log-1.1 {a log without the sample count fails} -setup {
    set path [settings_with pulse_log_1.log "samples = 11" ""]
} -body {
    pulse_spectrum::read_log $path
} -cleanup {
    removeFile pulse_log_1.log
} -returnCodes error -match glob -result {read_log: * gives no samples}

test read_log-1.2 {a garbled value fails} -setup {
    set path [makeFile "cap = 20\ncarrier_hz = 4e9x\ncycles = 16" pulse_log_2.log]
} -body {
    pulse_spectrum::read_log $path
} -cleanup {
    removeFile pulse_log_2.log
} -returnCodes error -match glob -result {read_log: carrier_hz '4e9x' in * is not a number}

# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

test main-1.1 {the command writes the record and the plot} -setup {
    lassign [write_train pulse_main 3 100e-9 16 4e9] record log
    set rst [file join [temporaryDirectory] pulse_main.rst]
    set png [file join [temporaryDirectory] pulse_main.png]
} -body {
    set text [exec tclsh [file join $here .. tools pulse_spectrum.tcl] $record $log $rst $png]
    regexp -line {^width_hz = (\S+)$} $text -> width
    set channel [open $rst]
    set document [read $channel]
    close $channel
    list [near $width 0.5e9 0.005] [file size $png] \
        [string match "..\n   Generated by tools/pulse_spectrum.tcl*" $document] \
        [regexp {Main-lobe width\n     - 0\.500} $document]
} -cleanup {
    file delete $rst $png
    removeFile pulse_main.txt
    removeFile pulse_main.log
} -match glob -result {ok [1-9]* 1 1}

test main-2.1 {a record with fewer windows than pulses fails} -setup {
    set log [settings_with pulse_three.log "pulses = 2" "pulses = 3"]
} -body {
    pulse_spectrum::main [list [file join $cases pulse_train_two.txt] $log $rst_out $png_out]
} -cleanup {
    removeFile pulse_three.log
} -returnCodes error -match glob -result {* holds 2 windows for 3 pulses}

test main-2.2 {a record cut short of the samples written fails} -setup {
    set log [settings_with pulse_cut.log "samples = 11" "samples = 12"]
} -body {
    pulse_spectrum::main [list [file join $cases pulse_train_two.txt] $log $rst_out $png_out]
} -cleanup {
    removeFile pulse_cut.log
} -returnCodes error -match glob -result {* holds 11 samples, the testbench wrote 12}

test main-2.3 {the command fails on a garbled record} -body {
    exec tclsh [file join $here .. tools pulse_spectrum.tcl] \
        [file join $cases pulse_train_bad_garbled.txt] \
        [file join $cases pulse_train_two_stdout.txt] $rst_out $png_out
} -returnCodes error -match glob -result {*not a number*}

cleanupTests
