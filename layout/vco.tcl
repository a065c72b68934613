# ----------------------------------------------------------------------------
# vco.tcl   VCO core, shunt, kick pair and one-shot
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] common.tcl]

set top vco
load $top
edit

# The tank axis is x = 0, tank_p lies to its left and tank_n to its right.
# Metal3 runs across, Metal4 along the axis.

set trunk_x   11.5
set vss_x     9.9
set kick_x    9.0
set shunt_x   -8.1

# The one-shot is its own cell, placed left of the tank_p trunk so the
# trunks end just under the tail and the bank can sit close below.
set shot_x    -22.5
set shot_y    27.5

# ----------------------------------------------------------------------------
# Tail switch
# ----------------------------------------------------------------------------

set tail [mos sg13_lv_nmos 6 8 0 -8.5]
foreach column {s1 s3 s5 s7} {
    via v2 [lindex [dict get $tail $column] 0] -7.0
}
foreach column {s0 s2 s4 s6 s8} {
    via v2 [lindex [dict get $tail $column] 0] -10.0
}
hwire metal3 -7.0 -1.53 1.53
hwire metal3 -10.0 -2.04 2.04
via v2 0 -11.72
hwire metal3 -11.72 -1.0 1.0
via v3 0 -7.0
via v3 0 0
vwire metal4 0 -7.0 0

# ----------------------------------------------------------------------------
# Cross-coupled pair
# ----------------------------------------------------------------------------

# Units of two fingers share their drain. The order A B B A B A A B is
# common-centroid and turns into itself when mirrored with tank_p and
# tank_n exchanged. A is xpair_p.

# A gate bar has tabs over its contacts, so a line leaving it covers them.
proc gate_stub {x y_bar y_end} {
    rect metal2 [expr {$x - 0.355}] $y_bar [expr {$x + 0.355}] $y_end
}

proc dummy {unit y} {
    set x [lindex [dict get $unit s1] 0]
    rect metal2 [expr {$x - 0.61}] [expr {$y - 0.15}] [expr {$x + 0.61}] [expr {$y + 0.15}]
    rect metal2 [expr {$x - 0.61}] [expr {$y + 1.0}] [expr {$x + 0.61}] [expr {$y + 2.865}]
    rect metal2 [expr {$x - 0.61}] [expr {$y - 2.865}] [expr {$x + 0.61}] [expr {$y - 1.0}]
}

set order {D A B B A B A A B D}
set a_units {}
set b_units {}
for {set k 0} {$k < 10} {incr k} {
    set x [expr {($k - 4.5) * 1.8}]
    set unit [mos sg13_lv_nmos 5 2 $x 0 cover 60]
    switch [lindex $order $k] {
        A {
            via v2 $x 1.2
            via v2 [expr {$x - 0.51}] 0
            via v2 [expr {$x + 0.51}] 0
            gate_stub $x -2.72 -3.3
            via v2 $x -3.3
            lappend a_units $x
        }
        B {
            via v2 $x -1.2
            via v2 [expr {$x - 0.51}] 0
            via v2 [expr {$x + 0.51}] 0
            gate_stub $x 2.72 3.3
            via v2 $x 3.3
            lappend b_units $x
        }
        D {
            dummy $unit 0
            via v2 $x 0
        }
    }
}
hwire metal3 1.2 -$trunk_x [lindex $a_units end]
hwire metal3 3.3 -$trunk_x [lindex $b_units end]
hwire metal3 -1.2 [lindex $b_units 0] $trunk_x
hwire metal3 -3.3 [lindex $a_units 0] $trunk_x
hwire metal3 0 -6.81 6.81
foreach side {-1 1} {
    hwire metal3 0 [expr {8.1 * $side}] [expr {$vss_x * $side}]
    via v3 [expr {$vss_x * $side}] 0
    ptap [expr {9.45 * $side - 0.15}] -2.5 [expr {9.45 * $side + 0.15}] 2.5
    rect metal1 [expr {9.45 * $side}] -0.15 [expr {8.6 * $side}] 0.15
}

# ----------------------------------------------------------------------------
# Kick pair
# ----------------------------------------------------------------------------

