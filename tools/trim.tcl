# ----------------------------------------------------------------------------
# trim.tcl   production trim: capacitor and bias codes per target
# ----------------------------------------------------------------------------
# Run as a signoff command bench: tclsh tools/trim.tcl
# The transistor netlist comes from $SIGNOFF_HEADER and $SIGNOFF_NETLIST, and
# every run works in $SIGNOFF_DIR.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools measure.tcl]
source [file join $root tools trim_search.tcl]

namespace eval trim {
    variable targets_ghz {3.5 4.0 4.5}
    variable swing_goal_mv 220
    variable tank_limit_mv 800
    variable middle_bias 2
    variable divide 16
    variable bank_slope [expr {1.73 / 63}]
    variable points [dict create]
    variable sims 0

    # record of one point, in ns
    variable bias_ns     0.2
    variable release_ns  2.2
    variable settle_ns   2.0
    variable window_ns   9.6

    # The 4 ps step limit holds the integration's error on the carrier
    # under about 0.1%, where a 10 ps limit read it 0.5% low. Its last step
    # can be a few fs long, so the points print 15 digits to keep their
    # times apart.
    variable reltol      1e-4
    variable step_ps     4
    variable code0_ghz   4.85
}

# ----------------------------------------------------------------------------
# One free-running point: carrier from div_out and from the tank, and swing
# ----------------------------------------------------------------------------

# The tank runs free from release_ns. div_out first rises about 17 carrier
# cycles after release and then every 16, so the run stops on its second
# rise, once the cycle count passes 25 at the expected carrier. That takes
# 16 periods of div_out and more than 20 of the tank from a settled tank, and
# about two thirds of a fixed record. With no expected carrier, or where
# div_out stays flat, the run goes on to window_ns past the settling time.
proc trim::deck_text {cap bias {expected_ghz {}}} {
    global root env
    variable bias_ns
    variable release_ns
    variable settle_ns
    variable window_ns
    variable reltol
    variable step_ps
    set bias_on [format %.3fn $bias_ns]
    set release [format %.3fn $release_ns]
    # The record ends half a step off the step grid. A record of 13.8 ns,
    # 3450 steps, stopped ngspice with a time step too small at its last
    # point, and 1 ps either side of it ran through.
    set stop [format %.3fn [expr {$release_ns + $settle_ns + $window_ns
        + $step_ps * 0.5e-3}]]
    if {$expected_ghz eq ""} {
        set breakpoint {}
    } else {
        set after [expr {$release_ns + 25.0 / $expected_ghz}]
        set breakpoint [format "stop when time > %.3fn when v(div_out) > %.3f" \
            $after [expr {$env(SIGNOFF_VDDD) / 2.0}]]
    }
    set lines [list "trim point cap $cap bias $bias" \
        ".include $env(SIGNOFF_HEADER)" \
        ".include $env(SIGNOFF_NETLIST)" \
        ".include $root/benches/stimulus.spice" \
        ".include $root/cells/lucid_burst.spice" \
        ".include $root/cells/tank_inductor.spice" \
        "vdda vdda 0 \{vdd\}" \
        "vddd vddd 0 \{vddd\}" \
        "vbias_i bias_i 0 pwl(0 0 $bias_on 0 [format %.3fn [expr {$bias_ns + 0.05}]] \{vddd\})" \
        "vrun_i run_i 0 pwl(0 0 $release 0 [format %.3fn [expr {$release_ns + 0.05}]] \{vddd\})" \
        "vfree_i free_i 0 \{vddd\}" \
        "vn_i n_i 0 \{vddd\}"]
    foreach bit {0 1 2 3 4 5} {
        lappend lines "vc${bit}_i c${bit}_i 0 \{[expr {($cap >> $bit) & 1}]*vddd\}"
        lappend lines "xd_c$bit c${bit}_i cap$bit vddd 0 bench_drive"
    }
    foreach bit {0 1} {
        lappend lines "vib${bit}_i ib${bit}_i 0 \{[expr {($bias >> $bit) & 1}]*vddd\}"
        lappend lines "xd_ib$bit ib${bit}_i ibias$bit vddd 0 bench_drive"
    }
    lappend lines \
        "xd_bias bias_i bias_en vddd 0 bench_drive" \
        "xd_run run_i run vddd 0 bench_drive" \
        "xd_free free_i free_run vddd 0 bench_drive" \
        "xd_n n_i n_code vddd 0 bench_drive" \
        "xdut bias_en run free_run cap0 cap1 cap2 cap3 cap4 cap5 ibias0 ibias1\
            n_code n_code n_code ant_p ant_n done div_out vdda vddd 0 lucid_burst" \
        "xant ant_p ant_n 0 bench_antenna" \
        "cdiv div_out 0 1p" \
        ".save v(run) v(xdut.tank_p) v(xdut.tank_n) v(ant_p) v(ant_n) v(div_out)" \
        ".control" \
        "set num_threads=1" \
        "option klu" \
        "option reltol=$reltol" \
        $breakpoint \
        "tran 1p $stop 0 ${step_ps}p" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "option numdgt=15" \
        "wrdata point.txt v(run) v(xdut.tank_p) v(xdut.tank_n) v(ant_p) v(ant_n) v(div_out)" \
        ".endc" \
        ".end"
    return [join $lines \n]
}

