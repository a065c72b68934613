# ----------------------------------------------------------------------------
# test_counter_post.tcl   tests of the counter bench post script
# ----------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set pi [expr {acos(-1)}]

# ----------------------------------------------------------------------------
# Vector files
# ----------------------------------------------------------------------------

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

# ----------------------------------------------------------------------------
# Running the post script
# ----------------------------------------------------------------------------

# Runs benches/NAME_post.tcl from the project root and returns a dict of
# status, figures, stdout and stderr. A script that cannot be started
# raises an error, so it never passes as a refusal.
proc run_post {name folder args} {
    set errors [file join $folder stderr.txt]
    set saved [pwd]
    cd $::root
    set code [catch {
        exec env SIGNOFF_DIR=$folder SIGNOFF_VDD=$::vdd SIGNOFF_VDDD=$::vddd \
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

set vdd 1.2
set vddd 1.2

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

# ----------------------------------------------------------------------------
# Counter runs
# ----------------------------------------------------------------------------
# Each run has the three segments of counter.sp: free-run for 2N + 8
# periods, a burst of N + 17 periods whose stop is missed, and a burst of
# N + 1 periods. The tank of each segment starts 85 ps after its release as
# 0.5 sin(2 pi f t), so counted edge k (the k-th falling crossing) comes at
# k - 0.5 periods. Clk_stop rises delay after each counted edge and falls
# half a period later. Ck2 rests high and toggles ck2 after each clock
# edge, so it rises on even edges. Last rises a time last after the ck2 edge
# that takes the count from one, which is counted edge N-2, and falls one
# ck2 period later. In free-run, wrap and div_out rise after clock edge N-1
# of each division, and q0 to q2 hold n_code throughout.
#
# Ck2 comes back high 250 ps after the tank stops, which is after the
# prescaler window of the last burst closes (counter_post-3.7).
#
# Options of a run: delay, ck2 and last (seconds), reload (ck2 back high
# after run falls), divide (free-run periods in counted edges, the last one
# repeated), preset (node and the release before which it is wrong, 1 or
# 2), dead (no clock from the buffer), and burst1 and burst2, each with
# setup (last rises that long before 1.5 periods after counted edge N-2),
# early (last rises that long after clock edge N-2), glitch (last also
# high for 25 ps just before clock edge N-2) or missing (no last).
set counter_defaults {delay 40e-12 ck2 100e-12 last 70e-12 reload 250e-12
    divide {} preset {} dead 0
    burst1 {} burst2 {}}
set counter_header {time v(tank_p) v(tank_n) v(run) v(clk_stop) v(ck2) v(last)
    v(div_out) v(xcount.q0) v(xcount.q1) v(xcount.q2) v(xcount.wrap)}
set carriers {2800 3500 5500}
set lead 85e-12
set rest 0.6e-9

# Digital node from its level at time 0 and a flat list of time and new
# level, with a 20 ps ramp centred on each time.
proc digital {times initial changes} {
    set changes [lsort -real -stride 2 -index 0 $changes]
    set values {}
    set level $initial
    set index 0
    set count [llength $changes]
    foreach t $times {
        while {$index < $count && $t >= [lindex $changes $index] + 10e-12} {
            set level [lindex $changes $index+1]
            incr index 2
        }
        set value $level
        if {$index < $count && $t > [lindex $changes $index] - 10e-12} {
            set fraction [expr {($t - [lindex $changes $index] + 10e-12) / 20e-12}]
            set value [expr {$level + ([lindex $changes $index+1] - $level) * $fraction}]
        }
        lappend values [expr {$::vddd * $value}]
    }
    return $values
}

proc counter_run {directory code mhz {changes {}}} {
    set options [dict merge $::counter_defaults $changes]
    dict with options {}
    set period [expr {1e-6 / $mhz}]
    set count [expr {2 * ($code + 1)}]
    if {$divide eq ""} {
        set divide $count
    }

    # schedule
    set starts {}
    set stops {}
    set start 0.4e-9
    foreach cycles [list [expr {2 * $count + 8}] [expr {$count + 17}] [expr {$count + 1}]] {
        lappend starts $start
        lappend stops [expr {$start + $cycles * $period}]
        set start [expr {$start + $cycles * $period + $::rest}]
    }
    set t_end [expr {[lindex $stops end] + 0.4e-9}]

    # edges
    foreach name {run clk_stop ck2 last wrap div_out} {
        set edges($name) {}
    }
    set level 1
    foreach start $starts stop $stops segment {0 1 2} {
        set release [expr {$start - $::lead}]
        lappend edges(run) $release 1 [expr {$stop + 15e-12}] 0
        set cycles [expr {round(($stop - $start) / $period)}]
        set burst {}
        if {$segment > 0} {
            set burst [dict get $options burst$segment]
        }

        # clock and prescaler
        for {set k 1} {$k <= $cycles} {incr k} {
            set clock($k) [expr {$start + ($k - 0.5) * $period + $delay}]
            lappend edges(clk_stop) $clock($k) 1 [expr {$clock($k) + 0.5 * $period}] 0
            set level [expr {1 - $level}]
            set toggle($k) [expr {$clock($k) + $ck2}]
            lappend edges(ck2) $toggle($k) $level
        }
        if {!$level} {
            lappend edges(ck2) [expr {$stop + $reload}] 1
            set level 1
        }

        # last, and in free-run wrap and div_out
        if {$segment == 0} {
            set edge 0
            set index 0
            while {1} {
                incr edge [lindex $divide $index]
                if {$index < [llength $divide] - 1} {
                    incr index
                }
                if {$edge + 1 > $cycles} {
                    break
                }
                lappend edges(last) [expr {$toggle([expr {$edge - 2}]) + $last}] 1 \
                    [expr {$toggle($edge) + $last}] 0
                lappend edges(wrap) [expr {$toggle([expr {$edge - 1}]) + 50e-12}] 1 \
                    [expr {$toggle([expr {$edge + 1}]) + 50e-12}] 0
                lappend edges(div_out) [expr {$toggle([expr {$edge - 1}]) + 110e-12}] 1 \
                    [expr {$toggle([expr {$edge + 1}]) + 110e-12}] 0
            }
            continue
        }
        set state $code
        for {set k 2} {$k <= $cycles} {incr k 2} {
            if {$state == 1 && ![dict exists $burst missing]} {
                set t_rise [expr {$toggle($k) + $last}]
                if {$k == $count - 2} {
                    set crossing [expr {$start + ($k - 0.5) * $period}]
                    if {[dict exists $burst setup]} {
                        set t_rise [expr {$crossing + 1.5 * $period - [dict get $burst setup]}]
                    } elseif {[dict exists $burst early]} {
                        set t_rise [expr {$clock($k) + [dict get $burst early]}]
                    }
                    if {[dict exists $burst glitch]} {
                        lappend edges(last) [expr {$clock($k) - 35e-12}] 1 \
                            [expr {$clock($k) - 10e-12}] 0
                    }
                }
                set t_fall [expr {$stop + 50e-12}]
                if {$k + 2 <= $cycles} {
                    set t_fall [expr {$toggle([expr {$k + 2}]) + $last}]
                }
                lappend edges(last) $t_rise 1 $t_fall 0
            }
            set state [expr {($state + 7) % 8}]
        }
    }

    if {$dead} {
        foreach name {clk_stop ck2 last wrap div_out} {
            set edges($name) {}
        }
    }

    # grid with a point at each end of every ramp, as at ngspice breakpoints
    set times [time_grid 0 $t_end [expr {$period / 10.0}]]
    foreach name [array names edges] {
        foreach {t level} $edges($name) {
            lappend times [expr {$t - 10e-12}] [expr {$t + 10e-12}]
        }
    }
    set times [lsort -real -unique $times]
    set previous -1.0
    set times [lmap t $times {
        if {$t - $previous < 1e-15} continue
        set previous $t
    }]

    # tank
    set tank_p {}
    set tank_n {}
    set index 0
    foreach t $times {
        while {$index < 2 && $t > [lindex $stops $index]} {
            incr index
        }
        set start [lindex $starts $index]
        set value 0.0
        if {$t > $start && $t < [lindex $stops $index]} {
            set value [expr {0.25 * sin(2.0 * $::pi * ($t - $start) / $period)}]
        }
        lappend tank_p [expr {1.2 + $value}]
        lappend tank_n [expr {1.2 - $value}]
    }

    # preset, with a node held wrong through the rest before one release
    set bits [list [expr {$code & 1}] [expr {($code >> 1) & 1}] [expr {($code >> 2) & 1}]]
    foreach name {q0 q1 q2} bit $bits {
        set edges($name) {}
        set initial($name) $bit
    }
    foreach name {last wrap div_out run clk_stop} {
        set initial($name) 0
    }
    set initial(ck2) 1
    foreach {name release} $preset {
        set wrong [expr {1 - $initial($name)}]
        lappend edges($name) [expr {[lindex $stops $release-1] + 200e-12}] $wrong \
            [expr {[lindex $starts $release] - $::lead - 20e-12}] $initial($name)
    }

    set columns [list $times $tank_p $tank_n]
    foreach name {run clk_stop ck2 last div_out q0 q1 q2 wrap} {
        lappend columns [digital $times $initial($name) $edges($name)]
    }
    write_vectors [file join $directory counter_${code}_$mhz.txt] \
        $::counter_header $columns
}

# The same options for every run of the given carriers
proc every_run {options {carriers {}}} {
    if {$carriers eq ""} {
        set carriers $::carriers
    }
    set changes {}
    foreach mhz $carriers {
        for {set code 1} {$code <= 7} {incr code} {
            dict set changes $code,$mhz $options
        }
    }
    return $changes
}

# Folder of the 21 runs, the runs named in changes (code,mhz options)
# made to order and the rest copied from the exact set.
proc counter_folder {name {changes {}}} {
    set directory [makeDirectory $name]
    foreach mhz $::carriers {
        for {set code 1} {$code <= 7} {incr code} {
            set file counter_${code}_$mhz.txt
            if {[dict exists $changes $code,$mhz]} {
                counter_run $directory $code $mhz [dict get $changes $code,$mhz]
            } else {
                file copy [file join $::exact $file] [file join $directory $file]
            }
        }
    }
    return $directory
}

set exact [makeDirectory counter_exact]
foreach mhz $carriers {
    for {set code 1} {$code <= 7} {incr code} {
        counter_run $exact $code $mhz
    }
}

# Expected error counts, zero but for the name,mhz pairs given, with the
# totals.
proc error_counts {{counts {}}} {
    set expected {}
    foreach name {division last preset prescaler ck2_division ck2_last} {
        set total 0
        foreach mhz $::carriers {
            set count 0
            if {[dict exists $counts $name,$mhz]} {
                set count [dict get $counts $name,$mhz]
            }
            lappend expected ${name}_errors_${mhz}mhz $count 0
            incr total $count
        }
        lappend expected ${name}_errors $total 0
    }
    return $expected
}

# 1.5 periods less the time in ps from counted edge N-2 to last. A
# setup margin rests on an interpolated tank crossing, good to 1 ps on
# this grid.
proc setup_ps {mhz after} {
    return [expr {1.5e6 / $mhz - $after}]
}

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

test counter_post-1.1 {every run exact} -body {
    check [run_post counter $exact] [concat [error_counts] [list \
        setup_margin_ps_2800mhz [setup_ps 2800 210] 1 \
        setup_margin_ps_3500mhz [setup_ps 3500 210] 1 \
        setup_margin_ps_5500mhz [setup_ps 5500 210] 1 \
        early_margin_ps_2800mhz 170 0.5  early_margin_ps_3500mhz 170 0.5 \
        early_margin_ps_5500mhz 170 0.5  clock_to_ck2_ps_2800mhz 100 0.5 \
        clock_to_ck2_ps_3500mhz 100 0.5  clock_to_ck2_ps_5500mhz 100 0.5 \
        ck2_to_last_ps_2800mhz 70 0.5    ck2_to_last_ps_3500mhz 70 0.5 \
        ck2_to_last_ps_5500mhz 70 0.5    setup_margin_ps [setup_ps 5500 210] 1 \
        early_margin_ps 170 0.5          buffer_delay_ps 40 0.5]]
} -result ok

test counter_post-1.2 {a free-run division by N+2 in one run} -setup {
    set directory [counter_folder counter_divide_long {3,3500 {divide 10}}]
} -body {
    check [run_post counter $directory] \
        [error_counts {division,3500 1 ck2_division,3500 1}]
} -cleanup {
    removeDirectory counter_divide_long
} -result ok

test counter_post-1.3 {a free-run division by N-2 in one run} -setup {
    set directory [counter_folder counter_divide_short {7,2800 {divide 14}}]
} -body {
    check [run_post counter $directory] \
        [error_counts {division,2800 1 ck2_division,2800 1}]
} -cleanup {
    removeDirectory counter_divide_short
} -result ok

# Last rises 20 ps before clock edge N-2 in one run, and in another it
# pulses high just before that edge, as a ripple through a count of one
# would. In a third it rises 30 ps after the edge, behind a fast ck2, which
# is early but legal. The pulse rises 35 ps before the edge, which makes it
# the worst early margin of all: an early rise belongs in the margin, as in
# counter_post-3.1, so the overall figure is -35 ps and not the 30 ps of
# the legal run.
test counter_post-1.4 {last high before counted edge N-2} -setup {
    set directory [counter_folder counter_last_early {
        4,2800 {burst1 {early -20e-12}}
        3,3500 {burst2 {glitch 1}}
        2,5500 {ck2 10e-12 burst1 {early 30e-12}}
    }]
} -body {
    check [run_post counter $directory] [concat \
        [error_counts {last,2800 1 ck2_last,2800 1 last,3500 1 ck2_last,3500 1}] {
            early_margin_ps_5500mhz 30 0.5  clock_to_ck2_ps_5500mhz 100 0.5
            early_margin_ps -35 0.5
        }]
} -cleanup {
    removeDirectory counter_last_early
} -result ok

# Last rises 15 ps after 1.5 periods past counted edge N-2 in one run, and
# 15 ps before it in another.
test counter_post-1.5 {last later than 1.5 periods after counted edge N-2} -setup {
    set directory [counter_folder counter_last_late {
        5,3500 {burst2 {setup -15e-12}}
        6,5500 {burst2 {setup 15e-12}}
    }]
} -body {
    check [run_post counter $directory] [concat [error_counts {last,3500 1}] [list \
        setup_margin_ps_3500mhz -15 1  setup_margin_ps_5500mhz 15 1 \
        setup_margin_ps -15 1  ck2_to_last_ps_3500mhz [setup_ps 3500 125] 0.5]]
} -cleanup {
    removeDirectory counter_last_late
} -result ok

test counter_post-1.6 {a count bit away from its preset before a release} -setup {
    set directory [counter_folder counter_preset {
        6,2800 {preset {q0 1}}
        5,3500 {preset {q1 2}}
    }]
} -body {
    check [run_post counter $directory] [error_counts {preset,2800 1 preset,3500 1}]
} -cleanup {
    removeDirectory counter_preset
} -result ok

# The worst setup comes from the first run of the list, and of its carrier,
# and at 3500 MHz the worst early margin from the first run and the worst
# ck2 delay from the last.
test counter_post-1.7 {worst margins at the start of the list} -setup {
    set directory [counter_folder counter_worst_first {
        1,2800 {burst1 {setup 20e-12}}
        1,3500 {ck2 60e-12 last 50e-12}
        7,3500 {ck2 150e-12}
        7,5500 {burst2 {setup 40e-12}}
    }]
} -body {
    check [run_post counter $directory] [concat [error_counts] [list \
        setup_margin_ps_2800mhz 20 1  setup_margin_ps_5500mhz 40 1 \
        setup_margin_ps_3500mhz [setup_ps 3500 260] 1 \
        early_margin_ps_3500mhz 110 0.5  clock_to_ck2_ps_3500mhz 150 0.5 \
        ck2_to_last_ps_2800mhz [setup_ps 2800 160] 0.5 \
        ck2_to_last_ps_5500mhz [setup_ps 5500 180] 0.5 \
        setup_margin_ps 20 1  early_margin_ps 110 0.5]]
} -cleanup {
    removeDirectory counter_worst_first
} -result ok

# The same worst figures from the other end of each list
test counter_post-1.8 {worst margins at the end of the list} -setup {
    set directory [counter_folder counter_worst_last {
        1,2800 {burst2 {setup 40e-12}}
        1,3500 {ck2 150e-12}
        7,3500 {ck2 60e-12 last 50e-12}
        7,5500 {burst1 {setup 20e-12}}
    }]
} -body {
    check [run_post counter $directory] [concat [error_counts] [list \
        setup_margin_ps_2800mhz 40 1  setup_margin_ps_5500mhz 20 1 \
        setup_margin_ps_3500mhz [setup_ps 3500 260] 1 \
        early_margin_ps_3500mhz 110 0.5  clock_to_ck2_ps_3500mhz 150 0.5 \
        ck2_to_last_ps_2800mhz [setup_ps 2800 180] 0.5 \
        ck2_to_last_ps_5500mhz [setup_ps 5500 160] 0.5 \
        setup_margin_ps 20 1  early_margin_ps 110 0.5]]
} -cleanup {
    removeDirectory counter_worst_last
} -result ok

# ----------------------------------------------------------------------------
# Refused input
# ----------------------------------------------------------------------------

test counter_post-2.1 {a missing run is refused} -setup {
    set directory [counter_folder counter_missing]
    file delete [file join $directory counter_4_3500.txt]
} -body {
    refused [run_post counter $directory] "*20 runs, expected 21*"
} -cleanup {
    removeDirectory counter_missing
} -result ok

test counter_post-2.2 {an unexpected file name is refused} -setup {
    set code8 [counter_folder counter_code8]
    file copy [file join $code8 counter_7_2800.txt] [file join $code8 counter_8_2800.txt]
    set suffix [counter_folder counter_suffix]
    file copy [file join $suffix counter_1_5500.txt] [file join $suffix counter_1_5500_old.txt]
} -body {
    list [refused [run_post counter $code8] "*unexpected file*counter_8_2800.txt*"] \
        [refused [run_post counter $suffix] "*unexpected file*counter_1_5500_old.txt*"]
} -cleanup {
    removeDirectory counter_code8
    removeDirectory counter_suffix
} -result {ok ok}

test counter_post-2.3 {a run cut in a row or holding a nan is refused} -setup {
    set cut [counter_folder counter_cut]
    garble [file join $cut counter_3_3500.txt] cut
    set nan [counter_folder counter_nan]
    garble [file join $nan counter_6_5500.txt] nan
} -body {
    list [refused [run_post counter $cut] "*counter_3_3500.txt*fields, the header has 12*"] \
        [refused [run_post counter $nan] "*counter_6_5500.txt*holds 'nan'*"]
} -cleanup {
    removeDirectory counter_cut
    removeDirectory counter_nan
} -result {ok ok}

# A simulation stopped during the rest after the second burst leaves whole
# rows and only two releases.
test counter_post-2.4 {a run that ends after its second burst is refused} -setup {
    set directory [counter_folder counter_short]
    set path [file join $directory counter_2_2800.txt]
    set channel [open $path]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    # At code 2 the first two segments are 20 and 23 periods.
    set stop [expr {0.4e-9 + 43 / 2.8e9 + $rest + 0.3e-9}]
    set kept [lmap line $lines {
        if {[string is double -strict [lindex $line 0]] && [lindex $line 0] > $stop} break
        set line
    }]
    set channel [open $path w]
    puts $channel [join $kept \n]
    close $channel
} -body {
    refused [run_post counter $directory] "*counter_2_2800.txt has 2 releases and 2 ends*"
} -cleanup {
    removeDirectory counter_short
} -result ok

test counter_post-2.5 {a run without the wrap flag is refused} -setup {
    set directory [counter_folder counter_no_wrap]
    set path [file join $directory counter_5_2800.txt]
    set channel [open $path]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    set channel [open $path w]
    foreach line $lines {
        puts $channel " [join [lrange [regexp -all -inline {\S+} $line] 0 end-1] { }]"
    }
    close $channel
} -body {
    refused [run_post counter $directory] "*no column 'v(xcount.wrap)'*"
} -cleanup {
    removeDirectory counter_no_wrap
} -result ok

# ----------------------------------------------------------------------------
# Margins, reference edges and coverage
# ----------------------------------------------------------------------------

# A burst whose last rises before clock edge N-2 is an error, and its rise
# still sets the early margin.
test counter_post-3.1 {an early last gives a negative early margin} -setup {
    set directory [counter_folder counter_early_margin {4,2800 {burst1 {early -20e-12}}}]
} -body {
    check [run_post counter $directory] {
        last_errors_2800mhz 1 0  early_margin_ps_2800mhz -20 0.5  early_margin_ps -20 0.5
    }
} -cleanup {
    removeDirectory counter_early_margin
} -result ok

# With no last in any burst no margin is measured, so none may print, and
# surely not as a starting value of 1 s (1e12 ps).
test counter_post-3.2 {no margin is printed when last never rises} -setup {
    set directory [counter_folder counter_no_last \
        [every_run {burst1 {missing 1} burst2 {missing 1}}]]
} -body {
    set figures [dict get [run_post counter $directory] figures]
    list [dict get $figures last_errors] [lmap name {setup_margin_ps early_margin_ps} {
        expr {[dict exists $figures $name] && [dict get $figures $name] > 1e6}
    }]
} -cleanup {
    removeDirectory counter_no_last
} -result {42 {0 0}}

# A buffer delay of 200 ps is longer than half a 2.8 GHz period, so the
# tank crossing nearest a clock edge less the delay is not always the
# counted one. At 5.5 GHz every last is 97 ps late against counted edge N-2.
test counter_post-3.3 {a buffer delay beyond half a period at 2.8 GHz} -setup {
    set directory [counter_folder counter_slow_buffer \
        [every_run {delay 200e-12 reload 400e-12}]]
} -body {
    check [run_post counter $directory] [list \
        buffer_delay_ps 200 0.5  last_errors_5500mhz 14 0 \
        setup_margin_ps_5500mhz [setup_ps 5500 370] 1]
} -cleanup {
    removeDirectory counter_slow_buffer
} -result ok

# The buffer is 60 ps slower at 5.5 GHz than at 2.8 GHz, more than a
# quarter period there, so a delay taken at 2.8 GHz points nearer the
# rising crossing after counted edge N-2. A last 20 ps late must fail.
test counter_post-3.4 {a buffer delay that grows with the carrier} -setup {
    set changes [every_run {delay 100e-12} 5500]
    dict set changes 4,5500 {delay 100e-12 burst1 {setup -20e-12}}
    set directory [counter_folder counter_buffer_spread $changes]
} -body {
    check [run_post counter $directory] {
        last_errors_5500mhz 1 0  setup_margin_ps_5500mhz -20 1
    }
} -cleanup {
    removeDirectory counter_buffer_spread
} -result ok

# At N=4 the free-run segment holds three div_out edges, and the second
# division, by 6, is wrong.
test counter_post-3.5 {a wrong second free-run division} -setup {
    set directory [counter_folder counter_second_division {1,3500 {divide {4 4 6}}}]
} -body {
    check [run_post counter $directory] {division_errors_3500mhz 1 0  division_errors 1 0}
} -cleanup {
    removeDirectory counter_second_division
} -result ok

# A missing run must not be hidden by a file of a fourth carrier, which
# keeps the number of files at 21.
test counter_post-3.6 {a missing run beside a stray carrier is refused} -setup {
    set directory [counter_folder counter_stray]
    file rename [file join $directory counter_4_5500.txt] \
        [file join $directory counter_4_5350.txt]
} -body {
    refused [run_post counter $directory] "*"
} -cleanup {
    removeDirectory counter_stray
} -result ok

# The last burst is N + 1 periods long, so 1.9 periods past clock edge N
# lies 0.4 periods plus the buffer delay after the tank stops. Ck2 returning
# high 100 ps after run falls is no count of the prescaler.
test counter_post-3.7 {ck2 back high after run falls is no prescaler error} -setup {
    set directory [counter_folder counter_ck2_reload {3,2800 {reload 100e-12}}]
} -body {
    check [run_post counter $directory] [error_counts]
} -cleanup {
    removeDirectory counter_ck2_reload
} -result ok

# No clock at 2.8 GHz leaves no buffer delay to measure. The script must
# print the error counts or name the missing clock, and not stop in expr.
test counter_post-3.8 {no clock edge at 2.8 GHz} -setup {
    set directory [counter_folder counter_no_clock [every_run {dead 1} 2800]]
} -body {
    set run [run_post counter $directory]
    set reason [lindex [split [dict get $run stderr] \n] 0]
    if {[check $run {last_errors_2800mhz 14 0}] eq "ok" || [refused $run "*clk_stop*"] eq "ok"
            && [string match "*clk_stop*" $reason]} {
        return ok
    }
    return $reason
} -cleanup {
    removeDirectory counter_no_clock
} -result ok

removeDirectory counter_exact
cleanupTests
