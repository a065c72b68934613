# ----------------------------------------------------------------------------
# test_model_bench.tcl   tests of the model parameter extraction
# ----------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set argv0 test
source [file join $here .. model model_bench.tcl]
source [file join $here post_helpers.tcl]
set pi [expr {acos(-1)}]

proc near {value expected relative} {
    if {abs($value - $expected) <= $relative * abs($expected)} {
        return ok
    }
    return "$value, expected $expected"
}

# ----------------------------------------------------------------------------
# Synthetic burst
# ----------------------------------------------------------------------------
# Run rises at 1 ns. The tank starts at the release 30 ps later with a kick
# of 0.3 V and settles to 0.6 V with 0.4 ns, counted edge 16 falls 15.5
# periods after the release, and the shunt gate falls 150 ps after it. The
# shunted tank then decays with 250 ps (12 ohm against 3 nH) from 0.1 V. The
# antenna is 0.25 tanh(0.8 tank / 0.25), 40 ps late, and its tail stops
# with 50 ps at the shunt.

proc synthetic_burst {{stop 1}} {
    set f 4e9
    set run 1e-9
    set release [expr {$run + 30e-12}]
    set counted [expr {$release + 15.5 / $f}]
    set shunt [expr {$stop ? $counted + 150e-12 : 1.0}]
    set table [dict create]
    set times [time_grid 0 7.5e-9 2e-12]
    set tank_value [list apply {{t f release shunt} {
        if {$t < $release} {
            return 0.0
        }
        if {$t < $shunt} {
            set envelope [expr {0.6 - 0.3 * exp(-($t - $release) / 0.4e-9)}]
            return [expr {$envelope * sin(2.0 * $::pi * $f * ($t - $release))}]
        }
        return [expr {0.1 * exp(-($t - $shunt) / 250e-12)}]
    }}]
    foreach t $times {
        set tank [{*}$tank_value $t $f $release $shunt]
        set late [{*}$tank_value [expr {$t - 40e-12}] $f $release $shunt]
        set tail [expr {$t < $shunt ? 1.0 : exp(-($t - $shunt) / 50e-12)}]
        set antenna [expr {$tail * 0.25 * tanh(0.8 * $late / 0.25)}]
        dict lappend table time $t
        dict lappend table v(run) [expr {$t < $run ? 0.0 : 1.2}]
        dict lappend table v(xdut.tank_p) [expr {1.2 + 0.5 * $tank}]
        dict lappend table v(xdut.tank_n) [expr {1.2 - 0.5 * $tank}]
        dict lappend table v(ant_p) [expr {0.75 + 0.5 * $antenna}]
        dict lappend table v(ant_n) [expr {0.75 - 0.5 * $antenna}]
        dict lappend table v(xdut.xcore.shunt_g) [expr {$t < $shunt ? 1.2 : 0.0}]
    }
    return $table
}

set burst [model_bench::burst_parameters [synthetic_burst] 1.2 1.2 0.5e-12]

# ----------------------------------------------------------------------------
# Burst parameters
# ----------------------------------------------------------------------------

test burst-1.1 {stop delay from counted edge 16 to the shunt} -body {
    near [dict get $burst stop_delay] 150e-12 0.02
} -result ok

test burst-1.2 {release delay and period} -body {
    list [near [dict get $burst release_delay] 30e-12 0.1] \
        [near [dict get $burst burst_period] 250e-12 0.002]
} -result {ok ok}

test burst-1.3 {envelope: first lobe, rise time and settled level} -body {
    set first [expr {0.6 - 0.3 * exp(-62.5e-12 / 0.4e-9)}]
    list [near [dict get $burst kick_charge] [expr {$first * 0.5e-12}] 0.02] \
        [near [dict get $burst tau_rise] 0.4e-9 0.05] \
        [near [dict get $burst burst_settled] 0.6 0.02]
} -result {ok ok ok}

test burst-1.4 {shunt resistance from the decay} -body {
    near [dict get $burst r_shunt] 12.0 0.03
} -result ok

test burst-1.5 {driver delay, gain, ceiling and common mode} -body {
    list [near [dict get $burst drive_delay] 40e-12 0.1] \
        [near [dict get $burst drive_gain] 0.8 0.05] \
        [near [dict get $burst drive_ceiling] 0.25 0.05] \
        [near [dict get $burst ant_drop] 0.45 0.001]
} -result {ok ok ok ok}

test burst-2.1 {a burst that never stops fails} -body {
    model_bench::burst_parameters [synthetic_burst 0] 1.2 1.2 0.5e-12
} -returnCodes error -match glob -result {burst: the shunt never closed*}

test burst-2.2 {a record without the run pin fails} -body {
    set table [synthetic_burst]
    dict unset table v(run)
    model_bench::burst_parameters $table 1.2 1.2 0.5e-12
} -returnCodes error -match glob -result {column: no column 'v(run)'*}

# ----------------------------------------------------------------------------
# Free-running record
# ----------------------------------------------------------------------------
# Released at 1 ns, 3.1 GHz, growing to 0.5 V within the settling time.

