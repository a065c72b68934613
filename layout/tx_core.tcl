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
# the VCO with its one-shot to the left, then the tank buffer
# turned by 180 degrees so its coupling MIMs face the VCO, and the stop latch
# and prescaler on top.
# The VCO's Metal4 trunks are the tank, and the bank and the buffer reach
# them on TopMetal1.

set bank_y   -175.2
set buffer_y 45.5
set stop_x   -28.0
set stop_y   90.0
set pre_y    128.0
set trunk_x  11.5
set spine_x  23.9

proc block {cell x y {orientation 0}} {
    box values $x $y $x $y
    getcell $cell $orientation child 0 0
}

block capacitor_bank 0 $bank_y
block vco 0 0
block tank_buffer 0 $buffer_y 180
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

# clk_stop: buffer to the stop latch clock
up -4.0 66.9
vwire metal4 -4.0 66.9 80.0 0.3
turn -4.0 80.0
hwire metal5 80.0 -4.0 -23.4
turn -23.4 80.0
vwire metal4 -23.4 80.0 95.38 0.3

# clk_pre: buffer to the prescaler clock
up -9.0 68.1
vwire metal4 -9.0 68.1 81.0 0.3
turn -9.0 81.0
hwire metal5 81.0 -9.0 -3.45
turn -3.45 81.0
vwire metal4 -3.45 81.0 132.22 0.3
up -3.45 132.22

# tail_en: stop latch to the buffer enable and the VCO tail switch
up 35.315 94.78
vwire metal4 35.315 94.78 82.0 0.3
turn 35.315 82.0
hwire metal5 82.0 35.315 1.2
turn 1.2 82.0
vwire metal4 1.2 82.0 -11.72 0.3
up 1.2 68.7
rect metal3 0.9 -11.87 1.35 -11.57
via v3 1.2 -11.72

# nbias: buffer tail gate and the stop latch hold stage
up 0.5 76.5
vwire metal4 0.5 76.5 83.0 0.3
turn 0.5 83.0
hwire metal5 83.0 0.5 -9.6
turn -9.6 83.0
vwire metal4 -9.6 83.0 95.98 0.3
up -9.6 95.98

# shunt_g: stop latch to the VCO shunt gate
up -1.5 114.18
vwire metal4 -1.5 114.18 18.655 0.3
up -1.5 18.655

# run and ck2_b: stop latch to prescaler, over the top of the stop latch
up -8.0 96.58
vwire metal4 -8.0 96.58 124.1 0.3
turn -8.0 124.1
hwire metal5 124.1 -8.0 1.55
turn 1.55 124.1
vwire metal4 1.55 124.1 132.82 0.3
up 1.55 132.82

up 4.65 131.02
vwire metal4 4.65 131.02 123.5 0.3
turn 4.65 123.5
hwire metal5 123.5 4.65 -18.8
turn -18.8 123.5
vwire metal4 -18.8 123.5 115.38 0.3
up -18.8 115.38

# ----------------------------------------------------------------------------
# Supplies
# ----------------------------------------------------------------------------

# vddd spine left of the axis, vss spine right of it
set supply_x 14.5
set vddd_taps [list {8.0 -15.0} {63.0 -6.6} {136.24 -9.0} {100.0 -14.5}]
set vss_taps  [list {7.6 9.9} {72.6 7.0} {128.0 9.0} {90.0 14.5}]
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
    set top_y [expr {$sign < 0 ? 136.24 : 128.0}]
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
port_on nbias    metal4 0.5 79.0
port_on bias_en  metal3 29.86 94.18
port_on run      metal3 -20.0 96.58
port_on free_run metal3 -25.7 95.98
foreach bit {0 1 2 3 4 5} y {12.88 32.75 52.2 74.455 100.845 135.57} {
    port_on cap$bit metal3 -2.0 [expr {$bank_y + $y}]
}
port_on last     metal3 -21.1 113.58
port_on ck2      metal3 9.25 [expr {$pre_y + 3.02}]
port_on tail_en  metal3 35.315 94.78
port_on drive_en metal3 51.415 96.58
port_on done     metal3 44.515 95.98
port_on vdda     metal3 0 19.85
port_on vddd     metal4 -$supply_x 0
port_on vss      metal4 $supply_x 0

writeall force
gds write $::env(GDS_OUT)
quit -noprompt
