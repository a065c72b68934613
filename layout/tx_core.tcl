# ----------------------------------------------------------------------------
# tx_core.tcl   drawn core: blocks placed about the tank axis
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] common.tcl]

# The blocks come in as their GDS. Cells of one name are one device with
# the same parameters, so a name read twice is kept from its first file.
gds noduplicates true
foreach block {vco capacitor_bank tank_buffer prescaler stop_latch} {
    gds read ../../gds/$block.gds
}

set top tx_core
load $top
edit

# The blocks are stacked on the tank axis x = 0: the bank at the bottom,
# the pad MIM, the VCO with its one-shot to the left, then the tank buffer
# turned upside down so its coupling MIMs face the VCO, and the stop latch
# and prescaler on top.
# The VCO's Metal4 trunks are the tank, and the bank and the buffer reach
# them on TopMetal1.

set bank_y   -175.2
set pad_y    -19.0
set buffer_y 45.5
set stop_x   -28.0
set stop_y   90.0
set pre_y    126.0
set trunk_x  11.5
set spine_x  23.9

proc block {cell x y {orientation 0}} {
    box values $x $y $x $y
    getcell $cell $orientation child 0 0
}

block capacitor_bank 0 $bank_y
block vco 0 0
block tank_buffer 0 $buffer_y v
block stop_latch $stop_x $stop_y
block prescaler 0 $pre_y

# ----------------------------------------------------------------------------
# Tank
# ----------------------------------------------------------------------------

set bank_strap [expr {$bank_y + 152.0}]
set buffer_strap [expr {$buffer_y - 18.7}]
foreach sign {-1 1} {
    set x [expr {$trunk_x * $sign}]
    rect metal4 [expr {$x - 1.0}] [expr {$bank_strap - 0.5}] [expr {$x + 1.0}] [expr {$buffer_strap + 0.5}]
    foreach y [list $bank_strap $buffer_strap] {
        via v5 $x $y
        via v4 $x $y
    }
    set spine [expr {$spine_x * $sign}]
    rect metal6 [expr {$spine - 0.9}] [expr {$bank_y + 138.0}] [expr {$spine + 0.9}] [expr {$bank_strap + 1.0}]
    set end [expr {$x - 0.82 * $sign}]
    rect metal6 $spine [expr {$bank_strap - 1.0}] $end [expr {$bank_strap + 1.0}]
    rect metal6 [expr {5.3 * $sign}] [expr {$buffer_strap - 1.0}] $end [expr {$buffer_strap + 1.0}]
}

# pad MIM, top plate on tank_p and bottom plate on tank_n
mim 8.6 0 $pad_y
rect metal6 0 [expr {$pad_y - 1.0}] [expr {-$trunk_x - 0.82}] [expr {$pad_y + 1.0}]
via v5 -$trunk_x $pad_y
via v4 -$trunk_x $pad_y
rect metal5 4.6 [expr {$pad_y - 0.3}] $trunk_x [expr {$pad_y + 0.3}]
via v4 $trunk_x $pad_y

# ----------------------------------------------------------------------------
# Signals between blocks
# ----------------------------------------------------------------------------

# Metal4 runs along the axis, Metal5 across in the gaps between blocks.
proc up {x y} {
    rect metal3 [expr {$x - 0.15}] [expr {$y - 0.1}] [expr {$x + 0.15}] [expr {$y + 0.1}]
    via v3 $x $y
}
proc turn {x y} {
    via v4 $x $y
}

# clk_stop: buffer to stop latch clock
up 3.0 66.9
vwire metal4 3.0 66.9 80.0 0.3
turn 3.0 80.0
hwire metal5 80.0 3.0 $stop_x
turn $stop_x 80.0
vwire metal4 $stop_x 80.0 112.84 0.3
up $stop_x 112.84

# clk_pre: buffer to prescaler clock
up 5.5 68.1
vwire metal4 5.5 68.1 81.0 0.3
turn 5.5 81.0
hwire metal5 81.0 5.5 -3.45
turn -3.45 81.0
vwire metal4 -3.45 81.0 130.22 0.3
up -3.45 130.22