# Interdigitated A B A B A B, A being xkick_n on tank_n.
set kick_y 7.6
set order {D A B A B A B D}
set a_units {}
set b_units {}
for {set k 0} {$k < 8} {incr k} {
    set x [expr {($k - 3.5) * 1.8}]
    set unit [mos sg13_lv_nmos 5 2 $x $kick_y cover 60]
    switch [lindex $order $k] {
        A {
            via v2 $x [expr {$kick_y + 1.2}]
            gate_stub $x [expr {$kick_y + 2.72}] [expr {$kick_y + 3.3}]
            via v2 $x [expr {$kick_y + 3.3}]
            lappend a_units $x
        }
        B {
            via v2 $x [expr {$kick_y - 1.2}]
            gate_stub $x [expr {$kick_y - 2.72}] [expr {$kick_y - 3.3}]
            via v2 $x [expr {$kick_y - 3.3}]
            lappend b_units $x
        }
        D {
            dummy $unit $kick_y
            via v2 $x $kick_y
        }
    }
    if {[lindex $order $k] ne "D"} {
        via v2 [expr {$x - 0.51}] $kick_y
        via v2 [expr {$x + 0.51}] $kick_y
    }
}
hwire metal3 [expr {$kick_y + 1.2}] [lindex $a_units 0] $trunk_x
hwire metal3 [expr {$kick_y - 1.2}] -$trunk_x [lindex $b_units end]
hwire metal3 [expr {$kick_y + 3.3}] [expr {$shot_x - $kick_x}] [lindex $a_units end]
hwire metal3 [expr {$kick_y - 3.3}] [expr {$shot_x + $kick_x}] [lindex $b_units end]
hwire metal3 $kick_y -$vss_x $vss_x
foreach side {-1 1} {
    via v3 [expr {$vss_x * $side}] $kick_y
    ptap [expr {7.6 * $side - 0.15}] [expr {$kick_y - 2.5}] [expr {7.6 * $side + 0.15}] [expr {$kick_y + 2.5}]
    rect metal1 [expr {7.6 * $side}] [expr {$kick_y - 0.15}] [expr {6.8 * $side}] [expr {$kick_y + 0.15}]
}
via v3 [expr {$shot_x - $kick_x}] [expr {$kick_y + 3.3}]
via v3 [expr {$shot_x + $kick_x}] [expr {$kick_y - 3.3}]

# ----------------------------------------------------------------------------
# Tank shunt
# ----------------------------------------------------------------------------

# 37 fingers, so the columns alternate tank_p, tank_n from the left and the
# device is its own mirror image.
set shunt_y 16.0
set shunt [mos sg13_lv_pmos 4.865 37 0 $shunt_y cover 30 contacts 40]
for {set i 0} {$i <= 37} {incr i} {
    set x [lindex [dict get $shunt s$i] 0]
    if {$i % 2 == 0} {
        via v2 $x [expr {$shunt_y + 0.45}]
    } else {
        via v2 $x [expr {$shunt_y - 0.45}]
    }
}
hwire metal3 [expr {$shunt_y + 0.45}] -$trunk_x 9.435
hwire metal3 [expr {$shunt_y - 0.45}] -9.435 $trunk_x
set gate_y [lindex [dict get $shunt g] 1]
foreach x {-8.1 -6 -3 0 3 6 8.1} {
    via v2 $x $gate_y
}
hwire metal3 $gate_y [expr {$shot_x + $shunt_x}] 9.0
via v3 [expr {$shot_x + $shunt_x}] $gate_y

rect nwell -10.4 12.9 10.4 20.6
ntap -9.5 19.7 9.5 20.0
foreach x {-6 -2 2 6} {
    rect metal2 [expr {$x - 0.15}] 19.55 [expr {$x + 0.15}] 20.15
    via v1 $x 19.85
    via v2 $x 19.85
}
hwire metal3 19.85 -9.0 9.0

# ----------------------------------------------------------------------------
# Tank trunks
# ----------------------------------------------------------------------------

