# ----------------------------------------------------------------------------
# whole_typ.tcl   forty whole-circuit pulses in two parallel records
# ----------------------------------------------------------------------------
# Run as a signoff command bench: tclsh benches/whole_typ.tcl
# benches/whole_typ.sp is the deck of the full forty-pulse record. Its
# twenty N = 16 pulses and its twenty N = 8 pulses run here as two records
# side by side, each from reset, which halves the time to the figure.

set root [file dirname [file dirname [file normalize [info script]]]]

namespace eval whole_typ {
    variable halves {
        n16 {n2 {{vddd}} groups 16x20}
        n8  {n2 0        groups 8x20}
    }
    variable pulses 20
}

# ----------------------------------------------------------------------------
# Deck of one half
# ----------------------------------------------------------------------------

# One substitution in TEXT, which must match exactly once
proc whole_typ::replace {text pattern replacement} {
    set count [regsub -line -all $pattern $text $replacement text]
    if {$count != 1} {
        error "whole_typ: '$pattern' matched $count times in benches/whole_typ.sp"
    }
    return $text
}

# half's deck text from the forty-pulse deck
proc whole_typ::deck_text {template n2 header netlist} {
    global root
    variable pulses
    set lines [split $template \n]
    set text [join [list [lindex $lines 0] ".include $header" ".include $netlist" \
        {*}[lrange $lines 1 end]] \n]
    set text [string map [list {$ROOT} $root] $text]
    set text [replace $text {^\.param pulses\s*=.*$} ".param pulses = $pulses"]
    set text [replace $text {^(vn2_i\s+n2_i\s+0\s+).*$} "\\1$n2"]

    # the record ends 35 ns after the last request
    set stop [expr {50 + $pulses * 8 * 5 - 5}]
    return [replace $text {^tran 50p \S+ 0 1n$} "tran 50p ${stop}n 0 1n"]
}

# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

proc whole_typ::main {} {
    global env root
    variable halves
    set folder $env(SIGNOFF_DIR)
    set channel [open [file join $root benches whole_typ.sp]]
    set template [read $channel]
    close $channel

    # kit start-up file, one thread a run
    set channel [open [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]]
    set init [string map [list {$PDK_ROOT/$PDK} $env(PDK_ROOT)/ihp-sg13g2] [read $channel]]
    close $channel

    set jobs {}
    dict for {name half} $halves {
        set work [file join $folder $name]
        file mkdir $work
        set channel [open [file join $work .spiceinit] w]
        puts $channel $init
        puts $channel "set num_threads=1"
        close $channel
        set channel [open [file join $work whole_typ.sp] w]
        puts $channel [deck_text $template [dict get $half n2] \
            $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST)]
        close $channel
        lappend jobs $name [open "| sh -c {cd $work && exec ngspice -b whole_typ.sp > run.log 2>&1}"]
    }

    # A failed run leaves close with an error, which ends the bench.
    set failed {}
    foreach {name pipe} $jobs {
        if {[catch {close $pipe}]} {
            lappend failed $name
        }
    }
    if {[llength $failed] > 0} {
        error "whole_typ: ngspice failed in [join $failed {, }], see run.log there"
    }

    # figures of each half, then of the whole record
    set requested 0
    set sent 0
    set errors 0
    set error_flags 0
    dict for {name half} $halves {
        set work [file join $folder $name]
        set output [exec env SIGNOFF_DIR=$work tclsh [file join $root benches whole_post.tcl] \
            [dict get $half groups]]
        set figures [dict create]
        foreach line [split [string trim $output] \n] {
            if {![regexp {^(\w+) = (\S+)$} $line -> key value]} {
                error "whole_typ: cannot read '$line' from the $name record"
            }
            dict set figures $key $value
            puts "${name}_$key = $value"
        }
        foreach key {pulses_requested pulses_sent pulse_errors error_flag} {
            if {![dict exists $figures $key]} {
                error "whole_typ: the $name record gave no $key"
            }
        }
        incr requested [dict get $figures pulses_requested]
        incr sent [dict get $figures pulses_sent]
        incr errors [dict get $figures pulse_errors]
        incr error_flags [dict get $figures error_flag]
    }
    puts "pulses_requested = $requested"
    puts "pulses_sent = $sent"
    puts "pulse_errors = $errors"
    puts "error_flags = $error_flags"
}

if {[file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch {whole_typ::main} message]} {
        puts stderr $message
        exit 1
    }
}
