# ----------------------------------------------------------------------------
# post_helpers.tcl   vector files and post-script runs for the tests
# ----------------------------------------------------------------------------
# Sourced by the test files of the bench post scripts. They set root, vdd
# and vddd before calling run_post.

# Irregular time grid from start to stop, as ngspice's own step is.
proc time_grid {start stop step} {
    set times {}
    set t $start
    set k 0
    while {$t < $stop - 0.3 * $step} {
        lappend times $t
        set t [expr {$t + $step * (0.6 + 0.8 * fmod($k * 0.6180339887, 1.0))}]
        incr k
    }
    lappend times $stop
    return $times
}

# Rises from 0 to 1 over 20 ps centred on centre.
proc edge {t centre} {
    return [expr {min(1.0, max(0.0, ($t - $centre) / 20e-12 + 0.5))}]
}

# wrdata layout with wr_singlescale, wr_vecnames and 12 digits
proc write_vectors {path header columns} {
    set channel [open $path w]
    puts $channel [join $header "    "]
    set pattern [string repeat " %.11e" [llength $columns]]
    set count [llength [lindex $columns 0]]
    for {set index 0} {$index < $count} {incr index} {
        puts $channel [format $pattern {*}[lmap column $columns {lindex $column $index}]]
    }
    close $channel
}

# Spoils a vector file in one of two ways seen from a failed run: the file
# cut in the middle of a row, or a nan written into a row.
proc garble {path how} {
    set channel [open $path]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    set middle [expr {[llength $lines] / 2}]
    set fields [regexp -all -inline {\S+} [lindex $lines $middle]]
    switch -- $how {
        cut {
            set lines [lrange $lines 0 $middle-1]
            lappend lines " [join [lrange $fields 0 1] { }] [string range [lindex $fields 2] 0 4]"
        }
        nan {
            lset lines $middle " [join [lreplace $fields 2 2 nan] { }]"
        }
    }
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# Runs benches/NAME_post.tcl from the project root and returns a dict of
# status, figures, stdout and stderr. A script that cannot be started
# raises an error, so it never passes as a refusal.
proc run_post {name folder args} {
    set errors [file join $folder stderr.txt]
    set saved [pwd]
    cd $::root
    set code [catch {
        exec env SIGNOFF_DIR=$folder SIGNOFF_VDD=$::vdd SIGNOFF_VDDD=$::vddd SIGNOFF_TEMP=27 \
            [info nameofexecutable] [file join benches ${name}_post.tcl] \
            {*}$args 2> $errors
    } output options]
    cd $saved
    set status 0
    if {$code} {
        set reason [dict get $options -errorcode]
        if {[lindex $reason 0] ne "CHILDSTATUS"} {
            return -options $options $output
        }
        set status [lindex $reason 2]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    set channel [open $errors]
    set stderr [read $channel]
    close $channel
    file delete $errors

    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> figure value]} {
            dict set figures $figure $value
        }
    }
    return [dict create status $status figures $figures stdout $output \
        stderr $stderr]
}

# ok, or what differs from the expected figures (name value tolerance ...)
proc check {run expected} {
    if {[dict get $run status] != 0} {
        return "exit [dict get $run status]: [string trim [dict get $run stderr]]"
    }
    set figures [dict get $run figures]
    set misses {}
    foreach {name value tolerance} $expected {
        if {![dict exists $figures $name]} {
            lappend misses "no $name"
            continue
        }
        set got [dict get $figures $name]
        if {![string is double -strict $got] || abs($got - $value) > $tolerance} {
            lappend misses "$name = $got, expected $value"
        }
    }
    if {[llength $misses] == 0} {
        return ok
    }
    return [join $misses "; "]
}

# ok when the script exits non-zero, prints no figure and gives the
# expected reason on stderr
proc refused {run reason} {
    if {[dict get $run status] == 0} {
        return "exit 0 with [dict get $run stdout]"
    }
    if {[dict size [dict get $run figures]] > 0} {
        return "printed [dict get $run figures]"
    }
    if {![string match $reason [dict get $run stderr]]} {
        return "stderr: [string trim [dict get $run stderr]]"
    }
    return ok
}