foreach side {-1 1} {
    set x [expr {$trunk_x * $side}]
    rect metal4 [expr {$x - 1.0}] -3.8 [expr {$x + 1.0}] 17.7
}
foreach y {1.2 3.3 6.4 16.45} {
    via v3 -$trunk_x $y 4 1
}
foreach y {-1.2 -3.3 8.8 15.55} {
    via v3 $trunk_x $y 4 1
}

# ----------------------------------------------------------------------------
# Kick one-shot and drivers
# ----------------------------------------------------------------------------

finish
set core $top
set top vco_oneshot
load $top
edit

set p_y -19.5
set n_y -29.5
proc py {offset} {expr {$::p_y + $offset}}
proc ny {offset} {expr {$::n_y + $offset}}

# inverter chain and NAND, s0 on the supply side
set columns {-4.6 -2.3 0 2.3 4.6}
set p_width {2 2 2 4 4}
set n_width {1 1 1 3 3}
set p_pins {}
set n_pins {}
foreach x $columns wp $p_width wn $n_width {
    lappend p_pins [mos sg13_lv_pmos $wp 1 $x $p_y]
    lappend n_pins [mos sg13_lv_nmos $wn 1 $x $n_y]
}
set kick_p [mos sg13_lv_pmos 6 2 -7.2 $p_y]
set kick_n [mos sg13_lv_nmos 4 1 -7.2 $n_y]
set idle_p [mos sg13_lv_pmos 6 2 7.2 $p_y]
set idle_n [mos sg13_lv_nmos 4 1 7.2 $n_y]

proc at {pins index name} {
    return [dict get [lindex $pins $index] $name]
}

# supplies
foreach index {0 1 2 3 4} {
    via v2 {*}[at $p_pins $index s0]
}
foreach index {0 1 2 4} {
    via v2 {*}[at $n_pins $index s0]
}
foreach x {-7.71 -6.69 6.69 7.71} {
    via v2 $x $p_y
}
via v2 {*}[dict get $kick_n s0]
via v2 {*}[dict get $idle_n s1]
hwire metal3 $p_y -7.71 7.71
hwire metal3 $n_y -$vss_x $vss_x

# idle driver gates tied to vddd through the outer column
rect metal2 7.61 [py 2.7] 7.81 [py 3.365]
rect metal2 7.355 [py 3.075] 7.81 [py 3.365]
gate_stub 7.2 [py -3.22] [py -3.8]
vwire metal2 7.2 [py -3.8] [ny 2.82] 0.2

# shunt_g
set track [py -3.8]
drop [at $p_pins 0 gb] $track
drop [at $n_pins 0 g] $track
drop [at $p_pins 3 gb] $track
drop [at $n_pins 3 g] $track
hwire metal3 $track $shunt_x 2.3
via v3 $shunt_x $track
set shunt_track $track

# delay1 and delay2
set track [py -4.4]
foreach index {0 1} {
    drop [at $p_pins $index s1] $track
    drop [at $n_pins $index s1] $track
    set next [expr {$index + 1}]
    drop [at $p_pins $next gb] $track
    drop [at $n_pins $next g] $track
    hwire metal3 $track [lindex [at $p_pins $index s1] 0] [lindex $columns $next]
}

# delay3
set track [py -5]
drop [at $p_pins 2 s1] $track
drop [at $n_pins 2 s1] $track
drop [at $p_pins 4 gb] $track
drop [at $n_pins 4 g] $track
hwire metal3 $track 0.855 4.6

# kick_b
set track [py -6.2]
drop [at $p_pins 3 s1] $track
drop [at $n_pins 3 s1] $track
drop [at $p_pins 4 s1] $track
gate_stub -7.2 [py -3.22] $track
via v2 -7.2 $track
drop [dict get $kick_n g] $track
hwire metal3 $track -7.2 5.455

# nand_mid
set track [ny -3]
drop [at $n_pins 3 s0] $track
drop [at $n_pins 4 s1] $track
hwire metal3 $track 1.445 5.455

# kick and kick_idle
foreach side {-1 1} pins [list $kick_n $idle_n] column {s1 s0} {
    set x [expr {7.2 * $side}]
    via v2 $x [py 1.5]
    hwire metal3 [py 1.5] $x [expr {$kick_x * $side}]
    via v3 [expr {$kick_x * $side}] [py 1.5]
    drop [dict get $pins $column] [ny 1.4]
    hwire metal3 [ny 1.4] [lindex [dict get $pins $column] 0] [expr {$kick_x * $side}]
    via v3 [expr {$kick_x * $side}] [ny 1.4]
}

