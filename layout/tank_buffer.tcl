# ----------------------------------------------------------------------------
# tank_buffer.tcl   AC-coupled sense stage, bias divider and clock inverters
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] common.tcl]

set top tank_buffer
load $top
edit

# The tank axis is x = 0, with tank_n to its left and the mirror diode on
# the tank_p side. The core places the cell turned by 180 degrees, which
# brings tank_p to the left of the axis there. The coupling MIMs sit on
# top, the sense pair, its tail and its mirror load on the axis below them,
# the bias resistors and divider at the sides, and the logic at the bottom.

set in_x    5.0
set vss_x   7.0
set vddd_x  12.5
set sense_x -3.0
set gate_x  -2.3
set enable_x -6.0
set foot_x  -13.1

proc rterm {x y} {
    rect metal2 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    rect metal3 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    via v1 $x $y
    via v2 $x $y
}

# rppd whose lower end lies on one line for all, returns its upper end
set r_bottom -4.06
proc bias_resistor {length x} {
    global r_bottom
    set half [expr {$length / 2.0 + 0.28}]
    resistor $length $x [expr {$r_bottom + $half}]
    return [expr {$r_bottom + 2 * $half}]
}

# ----------------------------------------------------------------------------
# Sense pair
# ----------------------------------------------------------------------------

# Single fingers in the order A B B A, A being xpair_n on sense.
foreach x {-3.6 -1.2 1.2 3.6} unit {A B B A} {
    set pins [mos sg13_lv_nmos 5 1 $x 0]
    if {$x < 0} {
        lassign {s0 s1} drain source
    } else {
        lassign {s1 s0} drain source
    }
    drop [dict get $pins $source] -5.2
    if {$unit eq "A"} {
        drop [dict get $pins $drain] 3.9
        drop [dict get $pins gb] -4.0
    } else {
        drop [dict get $pins $drain] 4.5
        drop [dict get $pins gb] -4.6
    }
}
hwire metal3 3.9 -4.455 4.455
hwire metal3 4.5 -2.055 3.0
hwire metal3 -4.0 -$in_x 3.6
hwire metal3 -4.6 -1.2 $in_x
hwire metal3 -5.2 -2.745 2.745
via v3 $sense_x 3.9
via v3 3.0 4.5
via v3 -$in_x -4.0
via v3 $in_x -4.6
via v3 0 -5.2

# tap between pair and tail
ptap -6.6 -6.0 6.6 -5.7
hwire metal1 -5.85 6.6 $vss_x 0.3
stack $vss_x -5.85 1 4

# ----------------------------------------------------------------------------
# Tail
# ----------------------------------------------------------------------------

set tail [mos sg13_lv_nmos 5 12 0 -9.6 l 0.5 cover 80]
for {set i 0} {$i <= 12} {incr i} {
    set x [lindex [dict get $tail s$i] 0]
    via v2 $x [expr {$i % 2 ? -8.4 : -10.8}]
}
hwire metal3 -8.4 -4.4 4.4
hwire metal3 -10.8 -$vss_x $vss_x
via v3 0 -8.4
vwire metal4 0 -5.2 -8.4 0.6
foreach sign {-1 1} {
    via v3 [expr {$vss_x * $sign}] -10.8
}
set gate_y [lindex [dict get $tail g] 1]
via v2 -0.88 $gate_y
hwire metal3 $gate_y $gate_x -0.88
via v3 $gate_x $gate_y

# ----------------------------------------------------------------------------
# Mirror load and rest switch
# ----------------------------------------------------------------------------

set load_y 10.0
set load_o [mos sg13_lv_pmos 8 4 -2.2 $load_y]
set load_d [mos sg13_lv_pmos 8 4 2.2 $load_y]
foreach pins [list $load_o $load_d] {
    for {set i 0} {$i <= 4} {incr i} {
        set x [lindex [dict get $pins s$i] 0]
        via v2 $x [expr {$i % 2 ? $load_y - 1.0 : $load_y + 1.0}]
    }
    via v2 [lindex [dict get $pins gb] 0] [lindex [dict get $pins gb] 1]
}
set bar_y [lindex [dict get $load_o gb] 1]
hwire metal3 $bar_y -2.2 3.6
vwire metal3 3.6 $bar_y [expr {$load_y - 1.0}]
hwire metal3 [expr {$load_y - 1.0}] 1.69 3.6
via v3 3.0 [expr {$load_y - 1.0}]
vwire metal4 3.0 4.5 [expr {$load_y - 1.0}] 0.3

