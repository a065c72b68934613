# ----------------------------------------------------------------------------
# pulse_spectrum.tcl   line spectrum of a recorded pulse train
# ----------------------------------------------------------------------------
# Usage: tclsh tools/pulse_spectrum.tcl RECORD LOG OUTPUT_RST OUTPUT_PNG

package require Tcl 8.6

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools measure.tcl]
source [file join $root tools plot.tcl]

namespace eval pulse_spectrum {
    variable column       v(ant_p,ant_n)
    variable edge_limit   1e-3     ;# V, at the first and last sample of a window
    variable band_low     2e9      ;# Hz
    variable band_high    6e9      ;# Hz
    variable fine_steps   10       ;# fine grid points per line spacing
    variable floor_db     -60.0    ;# plot floor
    variable log_names    {cap carrier_hz cycles bias_code pulses period_s sample_s samples}
}

# ----------------------------------------------------------------------------
# Record
# ----------------------------------------------------------------------------

# read_windows path -> list of {start step values}, one a burst window. The
# record holds samples only inside the windows, and a gap of more than one
# and a half steps starts the next window.
proc pulse_spectrum::read_windows {path} {
    variable column
    variable edge_limit
    set table [measure::read_table $path]
    set times [measure::column $table time]
    set values [measure::column $table $column]

    # common step
    set step {}
    set previous [lindex $times 0]
    foreach time [lrange $times 1 end] {
        set gap [expr {$time - $previous}]
        if {$step eq "" || $gap < $step} {
            set step $gap
        }
        set previous $time
    }

    # split at the gaps
    set bounds {0}
    set index 1
    set previous [lindex $times 0]
    foreach time [lrange $times 1 end] {
        set gap [expr {$time - $previous}]
        if {$gap > 1.5 * $step} {
            lappend bounds [expr {$index - 1}] $index
        } elseif {$gap > 1.001 * $step} {
            error "read_windows: $path steps by $gap s at $time, not $step s"
        }
        set previous $time
        incr index
    }
    lappend bounds [expr {$index - 1}]

    set windows {}
    foreach {first last} $bounds {
        set start [lindex $times $first]
        if {$last == $first} {
            error "read_windows: $path has a window of one sample at $start s"
        }
        set samples [lrange $values $first $last]
        foreach edge [list [lindex $samples 0] [lindex $samples end]] {
            if {abs($edge) >= $edge_limit} {
                error "read_windows: the window at $start s of $path has [format %.3g $edge] V\
                    at an edge, so it does not hold the whole burst"
            }
        }
        set window_step [expr {([lindex $times $last] - $start) / ($last - $first)}]
        lappend windows [list $start $window_step $samples]
    }
    return $windows
}

# ----------------------------------------------------------------------------
# Transform
# ----------------------------------------------------------------------------

# window_transform window frequency -> {re im} of the window's DFT in V s,
# with the phase of its absolute start time. The Goertzel recursion takes
# one multiply a sample, and its two last states give the complex sum.
proc pulse_spectrum::window_transform {window frequency} {
    lassign $window start step samples
    set omega [expr {2.0 * acos(-1) * $frequency * $step}]
    set coefficient [expr {2.0 * cos($omega)}]
    set s1 0.0
    set s2 0.0
    foreach x $samples {
        set s0 [expr {$x + $coefficient * $s1 - $s2}]
        set s2 $s1
        set s1 $s0
    }
    set y_re [expr {$s1 - cos($omega) * $s2}]
    set y_im [expr {sin($omega) * $s2}]
    set turn [expr {-$omega * ([llength $samples] - 1) - 2.0 * acos(-1) * $frequency * $start}]
    return [list [expr {$step * ($y_re * cos($turn) - $y_im * sin($turn))}] \
        [expr {$step * ($y_re * sin($turn) + $y_im * cos($turn))}]]
}

# magnitude windows frequency -> |X(f)| of the whole record in V s, the
# sum of every window's DFT, since the record is zero between windows
proc pulse_spectrum::magnitude {windows frequency} {
    set re 0.0
    set im 0.0
    foreach window $windows {
        lassign [window_transform $window $frequency] window_re window_im
        set re [expr {$re + $window_re}]
        set im [expr {$im + $window_im}]
    }
    return [expr {hypot($re, $im)}]
}

