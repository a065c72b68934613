# ----------------------------------------------------------------------------
# spectrum.tcl   burst spectrum and main-lobe width by direct DFT
# ----------------------------------------------------------------------------

package require Tcl 8.6
package provide spectrum 1.0

source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval spectrum {
    namespace export record uniform magnitude sweep main_lobe write

    # The record is resampled at 5 ps, which puts the carrier's third
    # harmonic far below the 100 GHz fold, and the lobe search starts on a
    # 10 MHz grid, a twentieth of the narrowest half lobe in the band.
    variable step_s       5e-12
    variable grid_hz      10e6
    variable band_low_hz  1e9
    variable band_high_hz 8e9
}

# ----------------------------------------------------------------------------
# Record
# ----------------------------------------------------------------------------

# record path column_p column_n ?t_from? ?t_to? -> {times diff}, the
# difference of two columns of a vector file inside the window
proc spectrum::record {path column_p column_n {t_from {}} {t_to {}}} {
    set table [measure::read_table $path]
    set times [measure::column $table time]
    set diff [measure::difference $table $column_p $column_n]
    measure::check_vectors record $times $diff
    if {$t_from eq ""} {
        set t_from [lindex $times 0]
    }
    if {$t_to eq ""} {
        set t_to [lindex $times end]
    }
    measure::check_window record $times $t_from $t_to
    lassign [measure::slice $times $diff $t_from $t_to] times diff
    return [list $times $diff]
}