proc free_table {f} {
    set table [dict create]
    foreach t [time_grid 0 7e-9 2e-12] {
        set tank 0.0
        if {$t > 1e-9} {
            set envelope [expr {0.5 - 0.3 * exp(-($t - 1e-9) / 0.2e-9)}]
            set tank [expr {$envelope * sin(2.0 * $::pi * $f * ($t - 1e-9))}]
        }
        dict lappend table time $t
        dict lappend table v(xdut.tank_p) [expr {1.2 + 0.5 * $tank}]
        dict lappend table v(xdut.tank_n) [expr {1.2 - 0.5 * $tank}]
    }
    return $table
}

test free_running-1.1 {carrier and settled amplitude} -body {
    set point [model_bench::free_running [free_table 3.1e9] 1e-9]
    list [near [dict get $point carrier_hz] 3.1e9 0.001] \
        [near [dict get $point amplitude_v] 0.5 0.005]
} -result {ok ok}

test free_running-2.1 {too few periods fail} -body {
    model_bench::free_running [free_table 1.0e9] 1e-9
} -returnCodes error -match glob -result {frequency: * periods after *, at least 8 are needed}

# ----------------------------------------------------------------------------
# Half-cycle peaks
# ----------------------------------------------------------------------------

test half_peaks-1.1 {a 0.3 V sine gives alternating peaks} -body {
    set times [time_grid 0 1e-9 1e-12]
    set values [lmap t $times {expr {0.3 * sin(2.0 * $::pi * 4e9 * $t)}}]
    set peaks [model_bench::half_peaks $times $values 0 1e-9]
    list [expr {[llength $peaks] / 2}] \
        [lmap {t peak} $peaks {format %.2f $peak}] \
        [near [lindex $peaks 0] 62.5e-12 0.05]
} -result {7 {0.30 -0.30 0.30 -0.30 0.30 -0.30 0.30} ok}

test half_peaks-2.1 {a garbled value fails} -body {
    model_bench::half_peaks {0 1e-12 2e-12} {0 nan 0} 0 2e-12
} -returnCodes error -match glob -result {half_peaks: values holds 'nan'*}

# ----------------------------------------------------------------------------
# Envelope, transfer and decay fits
# ----------------------------------------------------------------------------
# Half-cycle peaks of an envelope that starts at the first lobe and
# approaches its settled level from below or from above.

proc envelope_points {settled first tau} {
    set points {}
    for {set k 0} {$k < 30} {incr k} {
        set t [expr {(0.25 + 0.5 * $k) * 250e-12}]
        lappend points $t [expr {$settled + ($first - $settled) * exp(-($t - 62.5e-12) / $tau)}]
    }
    return $points
}

test envelope_fit-1.1 {rising envelope} -body {
    lassign [model_bench::envelope_fit [envelope_points 0.6 0.3 0.4e-9] 30e-12] settled tau
    list [near $settled 0.6 0.001] [near $tau 0.4e-9 0.001]
} -result {ok ok}

test envelope_fit-1.2 {falling envelope after a large kick} -body {
    lassign [model_bench::envelope_fit [envelope_points 0.5 0.7 0.2e-9] 30e-12] settled tau
    list [near $settled 0.5 0.001] [near $tau 0.2e-9 0.001]
} -result {ok ok}

test envelope_fit-1.3 {an overshoot at the second lobe takes the lower bound} -body {
    set points [envelope_points 0.6 0.6 1e-9]
    lset points 1 0.4
    lset points 3 0.65
    lassign [model_bench::envelope_fit $points 30e-12] settled tau
    list [near $tau 30e-12 0.01] [near $settled 0.6 0.01]
} -result {ok ok}

test envelope_fit-2.1 {two points fail} -body {
    model_bench::envelope_fit {0 0.3 1e-10 0.4} 30e-12
} -returnCodes error -result {envelope_fit: need at least 3 points, got 2}

test transfer_fit-1.1 {tanh transfer near its ceiling} -body {
    set pairs {}
    foreach x {0.1 0.2 0.3 0.4 0.5 0.6 0.7} {
        lappend pairs $x [expr {0.27 * tanh(0.6 * $x / 0.27)}]
    }
    lassign [model_bench::transfer_fit $pairs] gain ceiling
    list [near $gain 0.6 0.02] [near $ceiling 0.27 0.03]
} -result {ok ok}

test transfer_fit-2.1 {a negative amplitude fails} -body {
    model_bench::transfer_fit {0.1 0.05 0.2 -0.1 0.3 0.15}
} -returnCodes error -result {transfer_fit: amplitudes must be positive, got 0.2 and -0.1}

test decay_fit-1.1 {80 ps decay} -body {
    set times [time_grid 0 0.5e-9 1e-12]
    set values [lmap t $times {expr {-0.2 * exp(-$t / 80e-12)}}]
    near [model_bench::decay_fit $times $values 10e-12 0.4e-9] 80e-12 0.001
} -result ok

test decay_fit-2.1 {a growing signal fails} -body {
    set times [time_grid 0 0.5e-9 1e-12]
    set values [lmap t $times {expr {0.2 * exp($t / 80e-12)}}]
    model_bench::decay_fit $times $values 10e-12 0.4e-9
} -returnCodes error -match glob -result {decay_fit: the signal does not decay*}

test decay_fit-2.2 {an empty window fails} -body {
    model_bench::decay_fit {0 1e-12 2e-12} {1 0.5 0.25} 5e-12 6e-12
} -returnCodes error -result {decay_fit: only 0 samples between 5e-12 and 6e-12}

cleanupTests