# wells and taps
rect nwell -8.3 [py -4] 8.3 [py 4.7]
ntap -7.5 [py 4] 7.5 [py 4.3]
vwire metal2 -5.455 [py 0] [py 4.15] 0.2
via v1 -5.455 [py 4.15]
ptap -7.5 [ny -3.9] 7.5 [ny -3.6]
vwire metal2 -5.455 [ny 0] [ny -3.75] 0.2
via v1 -5.455 [ny -3.75]
finish

# ----------------------------------------------------------------------------
# One-shot placed and joined to the core
# ----------------------------------------------------------------------------

set top $core
load $top
edit
box values $shot_x $shot_y $shot_x $shot_y
getcell vco_oneshot child 0 0

# kick up the one-shot's left side, kick_idle on its right side
vwire metal4 [expr {$shot_x - $kick_x}] [expr {[ny 1.4] + $shot_y}] [expr {$kick_y + 3.3}] 0.6
vwire metal4 [expr {$shot_x + $kick_x}] [expr {[ny 1.4] + $shot_y}] [expr {[py 1.5] + $shot_y}] 0.6
vwire metal4 [expr {$shot_x + $shunt_x}] [expr {$shunt_track + $shot_y}] $gate_y 0.6

# vss rail across the tank_p trunk to the core
set shot_vss [expr {$n_y + $shot_y}]
hwire metal3 $shot_vss [expr {$shot_x + $vss_x}] -$vss_x
via v3 -$vss_x $shot_vss
vwire metal4 -$vss_x $shot_vss $kick_y 0.6
vwire metal4 $vss_x 0 $kick_y 0.6
set shot_vddd [expr {$p_y + $shot_y}]
rect metal3 [expr {$shot_x - 0.1}] [expr {$shot_vddd - 0.1}] [expr {$shot_x + 0.1}] [expr {$shot_vddd + 0.1}]

# ----------------------------------------------------------------------------
# Kick balance MIMs
# ----------------------------------------------------------------------------

# Mirrored inside the trunks, bottom plates on the tank. The top plates
# reach kick and kick_idle on TopMetal1, the kick_idle strap above the
# tank_p MIM.
set balance_x 8.4
set balance_y 3.0
set idle_y    7.0
foreach side {-1 1} {
    set x [expr {$balance_x * $side}]
    mim 2.6 $x $balance_y
    rect metal5 [expr {$x + 1.0 * $side}] [expr {$balance_y - 0.41}] [expr {$trunk_x * $side + 0.41 * $side}] [expr {$balance_y + 0.41}]
    via v4 [expr {$trunk_x * $side}] $balance_y
}
rect metal6 [expr {$shot_x - $kick_x}] [expr {$balance_y - 0.82}] -$balance_x [expr {$balance_y + 0.82}]
via v5 [expr {$shot_x - $kick_x}] $balance_y
via v4 [expr {$shot_x - $kick_x}] $balance_y
rect metal6 [expr {$balance_x - 0.82}] $balance_y [expr {$balance_x + 0.82}] [expr {$idle_y + 0.82}]
rect metal6 [expr {$shot_x + $kick_x}] [expr {$idle_y - 0.82}] [expr {$balance_x + 0.82}] [expr {$idle_y + 0.82}]
via v5 [expr {$shot_x + $kick_x}] $idle_y
via v4 [expr {$shot_x + $kick_x}] $idle_y

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

finish
pin tank_p   metal4 -$trunk_x 10.0
pin tank_n   metal4 $trunk_x 10.0
pin vco_tail metal3 0 -10.0
pin shunt_g  metal3 0 $gate_y
pin tail_en  metal3 0 -11.72
pin vdda     metal3 0 19.85
pin vddd     metal3 $shot_x $shot_vddd
pin vss      metal3 0 $kick_y

writeall force
gds write $::env(GDS_OUT)
quit -noprompt
