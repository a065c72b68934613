# ----------------------------------------------------------------------------
# model_bench.tcl   model parameters from block runs, main-lobe comparison
# ----------------------------------------------------------------------------
# Run as a signoff command bench: tclsh model/model_bench.tcl
# The transistor netlist comes from $SIGNOFF_HEADER and $SIGNOFF_NETLIST, and
# every run works in $SIGNOFF_DIR.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools measure.tcl]
source [file join $root tools spectrum.tcl]

namespace eval model_bench {
    variable l_tank     3.0e-9
    variable target_hz  4.0e9
    variable n_code     7
    variable cycles     16
    variable bias_code  2

    # free-running records, in ns: bias on, release, and the carrier and
    # amplitude read from settle_ns after release over free_periods
    variable free_bias_ns    0.2
    variable free_release_ns 1.7
    variable free_settle_ns  1.5
    variable free_periods    8

    # The records are long enough for free_periods and two more at the
    # lowest carrier of each end code over the corners, less 8%.
    variable lowest_code0_ghz  4.4
    variable lowest_code63_ghz 2.75

    # burst record, in ns, with a bias phase of one 200 MHz clock. It runs
    # on 2 ns past the burst that the fit expects, which leaves room for the
    # release and stop delays, the ring-down and a carrier 20% below the fit.
    variable burst_bias_ns    0.2
    variable burst_release_ns 5.2
    variable burst_tail_ns    2.0

    # An 8 ps step limit reads the carrier about 0.4% low at code 0, but the
    # model takes its bank from the same records, so the lobes still agree.
    # At tt the widths agreed within 0.16% with a 4 ps limit (cap 21) and
    # 0.02% with 8 ps (cap 20), and the 8 ps burst took 60% of the CPU time.
    variable reltol  1e-4
    variable step_ps 8
}

# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

# Deck of one or more transient runs of the macro. Each run is a list of
# cap, free_run (0 or 1), stop time in ns and the vector file it writes.
proc model_bench::deck_text {title bias_ns release_ns runs} {
    global root env
    variable reltol
    variable step_ps
    variable n_code
    variable bias_code
    set bias_on [format %.3fn $bias_ns]
    set bias_up [format %.3fn [expr {$bias_ns + 0.05}]]
    set release [format %.3fn $release_ns]
    set release_up [format %.3fn [expr {$release_ns + 0.05}]]
    set lines [list $title \
        ".include $env(SIGNOFF_HEADER)" \
        ".include $env(SIGNOFF_NETLIST)" \
        ".include $root/benches/stimulus.spice" \
        ".include $root/cells/lucid_burst.spice" \
        ".include $root/cells/tank_inductor.spice" \
        ".param c0 = 0 c1 = 0 c2 = 0 c3 = 0 c4 = 0 c5 = 0" \
        ".param free_level = 0" \
        "vdda vdda 0 \{vdd\}" \
        "vddd vddd 0 \{vddd\}" \
        "vbias_i bias_i 0 pwl(0 0 $bias_on 0 $bias_up \{vddd\})" \
        "vrun_i run_i 0 pwl(0 0 $release 0 $release_up \{vddd\})" \
        "vfree_i free_i 0 \{free_level*vddd\}" \
        "xd_bias bias_i bias_en vddd 0 bench_drive" \
        "xd_run run_i run vddd 0 bench_drive" \
        "xd_free free_i free_run vddd 0 bench_drive"]
    foreach bit {0 1 2 3 4 5} {
        lappend lines "vc${bit}_i c${bit}_i 0 \{c$bit*vddd\}" \
            "xd_c$bit c${bit}_i cap$bit vddd 0 bench_drive"
    }
    foreach bit {0 1} {
        lappend lines "vib${bit}_i ib${bit}_i 0 \{[expr {($bias_code >> $bit) & 1}]*vddd\}" \
            "xd_ib$bit ib${bit}_i ibias$bit vddd 0 bench_drive"
    }
    foreach bit {0 1 2} {
        lappend lines "vn${bit}_i n${bit}_i 0 \{[expr {($n_code >> $bit) & 1}]*vddd\}" \
            "xd_n$bit n${bit}_i n_code$bit vddd 0 bench_drive"
    }
    lappend lines \
        "xdut bias_en run free_run cap0 cap1 cap2 cap3 cap4 cap5 ibias0 ibias1\
            n_code0 n_code1 n_code2 ant_p ant_n done div_out vdda vddd 0 lucid_burst" \
        "xant ant_p ant_n 0 bench_antenna" \
        "cdiv div_out 0 1p" \
        ".save v(run) v(xdut.tank_p) v(xdut.tank_n) v(ant_p) v(ant_n) v(xdut.xcore.shunt_g)" \
        ".control" \
        "set num_threads=1" \
        "option klu" \
        "option reltol=$reltol" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "option numdgt=15"
    foreach run $runs {
        lassign $run cap free stop_ns path
        set bits [lmap bit {0 1 2 3 4 5} {expr {($cap >> $bit) & 1}}]
        foreach bit {0 1 2 3 4 5} level $bits {
            lappend lines "alterparam c$bit = $level"
        }
        lappend lines \
            "alterparam free_level = $free" \
            "reset" \
            "tran 1p [format %.3fn $stop_ns] 0 ${step_ps}p" \
            "wrdata $path v(run) v(xdut.tank_p) v(xdut.tank_n) v(ant_p) v(ant_n) v(xdut.xcore.shunt_g)"
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]
}

