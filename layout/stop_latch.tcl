# ----------------------------------------------------------------------------
# stop_latch.tcl   stop sampler, shunt stacks, release and enables
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] common.tcl]

set top stop_latch
load $top
edit

# Two blocks, each a PMOS row over a channel over an NMOS row, with a
# column per device pair. Block A holds the sampler, the stop stacks, the
# release devices and the keeper, block B the release one-shot, the tail
# enable latch and the done and drive gates. Devices drawn as several
# single fingers are the multi-finger ones of the schematic.

proc drop {point track} {
    lassign $point x y
    vwire metal2 $x $y $track 0.2
    via v2 $x $track
}

# ----------------------------------------------------------------------------
# Columns: name, PMOS {w s0 s1 gate}, NMOS {w s0 s1 gate}
# ----------------------------------------------------------------------------

set block_a {
    {clkb   {2 vddd clk_b clk}            {1 vss clk_b clk}}
    {freeb  {1 vddd free_b free_run}      {0.5 vss free_b free_run}}
    {s1c    {2 vddd s1_top free_b}        {4 vss s1_n3 free_b}}
    {s1b    {2 s1_top vddd ck2_b}         {4 s1_n3 s1_n2 ck2_b}}
    {s1a    {2 vddd s1_top last}          {4 s1_n2 s1_n1 last}}
    {s1clk  {3 s1_top armed_b clk}        {4 s1_n1 armed_b clk_b}}
    {arm1   {4 vddd armed armed_b}        {3 vss armed armed_b}}
    {arm2   {4 armed vddd armed_b}        {3 armed vss armed_b}}
    {arm3   {4 vddd armed armed_b}        {2 vss tail_mid armed}}
    {tail1  {}                            {2 tail_mid tail_hold clk}}
    {sh0a   {4 vddd shunt_g release_b}    {4 vss shunt_mid armed}}
    {sh0b   {4 shunt_g vddd release_b}    {4 shunt_mid shunt_g clk}}
    {sh1a   {4 vddd shunt_g release_b}    {4 shunt_g shunt_mid clk}}
    {sh1b   {4 shunt_g vddd release_b}    {4 shunt_mid vss armed}}
    {sh2a   {4 vddd shunt_g release_b}    {4 vss shunt_mid armed}}
    {sh2b   {4 shunt_g vddd release_b}    {4 shunt_mid shunt_g clk}}
    {sh3a   {4 vddd shunt_g release_b}    {4 shunt_g shunt_mid clk}}
    {sh3b   {4 shunt_g vddd release_b}    {4 shunt_mid vss armed}}
    {sh4a   {}                            {4 vss shunt_mid armed}}
    {sh4b   {}                            {4 shunt_mid shunt_g clk}}
    {sh5a   {}                            {4 shunt_g shunt_mid clk}}
    {sh5b   {}                            {4 shunt_mid vss armed}}
    {sgk    {2 vddd shunt_g sg_b}         {2 vss shunt_g sg_b}}
    {sgkinv {2 vddd sg_b shunt_g}         {1 vss sg_b shunt_g}}
    {hold   {}                            {4 shunt_g vss run_b}}
}

set block_b {
    {runb   {2 vddd run_b run}            {1 vss run_b run}}
    {biasb  {1 vddd bias_b bias_en}       {0.5 vss bias_b bias_en}}
    {rel1   {0.5 vddd rel_d1 run}         {0.3 vss rel_d1 run}}
    {rel2   {0.5 vddd rel_d2 rel_d1}      {0.3 vss rel_d2 rel_d1}}
    {rel3   {0.5 vddd rel_d3 rel_d2}      {0.3 vss rel_d3 rel_d2}}
    {rel4   {0.5 vddd rel_d4 rel_d3}      {0.3 vss rel_d4 rel_d3}}
    {rel5   {0.5 vddd rel_d5 rel_d4}      {0.3 vss rel_d5 rel_d4}}
    {reln1  {2 vddd release_b run}        {4 release_b rel_mid run}}
    {reln2  {2 release_b vddd rel_d5}     {4 rel_mid vss rel_d5}}
    {te1    {2 vddd te_mid run}           {}}
    {te2    {2 te_mid tail_hold bias_b}   {1 vss tail_hold bias_b}}
    {tekinv {1 vddd te_b tail_hold}       {0.5 vss te_b tail_hold}}
    {tek    {0.5 vddd tail_hold te_b}     {0.5 vss tail_hold te_b}}
    {teb1   {4 vddd tail_en te_b}         {4 vss tail_en te_b}}
    {teb2   {4 tail_en vddd te_b}         {}}
    {done1  {2 vddd done_mid run_b}       {0.5 vss done_raw run_b}}
    {done2  {2 done_mid done_raw tail_hold} {0.5 done_raw vss tail_hold}}
    {doneb  {1 vddd done_b done_raw}      {0.5 vss done_b done_raw}}
    {done   {4 vddd done done_b}          {2 vss done done_b}}
    {drv1   {2 vddd drv_mid run_b}        {0.5 vss drv_raw run_b}}
    {drv2   {2 drv_mid drv_raw te_b}      {0.5 drv_raw vss te_b}}
    {drvb   {1 vddd drv_b drv_raw}        {0.5 vss drv_b drv_raw}}
    {drive  {4 vddd drive_en drv_b}       {2 vss drive_en drv_b}}
}