proc trim::simulate {cap bias} {
    variable points
    set key [list $cap $bias]
    if {[dict exists $points $key]} {
        return [dict get $points $key]
    }

    # A carrier far from the expected one can stop the run on the first
    # rise of div_out, and that point is run again with the full record.
    set point [run_point $cap $bias [expected_ghz $cap $bias]]
    if {[dict get $point pin_ghz] eq "" && [dict get $point tank_ghz] ne ""} {
        set point [run_point $cap $bias]
    }
    dict set points $key $point
    return $point
}

proc trim::run_point {cap bias {expected_ghz {}}} {
    global env
    variable sims
    set folder $env(SIGNOFF_DIR)
    set deck [file join $folder point.sp]
    set channel [open $deck w]
    puts $channel [deck_text $cap $bias $expected_ghz]
    close $channel
    file delete [file join $folder point.txt]
    if {[catch {exec ngspice -b $deck >& [file join $folder point.log]}]} {
        error "ngspice failed at cap $cap bias $bias, see point.log"
    }
    incr sims
    if {[catch {read_point [file join $folder point.txt] $env(SIGNOFF_VDDD)} point]} {
        error "cap $cap bias $bias: $point"
    }
    return $point
}

# Carrier from div_out and from the tank, swing and tank amplitude of one
# record. The bias settles while the tank is shunted, and the tank is
# measured from settle_ns after release, once its amplitude has settled.
# The tank's carrier is the mean over at least 16 periods there, the span
# of one div_out period.
proc trim::read_point {path vddd} {
    variable settle_ns
    variable divide
    set table [measure::read_table $path]
    set times [measure::column $table time]
    set release [lindex [measure::edges $times [measure::column $table v(run)] \
        [expr {$vddd / 2}] rise] 0]
    if {$release eq ""} {
        error "run never rose"
    }
    set settled [expr {$release + $settle_ns * 1e-9}]

    # A bias code too low to keep the tank swinging leaves the tank and
    # div_out flat. The swing is still a figure, and the frequencies are
    # left empty, so only a search that needs them stops.
    set diff [measure::difference $table v(xdut.tank_p) v(xdut.tank_n)]
    if {[catch {measure::frequency $times $diff $settled 16} tank]} {
        set tank_ghz {}
    } else {
        set tank_ghz [expr {$tank / 1e9}]
    }
    set divided {}
    foreach time [measure::edges $times [measure::column $table v(div_out)] \
            [expr {$vddd / 2}] rise] {
        if {$time > $settled} {
            lappend divided $time
        }
    }
    if {[llength $divided] < 2} {
        set pin_ghz {}
    } else {
        set pin_ghz [expr {$divide / [measure::mean_period $divided] / 1e9}]
    }
    set antenna [measure::difference $table v(ant_p) v(ant_n)]
    set swing [measure::peak_abs $times $antenna $settled [lindex $times end]]
    set amplitude [measure::peak_abs $times $diff $settled [lindex $times end]]

    return [dict create pin_ghz $pin_ghz tank_ghz $tank_ghz \
        swing_mv [expr {$swing * 1e3}] tank_mv [expr {$amplitude * 1e3}]]
}