# tail_en: stop latch to the buffer enable and the VCO tail switch
up 3.6 94.62
vwire metal4 3.6 94.62 82.0 0.3
turn 3.6 82.0
hwire metal5 82.0 3.6 1.2
turn 1.2 82.0
vwire metal4 1.2 82.0 -11.72 0.3
up 1.2 68.7
rect metal3 0.9 -11.87 1.35 -11.57
via v3 1.2 -11.72

# shunt_g: stop latch to the VCO shunt gate
up 2.0 113.44
vwire metal4 2.0 113.44 18.655 0.3
up 2.0 18.655

# ck2_b and run: prescaler to stop latch, above the stop latch
up 4.65 129.02
vwire metal4 4.65 129.02 122.3 0.3
turn 4.65 122.3
hwire metal5 122.3 4.65 -21.1
turn -21.1 122.3
vwire metal4 -21.1 122.3 113.44 0.3
up -21.1 113.44

up 1.55 130.82
vwire metal4 1.55 130.82 122.9 0.3
turn 1.55 122.9
hwire metal5 122.9 1.55 -26.85
turn -26.85 122.9
vwire metal4 -26.85 122.9 96.42 0.3
up -26.85 96.42

# ----------------------------------------------------------------------------
# Supplies
# ----------------------------------------------------------------------------

# vddd spine left of the axis, vss spine right of it
set supply_x 14.5
set vddd_taps [list {8.0 -15.0} {63.0 -6.6} {134.24 -9.0} {99.84 -14.5}]
set vss_taps  [list {7.6 9.9} {72.6 7.0} {126.0 9.0} {90.0 14.5}]
foreach sign {-1 1} taps [list $vddd_taps $vss_taps] {
    set x [expr {$supply_x * $sign}]
    foreach tap $taps {
        lassign $tap y end
        hwire metal3 $y $x $end
        via v3 $x $y
    }
    set bank_tap [expr {$bank_y + 149.9}]
    hwire metal3 $bank_tap [expr {12.2 * $sign}] $x
    via v3 [expr {12.2 * $sign}] $bank_tap
    via v3 $x $bank_tap
    set top_y [expr {$sign < 0 ? 134.24 : 126.0}]
    vwire metal4 $x $bank_tap $top_y 0.6
}

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

finish

proc port_on {name layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    pin $name $layer $x $y
}

port_on tank_p   metal4 -$trunk_x 10.0
port_on tank_n   metal4 $trunk_x 10.0
port_on vco_tail metal3 0 -10.0
port_on nbias    metal3 -0.6 76.5
port_on bias_en  metal3 [expr {$stop_x + 2.3}] [expr {$stop_y + 5.22}]
port_on run      metal3 [expr {$stop_x + 0.3}] [expr {$stop_y + 6.42}]
port_on free_run metal3 [expr {$stop_x + 2.3}] [expr {$stop_y + 24.04}]
foreach bit {0 1 2 3 4 5} y {12.88 32.75 52.2 74.455 100.845 135.57} {
    port_on cap$bit metal3 -2.0 [expr {$bank_y + $y}]
}
port_on last     metal3 [expr {$stop_x + 9.2}] [expr {$stop_y + 23.44}]
port_on ck2      metal3 9.25 [expr {$pre_y + 3.02}]
port_on tail_en  metal3 [expr {$stop_x + 31.6}] [expr {$stop_y + 4.62}]
port_on drive_en metal3 [expr {$stop_x + 52.05}] [expr {$stop_y + 6.42}]
port_on done     metal3 [expr {$stop_x + 42.85}] [expr {$stop_y + 6.42}]
port_on vdda     metal3 0 19.85
port_on vddd     metal4 -$supply_x 0
port_on vss      metal4 $supply_x 0

writeall force
gds write $::env(GDS_OUT)
quit -noprompt
