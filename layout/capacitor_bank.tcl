# ----------------------------------------------------------------------------
# capacitor_bank.tcl   6-bit switched MIM bank, mirrored about the tank axis
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] common.tcl]

set top capacitor_bank
load $top
edit

# The tank axis is x = 0. Each bit is a row: MIM, bias resistor and node
# line of tank_p on the left, their mirror images of tank_n on the right,
# the switch on the axis and the bit's logic below it. The MIMs are centred
# on one line each side, so a TopMetal1 spine joins their tops and runs
# over the MIMs for most of its length. Their bottom plates go in to the
# node lines.

set mim_x     23.9
set spine     0.9
set node_x    7.1
set code_x    -4.6
set rail_x    12.2

# logic columns from the left
set columns {-5.75 -3.45 -1.15 1.15 3.45 5.75}

proc pin_x {pins name} {lindex [dict get $pins $name] 0}

# rppd end: Metal1 contact up to Metal3
proc rterm {x y} {
    rect metal2 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    via v1 $x $y
    via v2 $x $y
}

# A via on a node line closer than a via pitch to one already there is
# dropped, and Metal3 joins the two.
proc node_via {sign y} {
    global node_x node_vias
    set x [expr {$node_x * $sign}]
    foreach old [dict get $node_vias $sign] {
        if {abs($old - $y) < 0.6} {
            vwire metal3 $x $old $y 0.3
            return
        }
    }
    dict lappend node_vias $sign $y
    via v3 $x $y
}

# single-finger half extent, gate stubs included
proc extent {w} {expr {$w / 2.0 + 0.97}}

# ----------------------------------------------------------------------------
# One bit
# ----------------------------------------------------------------------------

