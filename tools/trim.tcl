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
}

# ----------------------------------------------------------------------------
# One free-running point: carrier from div_out and from the tank, and swing
# ----------------------------------------------------------------------------

proc trim::deck_text {cap bias} {
    global root env
    set lines [list "trim point cap $cap bias $bias" \
        ".include $env(SIGNOFF_HEADER)" \
        ".include $env(SIGNOFF_NETLIST)" \
        ".include $root/benches/stimulus.spice" \
        ".include $root/cells/lucid_burst.spice" \
        ".include $root/cells/tank_inductor.spice" \
        "vdda vdda 0 \{vdd\}" \
        "vddd vddd 0 \{vddd\}" \
        "vbias_i bias_i 0 pwl(0 0 0.2n 0 0.25n \{vddd\})" \
        "vrun_i run_i 0 pwl(0 0 1.2n 0 1.25n \{vddd\})" \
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
        "option reltol=1e-4" \
        "tran 2p 13.5n 0 10p" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "option numdgt=12" \
        "wrdata point.txt v(run) v(xdut.tank_p) v(xdut.tank_n) v(ant_p) v(ant_n) v(div_out)" \
        ".endc" \
        ".end"
    return [join $lines \n]
}

proc trim::simulate {cap bias} {
    global env
    variable points
    variable sims
    variable divide
    set key [list $cap $bias]
    if {[dict exists $points $key]} {
        return [dict get $points $key]
    }

    set folder $env(SIGNOFF_DIR)
    set deck [file join $folder point.sp]
    set channel [open $deck w]
    puts $channel [deck_text $cap $bias]
    close $channel
    file delete [file join $folder point.txt]
    if {[catch {exec ngspice -b $deck >& [file join $folder point.log]}]} {
        error "ngspice failed at cap $cap bias $bias, see point.log"
    }
    incr sims

    set vddd $env(SIGNOFF_VDDD)
    set table [measure::read_table [file join $folder point.txt]]
    set times [measure::column $table time]
    set release [lindex [measure::edges $times [measure::column $table v(run)] \
        [expr {$vddd / 2}] rise] 0]
    if {$release eq ""} {
        error "run never rose at cap $cap bias $bias"
    }
    # The tank is released 1 ns after bias_en, before the bias has settled,
    # and measured from 4 ns after bias_en on, which the bias budget allows.
    # That leaves 32 periods at 3.5 GHz before the run ends.
    set settled [expr {$release + 3e-9}]

    # A bias code too low to keep the tank swinging leaves the tank and
    # div_out flat. The swing is still a figure, and the frequencies are
    # left empty, so only a search that needs them stops.
    set diff [measure::difference $table v(xdut.tank_p) v(xdut.tank_n)]
    if {[catch {measure::frequency $times $diff $settled} tank]} {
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

    set point [dict create pin_ghz $pin_ghz tank_ghz $tank_ghz \
        swing_mv [expr {$swing * 1e3}] tank_mv [expr {$amplitude * 1e3}]]
    dict set points $key $point
    return $point
}

# Command prefixes for trim_search, which appends the code it varies.
proc trim::pin_ghz {bias cap} {
    set value [dict get [simulate $cap $bias] pin_ghz]
    if {$value eq ""} {
        error "div_out is flat at cap $cap bias $bias"
    }
    return $value
}

# Swing at a bias code, or 0 where that code takes the tank over its limit.
# The PMOS shunt starts to conduct at the peaks above it, so such a code is
# never chosen, whatever its swing.
proc trim::swing_mv {cap bias} {
    variable tank_limit_mv
    set point [simulate $cap $bias]
    if {[dict get $point tank_mv] > $tank_limit_mv} {
        return 0
    }
    return [dict get $point swing_mv]
}

# ----------------------------------------------------------------------------
# Procedure for one target
# ----------------------------------------------------------------------------

# Capacitor code nearest target at one bias code. The search starts from a
# bracket of two codes around guess and doubles it until it holds the
# target, so a good guess costs three runs instead of a bisection of the
# whole bank.
proc trim::search_code {bias target guess} {
    set measure [list trim::pin_ghz $bias]
    set half 1
    while 1 {
        set low [expr {max(0, $guess - $half)}]
        set high [expr {min(63, $guess + $half)}]
        if {[trim_search::measure $measure $low] >= $target
                && [trim_search::measure $measure $high] <= $target} {
            break
        }
        if {$low == 0 && $high == 63} {
            error "target $target GHz lies outside the bank at bias $bias"
        }
        set half [expr {2 * $half}]
    }
    set pair [trim_search::bisect $measure $target $low $high]
    return [trim_search::nearer $measure $target $pair]
}

# First guess from one run at the middle code, with 1/f^2 taken as linear
# in the code and the bank's slope from the design (code 63 holds 2.73 times
# the capacitance of code 0). The end codes are not run, because at the slow
# corners the prescaler cannot follow code 0.
proc trim::guess {bias target} {
    variable bank_slope
    set f_middle [pin_ghz $bias 32]
    set ratio [expr {($f_middle / $target)**2}]
    set code [expr {($ratio * (1 + 32 * $bank_slope) - 1) / $bank_slope}]
    return [expr {max(0, min(63, round($code)))}]
}

# Lowest bias code whose swing reaches the goal, walked from the middle
# code, whose run the capacitor search has already made. A swing that grows
# with the code gives the same answer as a scan from code 0 with one or two
# runs fewer.
proc trim::pick_bias {cap} {
    variable middle_bias
    variable swing_goal_mv
    set measure [list trim::swing_mv $cap]
    set code $middle_bias
    if {[trim_search::measure $measure $code] >= $swing_goal_mv} {
        while {$code > 0
                && [trim_search::measure $measure [expr {$code - 1}]] >= $swing_goal_mv} {
            incr code -1
        }
        return $code
    }
    while {$code < 3} {
        incr code
        if {[trim_search::measure $measure $code] >= $swing_goal_mv} {
            return $code
        }
    }
    error "no bias code reaches $swing_goal_mv mV at cap $cap"
}

proc trim::trim_target {target} {
    variable middle_bias
    variable swing_goal_mv

    # capacitor code at the middle bias code
    set cap [search_code $middle_bias $target [guess $middle_bias $target]]

    # lowest bias code that reaches the swing goal
    set bias [pick_bias $cap]

    # capacitor code again at that bias code, nearer of the final bracket
    if {$bias != $middle_bias} {
        set cap [search_code $bias $target $cap]
    }
    return [dict merge [dict create target_ghz $target cap $cap bias $bias] \
        [simulate $cap $bias]]
}

# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

proc trim::main {} {
    global env
    variable targets_ghz
    variable sims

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
        }
    }

    # trim table, as the tester would write it
    set channel [open [file join $folder trim_table.txt] w]
    puts $channel [format "%-10s %-5s %-5s %-10s %-10s %-9s %-9s" \
        target_ghz cap bias pin_ghz tank_ghz swing_mv tank_mv]
    foreach row $table {
        dict with row {
            puts $channel [format "%-10.3f %-5d %-5d %-10.4f %-10.4f %-9.1f %-9.1f" \
                $target_ghz $cap $bias $pin_ghz $tank_ghz $swing_mv $tank_mv]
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