# uniform times values step -> samples at t0, t0 + step, ... by linear
# interpolation
proc spectrum::uniform {times values step} {
    measure::check_vectors uniform $times $values
    measure::check_numbers uniform step [list $step]
    if {$step <= 0} {
        error "uniform: step $step is not positive"
    }
    set start [lindex $times 0]
    set count [expr {int(([lindex $times end] - $start) / $step) + 1}]
    set samples {}
    set index 0
    set limit [expr {[llength $times] - 2}]
    for {set k 0} {$k < $count} {incr k} {
        set t [expr {$start + $k * $step}]
        while {$index < $limit && [lindex $times $index+1] < $t} {
            incr index
        }
        set t0 [lindex $times $index]
        set t1 [lindex $times $index+1]
        set v0 [lindex $values $index]
        set v1 [lindex $values $index+1]
        lappend samples [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
    }
    return $samples
}

# ----------------------------------------------------------------------------
# Spectrum
# ----------------------------------------------------------------------------

# magnitude samples step frequency -> |X(f)| in V s, the DFT sum times the
# step, with the phasor turned by one step at a time
proc spectrum::magnitude {samples step frequency} {
    set angle [expr {-2.0 * acos(-1) * $frequency * $step}]
    set turn_re [expr {cos($angle)}]
    set turn_im [expr {sin($angle)}]
    set phasor_re 1.0
    set phasor_im 0.0
    set sum_re 0.0
    set sum_im 0.0
    foreach x $samples {
        set sum_re [expr {$sum_re + $x * $phasor_re}]
        set sum_im [expr {$sum_im + $x * $phasor_im}]
        set next [expr {$phasor_re * $turn_re - $phasor_im * $turn_im}]
        set phasor_im [expr {$phasor_re * $turn_im + $phasor_im * $turn_re}]
        set phasor_re $next
    }
    return [expr {hypot($sum_re, $sum_im) * $step}]
}

# sweep samples step f_from f_to spacing -> flat list of frequency and
# magnitude
proc spectrum::sweep {samples step f_from f_to spacing} {
    measure::check_numbers sweep band [list $f_from $f_to $spacing]
    if {$spacing <= 0 || $f_from < 0 || $f_to <= $f_from} {
        error "sweep: band $f_from to $f_to Hz at $spacing Hz is empty"
    }
    set count [expr {int(($f_to - $f_from) / $spacing + 0.5)}]
    set result {}
    for {set k 0} {$k <= $count} {incr k} {
        set frequency [expr {$f_from + $k * $spacing}]
        lappend result $frequency [magnitude $samples $step $frequency]
    }
    return $result
}

# Golden-section search for the least magnitude between low and high
proc spectrum::minimum {samples step low high} {
    set ratio [expr {(sqrt(5.0) - 1.0) / 2.0}]
    set a [expr {$high - $ratio * ($high - $low)}]
    set b [expr {$low + $ratio * ($high - $low)}]
    set value_a [magnitude $samples $step $a]
    set value_b [magnitude $samples $step $b]
    while {$high - $low > 1e4} {
        if {$value_a < $value_b} {
            set high $b
            set b $a
            set value_b $value_a
            set a [expr {$high - $ratio * ($high - $low)}]
            set value_a [magnitude $samples $step $a]
        } else {
            set low $a
            set a $b
            set value_a $value_b
            set b [expr {$low + $ratio * ($high - $low)}]
            set value_b [magnitude $samples $step $b]
        }
    }
    return [expr {0.5 * ($low + $high)}]
}

# main_lobe times values ?f_from? ?f_to? -> dict of peak_hz, low_hz,
# high_hz, width_hz and the sweep, for the highest peak inside the band
proc spectrum::main_lobe {times values {f_from {}} {f_to {}}} {
    variable step_s
    variable grid_hz
    variable band_low_hz
    variable band_high_hz
    if {$f_from eq ""} {
        set f_from $band_low_hz
    }
    if {$f_to eq ""} {
        set f_to $band_high_hz
    }
    set samples [uniform $times $values $step_s]
    if {[llength $samples] < 16} {
        error "main_lobe: record of [llength $samples] samples is too short"
    }
    set sweep [sweep $samples $step_s $f_from $f_to $grid_hz]
    set levels [lmap {frequency level} $sweep {set level}]

    # peak, then the nearest local minimum on each side
    set top 0
    set bins [expr {[llength $levels] - 1}]
    for {set bin 1} {$bin <= $bins} {incr bin} {
        if {[lindex $levels $bin] > [lindex $levels $top]} {
            set top $bin
        }
    }
    if {[lindex $levels $top] == 0} {
        error "main_lobe: the record is flat zero"
    }
    set left $top
    while {$left > 0 && [lindex $levels $left-1] < [lindex $levels $left]} {
        incr left -1
    }
    set right $top
    while {$right < $bins && [lindex $levels $right+1] < [lindex $levels $right]} {
        incr right
    }
    if {$left == 0 || $right == $bins} {
        error "main_lobe: no minimum on each side of the peak at\
            [expr {$f_from + $top * $grid_hz}] Hz inside $f_from to $f_to Hz"
    }

    set low [minimum $samples $step_s [expr {$f_from + ($left - 1) * $grid_hz}] \
        [expr {$f_from + ($left + 1) * $grid_hz}]]
    set high [minimum $samples $step_s [expr {$f_from + ($right - 1) * $grid_hz}] \
        [expr {$f_from + ($right + 1) * $grid_hz}]]
    return [dict create peak_hz [expr {$f_from + $top * $grid_hz}] \
        low_hz $low high_hz $high width_hz [expr {$high - $low}] sweep $sweep]
}

# write path sweep -> the spectrum as a two-column table
proc spectrum::write {path sweep} {
    set channel [open $path w]
    puts $channel [format "%-14s %s" frequency_hz magnitude_vs]
    foreach {frequency level} $sweep {
        puts $channel [format "%-14.6e %.6e" $frequency $level]
    }
    close $channel
}

# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------
# tclsh tools/spectrum.tcl FILE COLUMN_P COLUMN_N ?T_FROM T_TO?

proc spectrum::main {arguments} {
    if {[llength $arguments] ni {3 5}} {
        error "usage: spectrum.tcl FILE COLUMN_P COLUMN_N ?T_FROM T_TO?"
    }
    lassign $arguments path column_p column_n t_from t_to
    lassign [record $path $column_p $column_n $t_from $t_to] times diff
    set lobe [main_lobe $times $diff]
    foreach name {peak_hz low_hz high_hz width_hz} {
        puts "$name = [format %.6e [dict get $lobe $name]]"
    }
}

if {[info exists ::argv0]
        && [file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch {spectrum::main $::argv} message]} {
        puts stderr $message
        exit 1
    }
}