# Draws bit number index from base upwards and returns the top of its row.
proc bit {index side wf fingers wpull base} {
    global columns mim_x node_x code_x rail_x node_vias
    set node_vias [dict create -1 {} 1 {}]

    set wn [expr {max($wpull / 2.0, 1.0)}]
    set wp [expr {max($wpull, 1.0)}]
    if {$fingers > 1} {
        set switch_half [expr {$wf / 2.0 + 0.37}]
    } else {
        set switch_half [extent $wf]
    }

    # rows, from the bottom of the logic
    set n_y    [expr {1.5 + [extent $wn]}]
    set t1     [expr {$n_y + [extent $wn] + 0.45}]
    set tracks [list $t1 [expr {$t1 + 0.6}] [expr {$t1 + 1.2}] [expr {$t1 + 1.8}] [expr {$t1 + 2.4}]]
    lassign $tracks t_code t_code_b t_pulse_b t_dly_b t_code_dly
    set p_y    [expr {$t_code_dly + 0.45 + [extent $wp]}]
    set tap_y  [expr {$p_y + [extent $wp] + 0.45}]
    set s_y    [expr {$tap_y + 1.6 + $switch_half}]
    set plate  [expr {$side / 2.0 + 0.6}]

    # shift the row so that the tallest MIM fits above base
    set shift [expr {$base + max(0.0, $plate - $s_y)}]
    foreach name {n_y t_code t_code_b t_pulse_b t_dly_b t_code_dly p_y tap_y s_y} {
        set $name [expr {[set $name] + $shift}]
    }
    set bottom $shift

    # logic devices: width, s0 net, s1 net, gate net
    set n_list [list \
        [list 1                 vss       node_p    code] \
        [list [expr {$wpull / 2.0}] vss   code_b    code] \
        [list [expr {$wpull / 4.0}] pulse_mid pulse_b code_b] \
        [list [expr {$wpull / 4.0}] pulse_mid vss   dly_b] \
        [list 0.3               vss       dly_b     code_dly] \
        [list 1                 node_n    vss       code]]
    set p_list [list \
        [list $wpull vddd    node_p  pulse_b] \
        [list $wpull vddd    code_b  code] \
        [list 0.6    vddd    pulse_b code_b] \
        [list 0.6    pulse_b vddd    dly_b] \
        [list 0.6    vddd    dly_b   code_dly] \
        [list $wpull node_n  vddd    pulse_b]]
    array set track_of [list code $t_code code_b $t_code_b pulse_b $t_pulse_b \
        dly_b $t_dly_b code_dly $t_code_dly]

    foreach x $columns n_device $n_list p_device $p_list {
        lassign $n_device w s0 s1 gate
        set pins [mos sg13_lv_nmos $w 1 $x $n_y]
        drop [dict get $pins g] $track_of($gate)
        foreach column {s0 s1} {
            set net [set $column]
            set point [dict get $pins $column]
            switch $net {
                vss       {via v2 {*}$point}
                pulse_mid {drop $point [expr {$bottom + 0.9}]}
                node_p    -
                node_n    {drop $point [expr {$n_y + 0.6}]}
                default   {drop $point $track_of($net)}
            }
        }

        lassign $p_device w s0 s1 gate
        set pins [mos sg13_lv_pmos $w 1 $x $p_y]
        drop [dict get $pins gb] $track_of($gate)
        foreach column {s0 s1} {
            set net [set $column]
            set point [dict get $pins $column]
            switch $net {
                vddd      {via v2 {*}$point}
                node_p    -
                node_n    {drop $point [expr {$p_y + 0.6}]}
                default   {drop $point $track_of($net)}
            }
        }
    }

    # rails, tracks and taps
    hwire metal3 $n_y -6.605 $rail_x
    hwire metal3 $p_y -$rail_x 6.605
    via v3 $rail_x $n_y
    via v3 -$rail_x $p_y
    hwire metal3 [expr {$bottom + 0.9}] -2.005 0.295
    hwire metal3 $t_code -5.75 5.75
    hwire metal3 $t_code_b -8.5 9.9
    hwire metal3 $t_pulse_b -5.75 5.75
    hwire metal3 $t_dly_b 1.15 4.305
    hwire metal3 $t_code_dly 0 11.3

    ptap -7.0 [expr {$bottom + 0.15}] 7.0 [expr {$bottom + 0.45}]
    vwire metal2 2.005 $n_y [expr {$bottom + 0.3}] 0.2
    via v1 2.005 [expr {$bottom + 0.3}]
    rect nwell -7.4 [expr {$p_y - [extent $wp] - 0.3}] 7.4 [expr {$tap_y + 0.7}]
    ntap -7.0 $tap_y 7.0 [expr {$tap_y + 0.3}]
    vwire metal2 2.005 $p_y [expr {$tap_y + 0.15}] 0.2
    via v1 2.005 [expr {$tap_y + 0.15}]

    # node lines
    foreach sign {-1 1} {
        foreach y [list [expr {$n_y + 0.6}] [expr {$p_y + 0.6}]] {
            hwire metal3 $y [expr {4.895 * $sign}] [expr {$node_x * $sign}]
            node_via $sign $y
        }
    }

    # switch: even columns on node_p, odd ones on node_n
    set switch [mos sg13_lv_nmos $wf $fingers 0 $s_y]
    if {$fingers > 1} {
        for {set i 0} {$i <= $fingers} {incr i} {
            set x [pin_x $switch s$i]
            via v2 $x [expr {$s_y + ($i % 2 ? -0.6 : 0.6)}]
        }
        set code_y [lindex [dict get $switch gb] 1]
        via v2 0 $code_y
    } else {
        drop [dict get $switch s0] [expr {$s_y + 0.6}]
        drop [dict get $switch s1] [expr {$s_y - 0.6}]
        set code_y [lindex [dict get $switch gb] 1]
        via v2 0 $code_y
    }
    set last_even [pin_x $switch s[expr {$fingers - 1}]]
    set first_odd [pin_x $switch s1]
    if {$fingers == 1} {
        set last_even [pin_x $switch s0]
    }
    hwire metal3 [expr {$s_y + 0.6}] -$node_x $last_even
    hwire metal3 [expr {$s_y - 0.6}] $first_odd $node_x
    node_via -1 [expr {$s_y + 0.6}]
    node_via 1 [expr {$s_y - 0.6}]
    hwire metal3 $code_y $code_x 0
    via v3 $code_x $code_y
    vwire metal4 $code_x $t_code $code_y 0.6
    via v3 $code_x $t_code
    pin cap$index metal3 -2.0 $code_y

    # bias resistors, and the delay resistor as two segments in series
    set r_y [expr {$t_code_b + 5.28}]
    foreach sign {-1 1} {
        set x [expr {8.5 * $sign}]
        resistor 10 $x $r_y
        rterm $x $t_code_b
        rterm $x [expr {$r_y + 5.28}]
        hwire metal3 [expr {$r_y + 5.28}] $x [expr {$node_x * $sign}]
        node_via $sign [expr {$r_y + 5.28}]
    }
    resistor 10 9.9 $r_y
    rterm 9.9 $t_code_b
    set d_y [expr {$t_code_dly + 5.28}]
    resistor 10 11.3 $d_y
    rterm 11.3 $t_code_dly
    set link_y [expr {$d_y + 5.28}]
    rect metal1 9.77 [expr {$r_y + 5.2}] 10.03 [expr {$link_y + 0.08}]
    rect metal1 9.77 [expr {$link_y - 0.08}] 11.53 [expr {$link_y + 0.08}]

    # tank MIMs, bottom plate in to the node line
    foreach sign {-1 1} {
        set x [expr {$mim_x * $sign}]
        mim $side $x $s_y
        rect metal5 [expr {($mim_x - $plate + 0.3) * $sign}] [expr {$s_y - 0.3}] \
            [expr {($node_x - 0.3) * $sign}] [expr {$s_y + 0.3}]
        via v4 [expr {$node_x * $sign}] $s_y
    }
    lappend ::mim_rows $s_y
    set node_top [expr {max($s_y + 0.6, $r_y + 5.28)}]
    foreach sign {-1 1} {
        vwire metal4 [expr {$node_x * $sign}] [expr {$n_y + 0.6}] $node_top 0.6
    }

    # delay MIM over the logic, bottom plate on vss
    set dm_y [expr {($n_y + $p_y) / 2.0}]
    mim 6 0 $dm_y
    set vss_via [expr {$n_y - 0.8}]
    rect metal5 -0.3 [expr {$dm_y - 3.3}] 0.3 $vss_via
    stack 0 $vss_via 3 5
    vwire metal3 0 $vss_via $n_y
    set top_via [expr {$dm_y + 4.6}]
    rect metal6 -0.82 [expr {$dm_y + 2.0}] 0.82 [expr {$top_via + 0.65}]
    via v5 0 $top_via
    via v4 0 $top_via
    vwire metal4 0 $t_code_dly $top_via 0.6
    via v3 0 $t_code_dly

    set row_top [expr {max($s_y + $switch_half, $s_y + $plate, $link_y + 0.4, $top_via + 0.7)}]
    return $row_top
}