set rest [mos sg13_lv_pmos 1 1 -5.5 $load_y]
drop [dict get $rest s0] [expr {$load_y + 1.0}]
drop [dict get $rest s1] [expr {$load_y - 1.0}]
hwire metal3 [expr {$load_y - 1.0}] -4.645 -1.69
via v3 $sense_x [expr {$load_y - 1.0}]
hwire metal3 [expr {$load_y + 1.0}] -6.355 $vddd_x
via v3 $vddd_x [expr {$load_y + 1.0}]
drop [dict get $rest gb] 8.0
hwire metal3 8.0 $enable_x -5.5
via v3 $enable_x 8.0

rect nwell -7.2 5.0 4.2 15.8
ntap -6.8 14.95 3.8 15.25
vwire metal2 -6.355 $load_y 15.1 0.2
via v1 -6.355 15.1

# ----------------------------------------------------------------------------
# Coupling MIMs
# ----------------------------------------------------------------------------

set couple_y 18.7
foreach sign {-1 1} {
    mim 8 [expr {5.3 * $sign}] $couple_y
    rect metal5 [expr {$in_x * $sign - 0.3}] 13.2 [expr {$in_x * $sign + 0.3}] 14.4
    via v4 [expr {$in_x * $sign}] 13.4
    vwire metal4 [expr {$in_x * $sign}] [expr {-4.3 - 0.3 * $sign}] 13.4 0.6
}

# ----------------------------------------------------------------------------
# Bias resistors and divider
# ----------------------------------------------------------------------------

# in_p and in_n to their bias nodes
foreach sign {-1 1} {
    set x [expr {7.5 * $sign}]
    set top_end [bias_resistor 10 $x]
    rterm $x $r_bottom
    rterm $x $top_end
    hwire metal3 $top_end $x [expr {$in_x * $sign}]
    via v3 [expr {$in_x * $sign}] $top_end
}

# div_bot, four segments from bias_p down to div_foot
set segments {-8.9 -10.3 -11.7 -13.1}
foreach x $segments {
    set top_end [bias_resistor 10 $x]
}
foreach {a b} {-8.9 -10.3 -11.7 -13.1} {
    rect metal1 [expr {$b - 0.23}] [expr {$top_end - 0.08}] [expr {$a + 0.23}] [expr {$top_end + 0.08}]
}
rect metal1 -11.93 [expr {$r_bottom - 0.08}] -10.07 [expr {$r_bottom + 0.08}]
rterm -8.9 $r_bottom
rterm $foot_x $r_bottom
hwire metal3 $r_bottom -8.9 -7.5
via v3 $foot_x $r_bottom

# div_off from bias_n up to bias_p, and bias_p across the axis
set off_top [bias_resistor 2.5 8.9]
rterm 8.9 $r_bottom
rterm 8.9 $off_top
vwire metal3 -7.5 $r_bottom $off_top 0.3
hwire metal3 $off_top -7.5 8.9

# div_top, two segments from vddd to bias_n
set div_top [bias_resistor 5.5 10.3]
bias_resistor 5.5 11.7
rterm 10.3 $r_bottom
rterm 11.7 $r_bottom
rect metal1 10.07 [expr {$div_top - 0.08}] 11.93 [expr {$div_top + 0.08}]
hwire metal3 $r_bottom 7.5 10.3
hwire metal3 $r_bottom 11.7 $vddd_x
via v3 $vddd_x $r_bottom

# decoupling MIMs, tops on the bias nodes and bottoms on vss
foreach sign {-1 1} join [list -8.9 10.3] {
    set x [expr {17.5 * $sign}]
    mim 6 $x 1.2
    rect metal6 [expr {$x - 0.82}] -5.45 [expr {$x + 0.82}] 0.0
    via v5 $x -4.8
    stack $x -4.8 3 5
    hwire metal3 -4.8 $x $join
    vwire metal3 $join -4.8 $r_bottom 0.3
    rect metal5 [expr {14.2 * $sign}] 3.7 [expr {$vss_x * $sign}] 4.3
    via v4 [expr {$vss_x * $sign}] 4.0
}