# Command prefixes for trim_search, which appends the code it varies.
proc trim::pin_ghz {bias cap} {
    set value [dict get [simulate $cap $bias] pin_ghz]
    if {$value eq ""} {
        error "div_out is flat at cap $cap bias $bias"
    }
    return $value
}

# Swing at a bias code. A code whose tank leaves div_out flat counts as no
# swing, because the counter would not see that carrier either.
proc trim::swing_mv {cap bias} {
    set point [simulate $cap $bias]
    if {[dict get $point pin_ghz] eq ""} {
        return 0
    }
    return [dict get $point swing_mv]
}

# ----------------------------------------------------------------------------
# Bank model from the points already run
# ----------------------------------------------------------------------------
# 1/f^2 is taken as linear in the capacitor code. The bias code moves the
# carrier by a fraction of an LSB, so a point at another bias code serves
# where this one has none. The slope comes from two points at one bias code,
# else from the design (code 63 holds 2.73 times the capacitance of code 0).

# Measured carriers as a dict of bias code -> list of {cap ghz}
proc trim::known {} {
    variable points
    set known [dict create]
    dict for {key point} $points {
        lassign $key cap bias
        if {[dict get $point pin_ghz] ne ""} {
            dict lappend known $bias [list $cap [dict get $point pin_ghz]]
        }
    }
    return $known
}

# Point of the pool nearest by the index given (0 the code, 1 the carrier)
proc trim::nearest {pool index value} {
    set best {}
    foreach pair $pool {
        set distance [expr {abs([lindex $pair $index] - $value)}]
        if {$best eq "" || $distance < [lindex $best 0]} {
            set best [list $distance {*}$pair]
        }
    }
    return [lrange $best 1 2]
}

# {code ghz slope} near target_ghz, or an empty list with nothing run yet
proc trim::fit {bias target_ghz {code {}}} {
    variable bank_slope
    set known [known]
    if {[dict size $known] == 0} {
        return {}
    }
    set pool [expr {[dict exists $known $bias] ? [dict get $known $bias]
        : [concat {*}[dict values $known]]}]
    if {$code eq ""} {
        lassign [nearest $pool 1 $target_ghz] code_ref f_ref
    } else {
        lassign [nearest $pool 0 $code] code_ref f_ref
    }
    set slope [expr {1.0 / ($f_ref * $f_ref) * $bank_slope
        / (1 + $code_ref * $bank_slope)}]

    # measured slope from the two points nearest the target at one bias code
    foreach candidate [list $bias {*}[dict keys $known]] {
        if {![dict exists $known $candidate]} {
            continue
        }
        set near [lsort -real -index 0 [lmap pair [dict get $known $candidate] {
            list [expr {abs([lindex $pair 1] - $target_ghz)}] {*}$pair
        }]]
        lassign [lindex $near 0] - c1 f1
        foreach pair [lrange $near 1 end] {
            lassign $pair - c2 f2
            if {$c2 != $c1} {
                set measured [expr {(1.0 / ($f2 * $f2) - 1.0 / ($f1 * $f1))
                    / ($c2 - $c1)}]
                if {$measured > 0} {
                    return [list $code_ref $f_ref $measured]
                }
                break
            }
        }
    }
    return [list $code_ref $f_ref $slope]
}