# ----------------------------------------------------------------------------
# Bits 0 to 5
# ----------------------------------------------------------------------------

set base 0.0
set mim_rows {}
foreach index {0 1 2 3 4 5} \
        side    {3.68 5.21 7.37 10.41 14.73 20.83} \
        wf      {4    2.665 5.335 4.57 4.925 5.12} \
        fingers {1    3    3    7    13   25} \
        wpull   {1    1    1    2    4    8} {
    set base [expr {[bit $index $side $wf $fingers $wpull $base] + 1.2}]
}

# top tap for the last switch
ptap -7.0 $base 7.0 [expr {$base + 0.3}]
hwire metal1 [expr {$base + 0.15}] 7.0 $rail_x 0.3
stack $rail_x [expr {$base + 0.15}] 1 4

# ----------------------------------------------------------------------------
# Trunks and supplies
# ----------------------------------------------------------------------------

set first [lindex $mim_rows 0]
set last  [lindex $mim_rows end]
foreach sign {-1 1} {
    set x [expr {$mim_x * $sign}]
    rect metal6 [expr {$x - $spine}] $first [expr {$x + $spine}] $last
}
vwire metal4 $rail_x 0 [expr {$base + 0.15}] 0.6
vwire metal4 -$rail_x 0 $base 0.6

finish
pin tank_p metal6 -$mim_x $first
pin tank_n metal6 $mim_x $first
pin vddd   metal4 -$rail_x [expr {$base / 2.0}]
pin vss    metal4 $rail_x [expr {$base / 2.0}]

writeall force
gds write $::env(GDS_OUT)
quit -noprompt