# sweep windows frequencies -> flat list of frequency and magnitude
proc pulse_spectrum::sweep {windows frequencies} {
    if {[llength $windows] == 0} {
        error "sweep: no window"
    }
    measure::check_numbers sweep frequencies $frequencies
    set result {}
    foreach frequency $frequencies {
        lappend result $frequency [magnitude $windows $frequency]
    }
    return $result
}

# grid f_low f_high spacing -> every multiple of spacing from f_low to f_high
proc pulse_spectrum::grid {f_low f_high spacing} {
    measure::check_numbers grid band [list $f_low $f_high $spacing]
    if {$spacing <= 0 || $f_low < 0 || $f_high <= $f_low} {
        error "grid: band $f_low to $f_high Hz at $spacing Hz is empty"
    }
    set first [expr {int(ceil($f_low / $spacing - 1e-9))}]
    set last [expr {int(floor($f_high / $spacing + 1e-9))}]
    set result {}
    for {set k $first} {$k <= $last} {incr k} {
        lappend result [expr {$k * $spacing}]
    }
    return $result
}

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

# strongest lines -> {frequency index} of the largest line
proc pulse_spectrum::strongest {lines} {
    set magnitudes [lmap {frequency magnitude} $lines {set magnitude}]
    lassign [measure::worst_max $magnitudes] level index
    if {$level <= 0} {
        error "strongest: every line is zero"
    }
    return [list [lindex $lines [expr {2 * $index}]] $index]
}

# main_lobe lines -> dict of peak_hz, low_hz, high_hz and width_hz. The lobe
# runs from the strongest line down to the nearest minimum of the lines on
# each side. Near a null the envelope's magnitude is a V, so the null is
# placed from the two neighbours of the lowest line by equal slopes, not by
# a parabola, which would pull it towards the lowest line.
proc pulse_spectrum::main_lobe {lines} {
    set frequencies [lmap {frequency magnitude} $lines {set frequency}]
    set magnitudes [lmap {frequency magnitude} $lines {set magnitude}]
    set last [expr {[llength $magnitudes] - 1}]
    lassign [strongest $lines] peak top

    set left $top
    while {$left > 0 && [lindex $magnitudes $left-1] < [lindex $magnitudes $left]} {
        incr left -1
    }
    set right $top
    while {$right < $last && [lindex $magnitudes $right+1] < [lindex $magnitudes $right]} {
        incr right
    }
    if {$left == 0 || $right == $last} {
        error "main_lobe: no minimum of the lines on each side of the peak at $peak Hz\
            inside [lindex $frequencies 0] to [lindex $frequencies end] Hz"
    }

    set nulls {}
    foreach index [list $left $right] {
        set below [lindex $magnitudes $index-1]
        set above [lindex $magnitudes $index+1]
        set offset [expr {($below - $above) / ($below + $above)}]
        set offset [expr {max(-0.5, min(0.5, $offset))}]
        set spacing [expr {0.5 * ([lindex $frequencies $index+1]
            - [lindex $frequencies $index-1])}]
        lappend nulls [expr {[lindex $frequencies $index] + $offset * $spacing}]
    }
    lassign $nulls low high
    return [dict create peak_hz $peak low_hz $low high_hz $high width_hz [expr {$high - $low}]]
}

# line_spacing sweep -> mean distance in Hz between the local maxima of a
# fine sweep that reach half its largest value. Between lines of a train of
# P pulses the sweep rises at most to about 0.27 of the nearby line (P = 4),
# so half the largest value keeps every side lobe out.
proc pulse_spectrum::line_spacing {sweep} {
    set frequencies [lmap {frequency magnitude} $sweep {set frequency}]
    set magnitudes [lmap {frequency magnitude} $sweep {set magnitude}]
    lassign [measure::worst_max $magnitudes] largest
    set peaks {}
    for {set index 1} {$index < [llength $magnitudes] - 1} {incr index} {
        set magnitude [lindex $magnitudes $index]
        if {$magnitude >= 0.5 * $largest && $magnitude > [lindex $magnitudes $index-1]
                && $magnitude >= [lindex $magnitudes $index+1]} {
            lappend peaks [lindex $frequencies $index]
        }
    }
    if {[llength $peaks] < 3} {
        error "line_spacing: [llength $peaks] lines found in the fine sweep, at least 3\
            are needed"
    }
    return [expr {([lindex $peaks end] - [lindex $peaks 0]) / ([llength $peaks] - 1)}]
}