# Expected carrier at a point, from the fit, else from the design's code-0
# carrier
proc trim::expected_ghz {cap bias} {
    variable bank_slope
    variable code0_ghz
    set design [expr {$code0_ghz / sqrt(1 + $cap * $bank_slope)}]
    set model [fit $bias $design $cap]
    if {$model eq ""} {
        return $design
    }
    lassign $model code_ref f_ref slope
    set y [expr {1.0 / ($f_ref * $f_ref) + $slope * ($cap - $code_ref)}]
    return [expr {1.0 / sqrt($y)}]
}

# ----------------------------------------------------------------------------
# Procedure for one target
# ----------------------------------------------------------------------------

# Fractional capacitor code expected to give target at one bias code. With
# nothing run yet, the middle code is run first. The end codes are never
# run for a guess, because at the slow corners the prescaler cannot follow
# code 0.
proc trim::guess {bias target} {
    set model [fit $bias $target]
    if {$model eq ""} {
        pin_ghz $bias 32
        set model [fit $bias $target]
    }
    lassign $model code_ref f_ref slope
    set code [expr {$code_ref + (1.0 / ($target * $target)
        - 1.0 / ($f_ref * $f_ref)) / $slope}]
    return [expr {max(0.0, min(63.0, $code))}]
}

# Capacitor code nearest target at one bias code. The search starts from
# the two codes around the guess and widens the bracket, doubling its step,
# on the side where the target lies, so a good guess costs two runs. The
# bisection then ends on an adjacent pair, and the nearer code is kept.
proc trim::search_code {bias target guess} {
    set measure [list trim::pin_ghz $bias]
    set low [expr {min(62, int(floor($guess)))}]
    set high [expr {$low + 1}]
    set step 1
    while 1 {
        if {[trim_search::measure $measure $low] < $target} {
            if {$low == 0} {
                error "target $target GHz lies outside the bank at bias $bias"
            }
            set high $low
            set low [expr {max(0, $low - $step)}]
        } elseif {[trim_search::measure $measure $high] > $target} {
            if {$high == 63} {
                error "target $target GHz lies outside the bank at bias $bias"
            }
            set low $high
            set high [expr {min(63, $high + $step)}]
        } else {
            break
        }
        set step [expr {2 * $step}]
    }
    set pair [trim_search::bisect $measure $target $low $high]
    return [trim_search::nearer $measure $target $pair]
}

# Lowest bias code whose swing reaches the goal, walked from the middle
# code, whose run the capacitor search has already made. A code that takes
# the tank over its limit is never chosen, because the PMOS shunt starts to
# conduct at the peaks above it. Every higher code swings the tank further,
# so then no code is left.
proc trim::pick_bias {cap} {
    variable middle_bias
    variable swing_goal_mv
    variable tank_limit_mv
    set measure [list trim::swing_mv $cap]
    set code $middle_bias
    if {[trim_search::measure $measure $code] >= $swing_goal_mv} {
        while {$code > 0
                && [trim_search::measure $measure [expr {$code - 1}]] >= $swing_goal_mv} {
            incr code -1
        }
    } else {
        while {[trim_search::measure $measure $code] < $swing_goal_mv} {
            if {$code == 3} {
                error "no bias code reaches $swing_goal_mv mV at cap $cap"
            }
            incr code
        }
    }
    set tank [dict get [simulate $cap $code] tank_mv]
    if {$tank > $tank_limit_mv} {
        error "no bias code reaches $swing_goal_mv mV within the $tank_limit_mv mV\
            tank limit at cap $cap (bias $code: [format %.0f $tank] mV)"
    }
    return $code
}