proc model_bench::simulate {name text} {
    set deck $name.sp
    set channel [open $deck w]
    puts $channel $text
    close $channel
    if {[catch {exec ngspice -b $deck >& $name.log}]} {
        error "ngspice failed on $deck, see $name.log"
    }
}

# ----------------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------------

# half_peaks times values t_from t_to ?hysteresis? -> flat list of time and
# signed peak of every half cycle completed inside the window. A half cycle
# starts when the signal leaves the hysteresis band on the other side.
proc model_bench::half_peaks {times values t_from t_to {hysteresis 0.005}} {
    measure::check_vectors half_peaks $times $values
    measure::check_window half_peaks $times $t_from $t_to
    set half [expr {$hysteresis / 2.0}]
    set result {}
    set side 0
    set peak 0.0
    set peak_time {}
    foreach t $times v $values {
        if {$t < $t_from} {
            continue
        }
        if {$t > $t_to} {
            break
        }
        set now [expr {$v > $half ? 1 : ($v < -$half ? -1 : $side)}]
        if {$now != $side} {
            if {$side != 0} {
                lappend result $peak_time [expr {$side * $peak}]
            }
            set side $now
            set peak 0.0
        }
        if {$side != 0 && abs($v) > $peak} {
            set peak [expr {abs($v)}]
            set peak_time $t
        }
    }
    return $result
}

# free_running table release -> dict of carrier_hz and amplitude_v, read
# after the tank has settled
proc model_bench::free_running {table release} {
    variable free_settle_ns
    variable free_periods
    set times [measure::column $table time]
    set diff [measure::difference $table v(xdut.tank_p) v(xdut.tank_n)]
    set settled [expr {$release + $free_settle_ns * 1e-9}]
    set carrier [measure::frequency $times $diff $settled $free_periods]
    set peaks [half_peaks $times $diff $settled [lindex $times end]]
    if {[llength $peaks] < 8} {
        error "free_running: only [expr {[llength $peaks] / 2}] half cycles\
            after $settled"
    }
    set sum 0.0
    foreach {t peak} $peaks {
        set sum [expr {$sum + abs($peak)}]
    }
    return [dict create carrier_hz $carrier \
        amplitude_v [expr {2.0 * $sum / [llength $peaks]}]]
}