# lobe_power lines low high -> percentage of the lines' power that lies from
# low to high
proc pulse_spectrum::lobe_power {lines low high} {
    set inside 0.0
    set total 0.0
    foreach {frequency magnitude} $lines {
        set power [expr {$magnitude * $magnitude}]
        set total [expr {$total + $power}]
        if {$frequency >= $low && $frequency <= $high} {
            set inside [expr {$inside + $power}]
        }
    }
    if {$total <= 0} {
        error "lobe_power: every line is zero"
    }
    return [expr {100.0 * $inside / $total}]
}

# figures windows period -> dict of the lines, the fine sweep and every
# figure of the record
proc pulse_spectrum::figures {windows period} {
    variable band_low
    variable band_high
    variable fine_steps
    measure::check_numbers figures period [list $period]
    if {$period <= 0} {
        error "figures: period $period s is not positive"
    }
    set spacing [expr {1.0 / $period}]
    set lines [sweep $windows [grid $band_low $band_high $spacing]]
    set lobe [main_lobe $lines]

    # fine grid across the lobe, one line spacing wider on each side
    set fine [sweep $windows [grid [expr {[dict get $lobe low_hz] - $spacing}] \
        [expr {[dict get $lobe high_hz] + $spacing}] [expr {$spacing / $fine_steps}]]]

    return [dict merge $lobe [dict create \
        lines        $lines \
        fine         $fine \
        windows      [llength $windows] \
        spacing_hz   [line_spacing $fine] \
        lobe_pct     [lobe_power $lines [dict get $lobe low_hz] [dict get $lobe high_hz]]]]
}

# ----------------------------------------------------------------------------
# Testbench log
# ----------------------------------------------------------------------------