proc trim::trim_target {target} {
    variable middle_bias
    variable swing_goal_mv
    variable tank_limit_mv

    # capacitor code at the middle bias code
    set cap [search_code $middle_bias $target [guess $middle_bias $target]]

    # lowest bias code that reaches the swing goal
    set bias [pick_bias $cap]

    # capacitor code again at that bias code, nearer of the final bracket
    if {$bias != $middle_bias} {
        set cap [search_code $bias $target [guess $bias $target]]
    }

    # swing checked once more at the final codes
    set point [simulate $cap $bias]
    if {[dict get $point tank_ghz] eq ""} {
        error "no tank carrier measured at cap $cap bias $bias"
    }
    set check ok
    if {[dict get $point swing_mv] < $swing_goal_mv
            || [dict get $point tank_mv] > $tank_limit_mv} {
        set check fail
    }
    return [dict merge [dict create target_ghz $target cap $cap bias $bias \
        check $check] $point]
}

# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

proc trim::main {} {
    global env
    variable targets_ghz
    variable sims
    variable points

    # ngspice reads the kit's start-up file from the working folder
    set folder $env(SIGNOFF_DIR)
    cd $folder
    set init [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
    set channel [open .spiceinit w]
    puts $channel [string map [list {$PDK_ROOT/$PDK} $env(PDK_ROOT)/ihp-sg13g2] \
        [exec cat $init]]
    puts $channel "set num_threads=1"
    close $channel

    # A target that cannot be trimmed (div_out flat, or the target outside
    # the bank) is reported and counted, and the worst figures are printed
    # only when every target was trimmed.
    set table {}
    set failures 0
    foreach target $targets_ghz {
        if {[catch {trim_target $target} row options]} {
            if {[string match "ngspice failed*" $row]} {
                return -options $options $row
            }
            puts stderr "target $target GHz: $row"
            incr failures
        } else {
            lappend table $row
            if {[dict get $row check] ne "ok"} {
                puts stderr "target $target GHz: cap [dict get $row cap] bias\
                    [dict get $row bias] fails the swing check"
            }
        }
    }

    # trim table, as the tester would write it
    set channel [open [file join $folder trim_table.txt] w]
    puts $channel [format "%-10s %-5s %-5s %-10s %-10s %-9s %-9s %-5s" \
        target_ghz cap bias pin_ghz tank_ghz swing_mv tank_mv check]
    foreach row $table {
        dict with row {
            puts $channel [format "%-10.3f %-5d %-5d %-10.4f %-10.4f %-9.1f %-9.1f %-5s" \
                $target_ghz $cap $bias $pin_ghz $tank_ghz $swing_mv $tank_mv $check]
        }
    }
    close $channel

    # every point run, for the record
    set channel [open [file join $folder trim_points.txt] w]
    puts $channel [format "%-5s %-5s %-10s %-10s %-9s %-9s" \
        cap bias pin_ghz tank_ghz swing_mv tank_mv]
    dict for {key point} $points {
        dict with point {
            puts $channel [format "%-5d %-5d %-10s %-10s %-9.1f %-9.1f" {*}$key \
                $pin_ghz $tank_ghz $swing_mv $tank_mv]
        }
    }
    close $channel

    # figures: the carrier from the tank, with the pin's reading beside it
    set errors {}
    set swings {}
    foreach row $table {
        dict with row {
            set label [string map {. p} $target_ghz]
            puts "cap_$label = $cap"
            puts "bias_$label = $bias"
            puts "tank_ghz_$label = $tank_ghz"
            puts "div_out_ghz_$label = $pin_ghz"
            puts "tank_mv_$label = $tank_mv"
            lappend errors [expr {abs($tank_ghz - $target_ghz) / $target_ghz * 100}]
            lappend swings $swing_mv
        }
    }
    puts "simulations = $sims"
    puts "trim_failures = $failures"
    if {$failures == 0} {
        puts "error_pct = [lindex [measure::worst_max $errors] 0]"
        puts "swing_mv = [lindex [measure::worst_min $swings] 0]"
    }
}

# Run only as a command, so the tests can source the procedures.
if {[file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch trim::main message]} {
        puts stderr $message
        exit 1
    }
}