# envelope_fit points tau_low -> {settled tau} of a(t) = settled + (a1 -
# settled) exp(-(t - t1) / tau), least squares over the points (flat list
# of time and amplitude) after the first, t1 and a1. The settled level is
# linear for a given tau, and tau is found by golden section on a log scale
# from tau_low to 10 ns. A tank that overshoots at its second lobe drives tau
# to tau_low.
proc model_bench::envelope_fit {points tau_low} {
    if {[llength $points] < 6} {
        error "envelope_fit: need at least 3 points, got [expr {[llength $points] / 2}]"
    }
    measure::check_numbers envelope_fit points $points
    lassign $points t1 a1
    set score {{points t1 a1 log_tau} {
        set tau [expr {exp($log_tau)}]
        set sxy 0.0
        set sxx 0.0
        foreach {t a} [lrange $points 2 end] {
            set x [expr {exp(-($t - $t1) / $tau)}]
            set sxy [expr {$sxy + ($a - $a1 * $x) * (1.0 - $x)}]
            set sxx [expr {$sxx + (1.0 - $x) ** 2}]
        }
        set settled [expr {$sxy / $sxx}]
        set residual 0.0
        foreach {t a} [lrange $points 2 end] {
            set x [expr {exp(-($t - $t1) / $tau)}]
            set residual [expr {$residual + ($a - $settled - ($a1 - $settled) * $x) ** 2}]
        }
        return [list $residual $settled]
    }}
    set low [expr {log($tau_low)}]
    set high [expr {log(10e-9)}]
    set ratio [expr {(sqrt(5.0) - 1.0) / 2.0}]
    while {$high - $low > 1e-4} {
        set a [expr {$high - $ratio * ($high - $low)}]
        set b [expr {$low + $ratio * ($high - $low)}]
        if {[lindex [apply $score $points $t1 $a1 $a] 0] < [lindex [apply $score $points $t1 $a1 $b] 0]} {
            set high $b
        } else {
            set low $a
        }
    }
    set log_tau [expr {0.5 * ($low + $high)}]
    lassign [apply $score $points $t1 $a1 $log_tau] residual settled
    return [list $settled [expr {exp($log_tau)}]]
}

# transfer_fit pairs -> {gain ceiling} of y = ceiling tanh(gain x / ceiling),
# least squares over pairs of tank and antenna amplitude. Each ceiling on a
# grid from the largest antenna amplitude up gets its best gain by golden
# section, and the best pair is kept.
proc model_bench::transfer_fit {pairs} {
    if {[llength $pairs] < 6} {
        error "transfer_fit: need at least 3 pairs, got [expr {[llength $pairs] / 2}]"
    }
    set largest 0.0
    foreach {x y} $pairs {
        if {$x <= 0 || $y <= 0} {
            error "transfer_fit: amplitudes must be positive, got $x and $y"
        }
        set largest [expr {max($largest, $y)}]
    }
    set error_of {{pairs gain ceiling} {
        set sum 0.0
        foreach {x y} $pairs {
            set sum [expr {$sum + ($y - $ceiling * tanh($gain * $x / $ceiling)) ** 2}]
        }
        return $sum
    }}
    set ratio [expr {(sqrt(5.0) - 1.0) / 2.0}]
    set best {}
    for {set k 0} {$k <= 80} {incr k} {
        set ceiling [expr {$largest * (1.0 + 0.05 * $k)}]
        set low 0.01
        set high 10.0
        while {$high - $low > 1e-5} {
            set a [expr {$high - $ratio * ($high - $low)}]
            set b [expr {$low + $ratio * ($high - $low)}]
            if {[apply $error_of $pairs $a $ceiling] < [apply $error_of $pairs $b $ceiling]} {
                set high $b
            } else {
                set low $a
            }
        }
        set gain [expr {0.5 * ($low + $high)}]
        set value [apply $error_of $pairs $gain $ceiling]
        if {$best eq "" || $value < [lindex $best 0]} {
            set best [list $value $gain $ceiling]
        }
    }
    return [lrange $best 1 2]
}