# Channel tracks from the PMOS row down. A PMOS pin and an NMOS pin in one
# column on different nets always take a higher and a lower track.
set levels_a {
    free_run 0 free_b 0 s1_top 0 armed_b 0 tail_hold 0 release_b 0 sg_b 0 run_b 0
    s1_n3 1 ck2_b 1 s1_n2 1 last 1 s1_n1 1 shunt_g 1
    clk 2
    clk_b 3 armed 3
    tail_mid 4 shunt_mid 4
}
set levels_b {
    run 0 tail_hold 0 done_b 0 done 0 drv_mid 0 drv_b 0 drive_en 0
    run_b 1
    bias_en 2 bias_b 2 te_b 2
    rel_d1 3 rel_d2 3 rel_d3 3 rel_d4 3 rel_d5 3 te_mid 3 tail_en 3 done_mid 3 drv_raw 3
    release_b 4 done_raw 4
    rel_mid 5
}

# nets joined between the blocks on Metal4
set links {run_b 56.5 release_b 22.4 tail_hold 21.555}
set vddd_x -2.0
set vss_x  58.0

# ----------------------------------------------------------------------------
# One block
# ----------------------------------------------------------------------------

proc block {columns levels p_y n_y} {
    global links vddd_x vss_x
    set track_y [dict create]
    set first [expr {$p_y - 3.42}]
    dict for {net level} $levels {
        dict set track_y $net [expr {$first - 0.6 * $level}]
    }
    set span [dict create]
    dict for {net link_x} $links {
        if {[dict exists $levels $net]} {dict lappend span $net $link_x}
    }

    set x 0.0
    set previous ""
    foreach column $columns {
        lassign $column name p_device n_device
        set length [expr {$name eq "tek" ? 0.5 : 0.13}]
        if {$previous ne ""} {
            set x [expr {$x + ($name eq "tek" || $previous eq "tek" ? 2.6 : 2.3)}]
        }
        set previous $name
        foreach type {sg13_lv_pmos sg13_lv_nmos} device [list $p_device $n_device] \
                y [list $p_y $n_y] supply {vddd vss} gate_pin {gb g} {
            if {$device eq ""} continue
            lassign $device w s0 s1 gate
            set pins [mos $type $w 1 $x $y l $length]
            foreach name [list s0 s1 $gate_pin] net [list $s0 $s1 $gate] {
                set point [dict get $pins $name]
                if {$net eq $supply} {
                    via v2 {*}$point
                } else {
                    drop $point [dict get $track_y $net]
                    dict lappend span $net [lindex $point 0]
                }
            }
        }
    }

    # tracks, at least 0.6 um long for the Metal3 area
    dict for {net xs} $span {
        set low [tcl::mathfunc::min {*}$xs]
        set high [tcl::mathfunc::max {*}$xs]
        set middle [expr {($low + $high) / 2.0}]
        set low [expr {min($low - 0.15, $middle - 0.3)}]
        set high [expr {max($high + 0.15, $middle + 0.3)}]
        hwire metal3 [dict get $track_y $net] $low $high
    }
    dict for {net link_x} $links {
        if {[dict exists $levels $net]} {via v3 $link_x [dict get $track_y $net]}
    }

    # rails, wells and taps
    hwire metal3 $p_y $vddd_x [expr {$x + 1.2}]
    hwire metal3 $n_y [expr {-1.2}] $vss_x
    via v3 $vddd_x $p_y
    via v3 $vss_x $n_y
    set right [expr {$x + 1.3}]
    rect nwell -1.7 [expr {$p_y - 3.27}] [expr {$right + 0.4}] [expr {$p_y + 4.1}]
    ntap -1.3 [expr {$p_y + 3.42}] $right [expr {$p_y + 3.72}]
    vwire metal2 -0.855 $p_y [expr {$p_y + 3.57}] 0.2
    via v1 -0.855 [expr {$p_y + 3.57}]
    ptap -1.3 [expr {$n_y - 3.72}] $right [expr {$n_y - 3.42}]
    vwire metal2 -0.855 $n_y [expr {$n_y - 3.57}] 0.2
    via v1 -0.855 [expr {$n_y - 3.57}]
    return $track_y
}

# ----------------------------------------------------------------------------
# Blocks and links
# ----------------------------------------------------------------------------

set tracks_b [block $block_b $levels_b 9.84 0.0]
set tracks_a [block $block_a $levels_a 27.46 18.22]

dict for {net x} $links {
    vwire metal4 $x [dict get $tracks_b $net] [dict get $tracks_a $net] 0.3
}
vwire metal4 $vddd_x 9.84 27.46 0.6
vwire metal4 $vss_x 0.0 18.22 0.6

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

finish
pin clk      metal3 0.0   [dict get $tracks_a clk]
pin last     metal3 9.2   [dict get $tracks_a last]
pin ck2_b    metal3 6.9   [dict get $tracks_a ck2_b]
pin free_run metal3 2.3   [dict get $tracks_a free_run]
pin shunt_g  metal3 30.0  [dict get $tracks_a shunt_g]
pin run      metal3 0.0   [dict get $tracks_b run]
pin bias_en  metal3 2.3   [dict get $tracks_b bias_en]
pin tail_en  metal3 31.6  [dict get $tracks_b tail_en]
pin drive_en metal3 52.05 [dict get $tracks_b drive_en]
pin done     metal3 42.85 [dict get $tracks_b done]
pin vddd     metal4 $vddd_x 20.0
pin vss      metal4 $vss_x 10.0

writeall force
gds write $::env(GDS_OUT)
quit -noprompt
