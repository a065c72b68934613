# ----------------------------------------------------------------------------
# prescaler.tcl   TSPC divide-by-2 with preset and output buffers
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] common.tcl]

set top prescaler
load $top
edit

# One PMOS row over one NMOS row, a column per device pair. Series
# stacks take neighbouring columns and share a Metal2 bar.

set n_y 0.0
set p_y 8.24
array set track_of {
    run 4.82 clk 4.22 stage1 3.62 ck2_mid 3.62 stage2 3.02 ck2_b 3.02 ck2 3.02 state 2.42
}

# columns: PMOS width, s0, s1, gate, then the NMOS below
set columns {
    {2.4 vddd   s1_mid    state    0.6 vss    stage1  state}
    {2.4 s1_mid stage1    clk      5   vss    s2_mid  clk}
    {2   vddd   stage2    clk      5   s2_mid stage2  stage1}
    {4   vddd   state     stage2   2   vss    s3_mid  stage2}
    {0.5 vddd   state     run      4   s3_mid state   clk}
    {2.4 vddd   ck2_b     state    1.2 vss    ck2_b   state}
    {1.2 vddd   ck2_mid   state    1.2 vss    ck2_mid state}
    {4   vddd   ck2       ck2_mid  2   vss    ck2     ck2_mid}
}
set bars {s1_mid s2_mid s3_mid}

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------

set k 0
foreach column $columns {
    lassign $column wp p0 p1 pg wn n0 n1 ng
    set x [expr {($k - 3.5) * 2.3}]
    foreach type {sg13_lv_pmos sg13_lv_nmos} w [list $wp $wn] y [list $p_y $n_y] \
            s0 [list $p0 $n0] s1 [list $p1 $n1] gate [list $pg $ng] \
            supply {vddd vss} gate_pin {gb g} {
        set pins [mos $type $w 1 $x $y]
        drop [dict get $pins $gate_pin] $track_of($gate)
        foreach name {s0 s1} {
            set net [set $name]
            if {$net eq $supply} {
                via v2 {*}[dict get $pins $name]
            } elseif {$net in $bars} {
                set bar_end($net,$name) [dict get $pins $name]
            } else {
                drop [dict get $pins $name] $track_of($net)
            }
        }
    }
    incr k
}

# stack bars between the s1 of one column and the s0 of the next
foreach net $bars {
    lassign $bar_end($net,s1) x1 y
    lassign $bar_end($net,s0) x2
    rect metal2 $x1 [expr {$y - 0.1}] $x2 [expr {$y + 0.1}]
}

# ----------------------------------------------------------------------------
# Tracks, rails, wells and taps
# ----------------------------------------------------------------------------

proc column {k} {expr {($k - 3.5) * 2.3}}

hwire metal3 $track_of(run) [column 4] [expr {[column 4] + 0.6}]
hwire metal3 $track_of(clk) [column 1] [column 4]
hwire metal3 $track_of(stage1) [expr {[column 0] + 0.855}] [column 2]
hwire metal3 $track_of(ck2_mid) [expr {[column 6] + 0.855}] [column 7]
hwire metal3 $track_of(stage2) [expr {[column 2] + 0.855}] [column 3]
hwire metal3 $track_of(ck2_b) [expr {[column 5] + 0.855}] [expr {[column 5] + 1.355}]
hwire metal3 $track_of(ck2) [expr {[column 7] + 0.855}] [expr {[column 7] + 1.355}]
hwire metal3 $track_of(state) [column 0] [column 6]
hwire metal3 $p_y -9.0 9.0
hwire metal3 $n_y -9.0 9.0

rect nwell -9.4 4.97 9.4 12.4
ntap -9.0 11.66 9.0 11.96
set vddd_x [expr {[column 0] - 0.855}]
vwire metal2 $vddd_x $p_y 11.81 0.2
via v1 $vddd_x 11.81
ptap -9.0 -4.1 9.0 -3.8
vwire metal2 $vddd_x $n_y -3.95 0.2
via v1 $vddd_x -3.95

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

finish
pin clk   metal3 [column 2] $track_of(clk)
pin run   metal3 [expr {[column 4] + 0.4}] $track_of(run)
pin ck2   metal3 [expr {[column 7] + 1.2}] $track_of(ck2)
pin ck2_b metal3 [expr {[column 5] + 1.2}] $track_of(ck2_b)
pin vddd  metal3 -8.5 $p_y
pin vss   metal3 -8.5 $n_y

writeall force
gds write $::env(GDS_OUT)
quit -noprompt