# decay_fit times values t_from t_to -> time constant of |values| by a
# straight line through its logarithm
proc model_bench::decay_fit {times values t_from t_to} {
    set n 0
    set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    foreach t $times v $values {
        if {$t < $t_from || $t > $t_to || abs($v) <= 0} {
            continue
        }
        set y [expr {log(abs($v))}]
        incr n
        set sx [expr {$sx + $t}]
        set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $t * $t}]
        set sxy [expr {$sxy + $t * $y}]
    }
    if {$n < 3} {
        error "decay_fit: only $n samples between $t_from and $t_to"
    }
    set slope [expr {($n * $sxy - $sx * $sy) / ($n * $sxx - $sx * $sx)}]
    if {$slope >= 0} {
        error "decay_fit: the signal does not decay between $t_from and $t_to"
    }
    return [expr {-1.0 / $slope}]
}

# Last time at which |values| is at or above level inside the window, or
# t_from when it never is.
proc model_bench::last_above {times values level t_from t_to} {
    set last $t_from
    foreach t $times v $values {
        if {$t >= $t_from && $t <= $t_to && abs($v) >= $level} {
            set last $t
        }
    }
    return $last
}

# ----------------------------------------------------------------------------
# Burst parameters
# ----------------------------------------------------------------------------

# burst_parameters table vdda vddd capacitance -> dict of model parameters
# and burst figures from one transistor burst of cycles counted edges
proc model_bench::burst_parameters {table vdda vddd capacitance} {
    variable cycles
    variable l_tank
    set times [measure::column $table time]
    set diff [measure::difference $table v(xdut.tank_p) v(xdut.tank_n)]
    set antenna [measure::difference $table v(ant_p) v(ant_n)]
    set end [lindex $times end]

    set run [lindex [measure::edges $times [measure::column $table v(run)] \
        [expr {$vddd / 2}] rise] 0]
    if {$run eq ""} {
        error "burst: run never rose"
    }
    set shunt [lindex [measure::edges $times [measure::column $table v(xdut.xcore.shunt_g)] \
        [expr {$vddd / 2}] fall] end]
    if {$shunt eq "" || $shunt < $run} {
        error "burst: the shunt never closed after release, so the burst did not stop"
    }

    # counted edges: falling differential crossings from release
    lassign [measure::slice $times $diff $run $end] window_times window_diff
    set falling [lmap crossing [measure::rising_crossings $window_times \
        [lmap v $window_diff {expr {-$v}}] 0.005 0] {
        expr {$crossing >= $run ? $crossing : [continue]}}]
    set counted [llength [lmap crossing $falling {
        expr {$crossing < $shunt ? $crossing : [continue]}}]]
    if {$counted < $cycles} {
        error "burst: the shunt closed after $counted counted edges, not $cycles"
    }
    set edges [lrange $falling 0 [expr {$cycles - 1}]]
    set period [measure::mean_period $edges]
    set stop_delay [expr {$shunt - [lindex $edges end]}]

    # phase origin: counted edge k lies at (k + 1/2) periods
    set sum 0.0
    set k 0
    foreach edge $edges {
        set sum [expr {$sum + $edge - ($k + 0.5) * $period}]
        incr k
    }
    set start [expr {$sum / $cycles}]

    # envelope from the half-cycle peaks up to the stop: the kick sets the
    # first lobe, and the pair takes the envelope on from there
    set peaks [half_peaks $times $diff $run $shunt]
    set points {}
    foreach {t peak} $peaks {
        lappend points $t [expr {abs($peak)}]
    }
    set kick [lindex $points 1]
    lassign [envelope_fit $points [expr {$period / 8.0}]] burst_settled tau_rise

    # shunted tank: the residual left once the shunt has closed decays with
    # L over the shunt and the inductor's series loss together
    set residual_start [expr {$shunt + 60e-12}]
    set residual_end [expr {min($end, $shunt + 0.5e-9)}]
    if {$residual_end - $residual_start < 100e-12} {
        error "burst: the record ends [expr {$end - $shunt}] s after the shunt"
    }
    set residual [measure::value_at $times $diff $residual_start]
    set faded [last_above $times $diff [expr {max(0.2e-3, 0.2 * abs($residual))}] \
        $residual_start $residual_end]
    if {$faded - $residual_start < 40e-12} {
        error "burst: the shunted tank leaves no residual to fit after [expr {$residual_start}]"
    }
    set tau_shunt [decay_fit $times $diff $residual_start $faded]

    # driver: delay between matched rising crossings, then the transfer
    # from the tank half-cycle peaks to the antenna peaks that follow them
    set tank_rises [lmap crossing [measure::rising_crossings $window_times $window_diff 0.005 0] {
        expr {$crossing >= $run && $crossing < $shunt ? $crossing : [continue]}}]
    set antenna_rises [measure::rising_crossings $times $antenna 0.005 0]
    set delays {}
    foreach rise $tank_rises {
        foreach other $antenna_rises {
            if {$other > $rise} {
                if {$other - $rise < 0.5 * $period} {
                    lappend delays [expr {$other - $rise}]
                }
                break
            }
        }
    }
    if {[llength $delays] < 4} {
        error "burst: only [llength $delays] antenna crossings follow the tank's"
    }
    set drive_delay [expr {[tcl::mathop::+ {*}$delays] / [llength $delays]}]
    set pairs {}
    foreach {t peak} $peaks {
        set from [expr {$t + $drive_delay - 0.25 * $period}]
        set to [expr {$t + $drive_delay + 0.25 * $period}]
        if {$to < $shunt} {
            lappend pairs [expr {abs($peak)}] [measure::peak_abs $times $antenna $from $to]
        }
    }
    lassign [transfer_fit $pairs] drive_gain drive_ceiling

    # driver tail: the antenna's own ring-down after the shunt
    set antenna_peak [measure::peak_abs $times $antenna $run $end]
    set settle [last_above $times $antenna [expr {0.1 * $antenna_peak}] $shunt $end]
    if {$settle >= $end} {
        error "burst: the antenna is still above 10% of its peak at the end"
    }
    set tau_tail [expr {max(5e-12, ($settle - $shunt) / log(10.0))}]

    # antenna common mode below vdda while the tail runs
    set sum 0.0
    set n 0
    foreach t $times p [measure::column $table v(ant_p)] m [measure::column $table v(ant_n)] {
        if {$t > $run + 0.5e-9 && $t < $shunt} {
            set sum [expr {$sum + $vdda - 0.5 * ($p + $m)}]
            incr n
        }
    }

    return [dict create \
        release_delay [expr {$start - $run}] \
        kick_charge   [expr {$kick * $capacitance}] \
        tau_rise      $tau_rise \
        stop_delay    $stop_delay \
        r_shunt       [expr {$l_tank / $tau_shunt}] \
        drive_gain    $drive_gain \
        drive_ceiling $drive_ceiling \
        drive_delay   $drive_delay \
        tau_tail      $tau_tail \
        ant_drop      [expr {$sum / $n}] \
        burst_period  $period \
        burst_settled $burst_settled \
        release_time  $run \
        shunt_time    $shunt \
        ringdown      [expr {($settle - $shunt) / $period}]]
}

# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

proc model_bench::main {} {
    global env root
    variable l_tank
    variable target_hz
    variable bias_code
    variable n_code
    variable cycles
    variable free_bias_ns
    variable free_release_ns
    variable free_settle_ns
    variable free_periods
    variable lowest_code0_ghz
    variable lowest_code63_ghz
    variable burst_bias_ns
    variable burst_release_ns
    variable burst_tail_ns
    set vdda $env(SIGNOFF_VDD)
    set vddd $env(SIGNOFF_VDDD)
    set model [file join $root build model burst_record.vvp]
    if {![file isfile $model]} {
        error "no model build at $model, run make model first"
    }

    # ngspice reads the kit's start-up file from the working folder
    cd $env(SIGNOFF_DIR)
    set init [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
    set channel [open .spiceinit w]
    puts $channel [string map [list {$PDK_ROOT/$PDK} $env(PDK_ROOT)/ihp-sg13g2] \
        [exec cat $init]]
    puts $channel "set num_threads=1"
    close $channel

    # bank: free-running carrier and amplitude at the end codes
    set settle_ns [expr {$free_release_ns + $free_settle_ns}]
    simulate free [deck_text "model bench: free-running end codes" \
        $free_bias_ns $free_release_ns [list \
        [list 0 1 [expr {$settle_ns + ($free_periods + 2) / $lowest_code0_ghz}] free_code0.txt] \
        [list 63 1 [expr {$settle_ns + ($free_periods + 2) / $lowest_code63_ghz}] free_code63.txt]]]
    foreach code {0 63} {
        set table [measure::read_table free_code$code.txt]
        set release [lindex [measure::edges [measure::column $table time] \
            [measure::column $table v(run)] [expr {$vddd / 2}] rise] 0]
        if {$release eq ""} {
            error "free-running record at cap $code: run never rose"
        }
        set free($code) [free_running $table $release]
    }
    set pi [expr {acos(-1)}]
    foreach code {0 63} {
        set f [dict get $free($code) carrier_hz]
        set c($code) [expr {1.0 / ((2.0 * $pi * $f) ** 2 * $l_tank)}]
    }
    set c_fixed $c(0)
    set c_unit [expr {($c(63) - $c(0)) / 63.0}]
    if {$c_unit <= 0} {
        error "the carrier at cap 63 is not below the one at cap 0"
    }

    # code nearest the target by the fit
    set c_target [expr {1.0 / ((2.0 * $pi * $target_hz) ** 2 * $l_tank)}]
    set cap [expr {int(round(($c_target - $c_fixed) / $c_unit))}]
    set cap [expr {max(0, min(63, $cap))}]
    set capacitance [expr {$c_fixed + $cap * $c_unit}]
    set f_fit [expr {1.0 / (2.0 * $pi * sqrt($l_tank * $capacitance))}]
    set amp0 [dict get $free(0) amplitude_v]
    set amp63 [dict get $free(63) amplitude_v]
    set f0 [dict get $free(0) carrier_hz]
    set f63 [dict get $free(63) carrier_hz]
    if {$cap < 1 || $cap > 62} {
        error "the target needs end code $cap, so the bank has no middle point"
    }

    # bank figures, printed ahead of the burst so that a burst that fails
    # leaves them in the log
    puts "cap = $cap"
    puts "f_code0_ghz = [format %.4f [expr {$f0 / 1e9}]]"
    puts "f_code63_ghz = [format %.4f [expr {$f63 / 1e9}]]"
    puts "f_fit_ghz = [format %.4f [expr {$f_fit / 1e9}]]"
    puts "c_fixed_ff = [format %.2f [expr {$c_fixed * 1e15}]]"
    puts "c_unit_ff = [format %.3f [expr {$c_unit * 1e15}]]"
    puts "amp_code0_mv = [format %.1f [expr {$amp0 * 1e3}]]"
    puts "amp_code63_mv = [format %.1f [expr {$amp63 * 1e3}]]"
    flush stdout

    # one burst of N = 16 at that code
    set burst_stop_ns [expr {$burst_release_ns + $cycles / $f_fit * 1e9 + $burst_tail_ns}]
    simulate burst [deck_text "model bench: burst at N = $cycles" \
        $burst_bias_ns $burst_release_ns [list [list $cap 0 $burst_stop_ns burst.txt]]]
    set table [measure::read_table burst.txt]
    set burst [burst_parameters $table $vdda $vddd $capacitance]

    # parameter file
    set parameters [dict create l_tank $l_tank c_fixed $c_fixed c_unit $c_unit \
        amp_code0 $amp0 amp_code63 $amp63 \
        amp_middle [dict get $burst burst_settled] cap_middle $cap]
    foreach name {kick_charge tau_rise release_delay stop_delay r_shunt \
            drive_gain drive_ceiling drive_delay tau_tail ant_drop} {
        dict set parameters $name [dict get $burst $name]
    }
    set channel [open model_params.txt w]
    dict for {name value} $parameters {
        puts $channel [format "%-14s %.6e" $name $value]
    }
    close $channel

    # the model at the same code, with the same schedule
    set bias_ps [expr {int(round($burst_bias_ns * 1e3))}]
    set release_ps [expr {int(round($burst_release_ns * 1e3))}]
    set end_ps [expr {int(round($burst_stop_ns * 1e3))}]
    if {[catch {exec vvp -n $model +params=model_params.txt +cap=$cap \
            +ibias=$bias_code +n_code=$n_code +bias_ps=$bias_ps \
            +release_ps=$release_ps +end_ps=$end_ps +vdd=$vdda \
            +out=model_burst.txt >& model.log} message]} {
        error "the model run failed ($message), see model.log"
    }
    set model_table [measure::read_table model_burst.txt]
    set model_run [lindex [measure::edges [measure::column $model_table time] \
        [measure::column $model_table v(run)] [expr {$vddd / 2}] rise] 0]

    # spectra of the differential antenna over equal windows from run
    set window [expr {$burst_stop_ns * 1e-9 - [dict get $burst release_time] - 0.1e-9}]
    set lobes {}
    foreach {name path start} [list transistors burst.txt [dict get $burst release_time] \
            model model_burst.txt $model_run] {
        lassign [spectrum::record $path v(ant_p) v(ant_n) \
            [expr {$start - 0.3e-9}] [expr {$start + $window}]] times diff
        set lobe [spectrum::main_lobe $times $diff]
        spectrum::write spectrum_$name.txt [dict get $lobe sweep]
        dict set lobe swing [measure::peak_abs $times $diff [lindex $times 0] [lindex $times end]]
        dict set lobes $name $lobe
    }
    set width_transistors [dict get $lobes transistors width_hz]
    set width_model [dict get $lobes model width_hz]

    # burst figures
    puts "f_burst_ghz = [format %.4f [expr {1e-9 / [dict get $burst burst_period]}]]"
    puts "amp_burst_mv = [format %.1f [expr {[dict get $burst burst_settled] * 1e3}]]"
    puts "kick_mv = [format %.1f [expr {[dict get $burst kick_charge] / $capacitance * 1e3}]]"
    puts "tau_rise_ps = [format %.1f [expr {[dict get $burst tau_rise] * 1e12}]]"
    puts "release_delay_ps = [format %.1f [expr {[dict get $burst release_delay] * 1e12}]]"
    puts "stop_delay_ps = [format %.1f [expr {[dict get $burst stop_delay] * 1e12}]]"
    puts "r_shunt_ohm = [format %.2f [dict get $burst r_shunt]]"
    puts "drive_gain = [format %.4f [dict get $burst drive_gain]]"
    puts "drive_ceiling_mv = [format %.1f [expr {[dict get $burst drive_ceiling] * 1e3}]]"
    puts "drive_delay_ps = [format %.1f [expr {[dict get $burst drive_delay] * 1e12}]]"
    puts "tau_tail_ps = [format %.1f [expr {[dict get $burst tau_tail] * 1e12}]]"
    puts "ringdown_periods = [format %.3f [dict get $burst ringdown]]"
    puts "swing_transistors_mv = [format %.1f [expr {[dict get $lobes transistors swing] * 1e3}]]"
    puts "swing_model_mv = [format %.1f [expr {[dict get $lobes model swing] * 1e3}]]"
    puts "lobe_transistors_ghz = [format %.4f [expr {$width_transistors / 1e9}]]"
    puts "lobe_model_ghz = [format %.4f [expr {$width_model / 1e9}]]"
    puts "bw_error_pct = [format %.3f [expr {abs($width_model - $width_transistors)\
        / $width_transistors * 100.0}]]"
}

# Run only as a command, so the tests can source the procedures.
if {[file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch model_bench::main message]} {
        puts stderr $message
        exit 1
    }
}
