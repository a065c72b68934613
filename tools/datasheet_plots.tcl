# ----------------------------------------------------------------------------
# datasheet_plots.tcl   datasheet curves from a sign-off run
# ----------------------------------------------------------------------------
# Usage: tclsh tools/datasheet_plots.tcl RUN_FOLDER OUTPUT_FOLDER
# RUN_FOLDER is the spec folder that signoff run left for lucid_burst.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools measure.tcl]
source [file join $root tools plot.tcl]

namespace eval plots {
    variable corners {tt slow_cold slow_hot fast_cold}
}

proc plots::read_text {path} {
    if {![file readable $path]} {
        error "plots: cannot read $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# ----------------------------------------------------------------------------
# Carrier against code
# ----------------------------------------------------------------------------
# Points from the range bench at the end codes and from every trim point,
# each at its own bias code, all on the extracted core.

proc plots::carrier_points {run corner} {
    set points [dict create]
    set text [read_text [file join $run range $corner post.log]]
    foreach {code name} {0 f_code0_ghz 63 f_code63_ghz} {
        if {![regexp -line "^$name = (\\S+)\$" $text -> value] || ![measure::is_number $value]} {
            error "plots: no $name in the range run at $corner"
        }
        dict set points $code $value
    }
    set path [file join $run trim $corner trim_points.txt]
    if {[file readable $path]} {
        foreach line [lrange [split [string trim [read_text $path]] \n] 1 end] {
            set fields [regexp -all -inline {\S+} $line]
            set code [lindex $fields 0]
            set tank [lindex $fields end-2]
            if {[string is integer -strict $code] && [measure::is_number $tank]
                    && ![dict exists $points $code]} {
                dict set points $code $tank
            }
        }
    }
    set codes [lsort -integer [dict keys $points]]
    return [list $codes [lmap code $codes {dict get $points $code}]]
}

proc plots::carrier {run output} {
    variable corners
    set series {}
    foreach corner $corners {
        lassign [carrier_points $run $corner] codes values
        lappend series [dict create x $codes y $values label $corner]
    }
    plot::png [plot::draw $series title "Carrier against capacitor code (extracted core)" \
        xlabel "cap code" ylabel "carrier (GHz)" xrange {0 63} yrange {2.8 5.0}] $output
}

# ----------------------------------------------------------------------------
# N = 16 burst at the tank and the antenna
# ----------------------------------------------------------------------------

proc plots::burst {run output} {
    set table [measure::read_table [file join $run burst tt burst.txt]]
    set times [measure::column $table time]
    set tank [measure::difference $table v(xdut.tank_p) v(xdut.tank_n)]
    set antenna [measure::difference $table v(ant_p) v(ant_n)]
    set shunt [measure::column $table v(xdut.xcore.shunt_g)]
    set releases [measure::edges $times [measure::column $table v(run)] 0.6 rise]
    set shunts [measure::edges $times $shunt 0.6 fall]
    set release [lindex $releases 0]
    set stop [measure::first_after $shunts $release]

    # 0.2 ns before release to 1 ns after the shunt, in ns from release
    lassign [measure::slice $times $tank [expr {$release - 0.2e-9}] [expr {$stop + 1e-9}]] window tank_window
    lassign [measure::slice $times $antenna [expr {$release - 0.2e-9}] [expr {$stop + 1e-9}]] - antenna_window
    set x [lmap t $window {expr {($t - $release) * 1e9}}]
    set series [list \
        [dict create x $x y $tank_window label "tank (V)" style line] \
        [dict create x $x y $antenna_window label "antenna (V)" style line]]
    plot::png [plot::draw $series title "N = 16 burst at cap 0, tt (extracted core)" \
        xlabel "time from release (ns)" ylabel "differential voltage (V)" \
        marks [list [list [expr {($stop - $release) * 1e9}] shunt]]] $output
}

# ----------------------------------------------------------------------------
# Spectrum of an N = 16 burst, model against transistors
# ----------------------------------------------------------------------------
# The model bench writes both spectra (magnitude against frequency). The
# lobe edges are marked at the sweep's own minima beside its peak.

proc plots::sweep {path} {
    set lines [split [string trim [read_text $path]] \n]
    if {[regexp -all -inline {\S+} [lindex $lines 0]] ne {frequency_hz magnitude_vs}} {
        error "plots: $path is not a spectrum sweep"
    }
    set frequencies {}
    set levels {}
    foreach line [lrange $lines 1 end] {
        lassign [regexp -all -inline {\S+} $line] frequency level
        if {![string is double -strict $frequency] || ![string is double -strict $level]} {
            error "plots: cannot read '$line' in $path"
        }
        lappend frequencies $frequency
        lappend levels $level
    }
    return [list $frequencies $levels]
}

proc plots::lobe_edges {frequencies levels} {
    set top 0
    for {set bin 1} {$bin < [llength $levels]} {incr bin} {
        if {[lindex $levels $bin] > [lindex $levels $top]} {
            set top $bin
        }
    }
    set left $top
    while {$left > 0 && [lindex $levels $left-1] < [lindex $levels $left]} {
        incr left -1
    }
    set right $top
    while {$right < [llength $levels] - 1 && [lindex $levels $right+1] < [lindex $levels $right]} {
        incr right
    }
    return [list [lindex $frequencies $left] [lindex $frequencies $right]]
}

proc plots::spectrum {run output} {
    set folder [file join $run model tt]
    set series {}
    set marks {}
    set reference {}
    foreach {name label} {transistors "transistors (extracted core)" model "model"} {
        lassign [sweep [file join $folder spectrum_$name.txt]] frequencies levels
        if {$reference eq ""} {
            set reference [tcl::mathfunc::max {*}$levels]
        }
        set decibels [lmap level $levels {expr {20.0 * log10(max($level, 1e-30) / $reference)}}]
        lappend series [dict create x [lmap f $frequencies {expr {$f / 1e9}}] \
            y $decibels label $label style line]
        lassign [lobe_edges $frequencies $levels] low high
        if {$name eq "transistors"} {
            lappend marks [list [expr {$low / 1e9}] ""] [list [expr {$high / 1e9}] "main lobe"]
        }
    }
    plot::png [plot::draw $series title "Spectrum of an N = 16 burst at 4.0 GHz, tt" \
        xlabel "frequency (GHz)" ylabel "magnitude (dB, transistors' peak = 0)" \
        xrange {2 6} yrange {-40 3} marks $marks] $output
}

# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

proc plots::main {run folder} {
    file mkdir $folder
    carrier $run [file join $folder carrier_code.png]
    burst $run [file join $folder burst_n16.png]
    spectrum $run [file join $folder spectrum_n16.png]
}

if {[file normalize [info script]] eq [file normalize $::argv0]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh tools/datasheet_plots.tcl RUN_FOLDER OUTPUT_FOLDER"
        exit 2
    }
    if {[catch {plots::main {*}$argv} message]} {
        puts stderr $message
        exit 1
    }
}