# read_log path -> dict of the settings that the testbench printed
proc pulse_spectrum::read_log {path} {
    variable log_names
    if {![file readable $path]} {
        error "read_log: cannot read $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set settings [dict create]
    foreach name $log_names {
        if {![regexp -line "^$name = (\\S+)\$" $text -> value]} {
            error "read_log: $path gives no $name"
        }
        if {![measure::is_number $value]} {
            error "read_log: $name '$value' in $path is not a number"
        }
        dict set settings $name $value
    }
    return $settings
}

# ----------------------------------------------------------------------------
# Record document and plot
# ----------------------------------------------------------------------------

# wrap text -> lines of at most 74 characters
proc pulse_spectrum::wrap {text} {
    set lines {}
    set line ""
    foreach word [regexp -all -inline {\S+} $text] {
        if {$line ne "" && [string length "$line $word"] > 74} {
            lappend lines $line
            set line $word
        } elseif {$line eq ""} {
            set line $word
        } else {
            append line " " $word
        }
    }
    if {$line ne ""} {
        lappend lines $line
    }
    return $lines
}

proc pulse_spectrum::document {path settings figures date} {
    set carrier [dict get $settings carrier_hz]
    set cycles [dict get $settings cycles]
    set expected [expr {2.0 * $carrier / $cycles}]
    set span [expr {[dict get $settings pulses] * [dict get $settings period_s]}]
    set line_count [expr {[llength [dict get $figures lines]] / 2}]
    set fine [dict get $figures fine]
    set fine_step [expr {[lindex $fine 2] - [lindex $fine 0]}]
    foreach name {peak_hz low_hz high_hz width_hz spacing_hz lobe_pct windows} {
        set $name [dict get $figures $name]
    }
    set error_pct [expr {100.0 * ($width_hz - $expected) / $expected}]

    set rows [list \
        "Strongest line"                  GHz [format %.3f [expr {$peak_hz / 1e9}]] \
        "Carrier by the model, f0"        GHz [format %.4f [expr {$carrier / 1e9}]] \
        "Main-lobe low minimum"           GHz [format %.4f [expr {$low_hz / 1e9}]] \
        "Main-lobe high minimum"          GHz [format %.4f [expr {$high_hz / 1e9}]] \
        "Main-lobe width"                 GHz [format %.4f [expr {$width_hz / 1e9}]] \
        "2 f0 / N"                        GHz [format %.4f [expr {$expected / 1e9}]] \
        "Width against 2 f0 / N"          %   [format %+.2f $error_pct] \
        "Line spacing"                    MHz [format %.3f [expr {$spacing_hz / 1e6}]] \
        "Main-lobe power, of 2 to 6 GHz"  %   [format %.2f $lobe_pct] \
        "Burst windows in the record"     ""  $windows]

    set paragraph "The figures come from the model with its typical (tt) defaults, run\
        in Icarus by make record-spectrum, dated $date. The model sent\
        [dict get $settings pulses] pulses of N = $cycles at\
        [format %g [expr {1e-6 / [dict get $settings period_s]}]] MP/s over\
        [format %g [expr {$span * 1e6}]] us, driven from an 80 MHz clock as the\
        sequencer drives it. Its capacitor code is [dict get $settings cap], the code\
        nearest 4.0 GHz by the model's own carrier, and its bias code is\
        [dict get $settings bias_code]. The spectrum of the differential antenna\
        voltage is the sum of the DFTs of the burst windows. It is taken at the\
        $line_count lines from 2 to 6 GHz and on a [format %g [expr {$fine_step / 1e6}]] MHz\
        grid across the main lobe."
    set text [list ".." \
        "   Generated by tools/pulse_spectrum.tcl from the model record of" \
        "   make record-spectrum (model/pulse_train.sv). Do not edit." "" \
        {*}[wrap $paragraph] "" \
        "The figures of the record are listed in the table below." "" \
        ".. list-table::" "   :header-rows: 1" "" \
        "   * - Figure" "     - Value" "     - Unit"]
    foreach {name unit value} $rows {
        lappend text "   * - $name" "     - $value" [string trimright "     - $unit"]
    }
    lappend text "" ".. figure:: plots/pulse_train_spectrum.png" "" \
        "   Lines of the pulse train from 2 to 6 GHz against the strongest, with" \
        "   the main-lobe minima marked, model at tt." ""

    set channel [open $path w]
    puts -nonewline $channel [join $text \n]
    close $channel
}

proc pulse_spectrum::draw {path settings figures} {
    variable floor_db
    set lines [dict get $figures lines]
    set magnitudes [lmap {frequency magnitude} $lines {set magnitude}]
    set largest [lindex [measure::worst_max $magnitudes] 0]
    set floor [expr {10.0 ** ($floor_db / 20.0)}]
    set x [lmap {frequency magnitude} $lines {expr {$frequency / 1e9}}]
    set y [lmap {frequency magnitude} $lines {
        expr {20.0 * log10(max($floor, $magnitude / $largest))}
    }]
    set marks [lmap name {low_hz high_hz} {
        set frequency [expr {[dict get $figures $name] / 1e9}]
        list $frequency [format "%.3f GHz" $frequency]
    }]
    plot::png [plot::draw [list [dict create x $x y $y label "10 MHz lines" style line]] \
        title [format "Pulse train, %g MP/s, N = %d, %g us (model, tt)" \
            [expr {1e-6 / [dict get $settings period_s]}] [dict get $settings cycles] \
            [expr {1e6 * [dict get $settings pulses] * [dict get $settings period_s]}]] \
        xlabel "frequency (GHz)" ylabel "relative line level (dB)" \
        xrange {2 6} yrange [list $floor_db 5] marks $marks] $path
}

# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

proc pulse_spectrum::main {arguments} {
    if {[llength $arguments] != 4} {
        error "usage: pulse_spectrum.tcl RECORD LOG OUTPUT_RST OUTPUT_PNG"
    }
    lassign $arguments record log rst png
    set settings [read_log $log]
    set windows [read_windows $record]

    # The testbench counts what it wrote, so a cut record fails here.
    if {[llength $windows] != [dict get $settings pulses]} {
        error "$record holds [llength $windows] windows for [dict get $settings pulses] pulses"
    }
    set samples 0
    foreach window $windows {
        incr samples [llength [lindex $window 2]]
    }
    if {$samples != [dict get $settings samples]} {
        error "$record holds $samples samples, the testbench wrote [dict get $settings samples]"
    }

    set figures [figures $windows [dict get $settings period_s]]
    foreach name {peak_hz low_hz high_hz width_hz spacing_hz lobe_pct windows} {
        puts "$name = [dict get $figures $name]"
    }
    draw $png $settings $figures
    document $rst $settings $figures \
        [clock format [file mtime $record] -format {%d %B %Y} -gmt 1]
}

if {[info exists ::argv0]
        && [file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch {pulse_spectrum::main $::argv} message]} {
        puts stderr $message
        exit 1
    }
}