# ----------------------------------------------------------------------------
# Enable and clock inverters
# ----------------------------------------------------------------------------

set p_y -17.5
set n_y -27.1
set t_stop   -21.4
set t_sense  -22.0
set t_second -22.6
set t_enable -23.2
set t_gate   -31.0
set t_foot   -31.6

# columns: PMOS and NMOS device, width, s0 net, s1 net, gate net
# xstop_p is four fingers and xpre_p three, 4 um each.
set columns {
    {-5.75 {1 vddd enable_b enable}      {0.5 vss enable_b enable}}
    {-3.45 {4 vddd clk_stop sense}       {0.5 vss tail_gate enable_b}}
    {-1.15 {1 tail_gate nbias enable_b}  {1 tail_gate nbias enable}}
    {1.15  {4 vddd clk_stop sense}       {4 vss clk_stop sense}}
    {3.45  {4 vddd clk_stop sense}       {4.5 vss clk_pre sense}}
    {5.75  {4 vddd clk_stop sense}       {1 div_foot vss enable}}
    {8.05  {4 vddd clk_pre sense}        {}}
    {10.35 {4 vddd clk_pre sense}        {}}
    {12.65 {4 vddd clk_pre sense}        {}}
}
array set track_of [list enable $t_enable enable_b $t_second clk_pre $t_second \
    sense $t_sense clk_stop $t_stop tail_gate $t_gate nbias $t_gate div_foot $t_foot]

foreach column $columns {
    lassign $column x p_device n_device
    foreach device [list $p_device $n_device] type {sg13_lv_pmos sg13_lv_nmos} \
            y [list $p_y $n_y] supply {vddd vss} gate_pin {gb g} {
        if {$device eq ""} {
            continue
        }
        lassign $device w s0 s1 gate
        set pins [mos $type $w 1 $x $y]
        drop [dict get $pins $gate_pin] $track_of($gate)
        foreach name {s0 s1} {
            set net [set $name]
            if {$net eq $supply} {
                via v2 {*}[dict get $pins $name]
            } else {
                drop [dict get $pins $name] $track_of($net)
            }
        }
    }
}

hwire metal3 $t_stop -2.595 6.605
hwire metal3 $t_sense -3.45 12.65
hwire metal3 $t_second -4.895 -1.15
hwire metal3 $t_second 4.305 13.505
hwire metal3 $t_enable $enable_x 5.75
hwire metal3 $t_gate -2.595 -2.005
hwire metal3 $t_gate -0.9 -0.295
hwire metal3 $t_foot $foot_x 4.895
hwire metal3 $p_y -6.605 $vddd_x
hwire metal3 $n_y -$vss_x $vss_x

via v3 $sense_x $t_sense
via v3 $gate_x $t_gate
via v3 $enable_x $t_enable
via v3 $foot_x $t_foot
via v3 $vddd_x $p_y
foreach sign {-1 1} {
    via v3 [expr {$vss_x * $sign}] $n_y
}

vwire metal4 $sense_x $t_sense [expr {$load_y - 1.0}] 0.3
vwire metal4 $gate_x $t_gate $gate_y 0.3
vwire metal4 $enable_x $t_enable 8.0 0.3
vwire metal4 $foot_x $t_foot $r_bottom 0.3
vwire metal4 $vddd_x $p_y 11.0 0.6
foreach sign {-1 1} {
    vwire metal4 [expr {$vss_x * $sign}] -32.15 4.0 0.6
}

# wells and taps
rect nwell -6.9 -21.3 14.0 -13.0
ntap -6.5 -13.9 13.6 -13.6
vwire metal2 0.295 $p_y -13.75 0.2
via v1 0.295 -13.75
ptap -6.6 -32.3 6.6 -32.0
hwire metal1 -32.15 6.6 $vss_x 0.3
stack $vss_x -32.15 1 4

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

finish
pin tank_n   metal6 -5.3 $couple_y
pin tank_p   metal6 5.3 $couple_y
pin nbias    metal3 -0.6 $t_gate
pin enable   metal3 0 $t_enable
pin clk_stop metal3 3.0 $t_stop
pin clk_pre  metal3 5.5 $t_second
pin vddd     metal4 $vddd_x 0
pin vss      metal4 $vss_x -20.0

writeall force
gds write $::env(GDS_OUT)
quit -noprompt
