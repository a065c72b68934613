# ----------------------------------------------------------------------------
# stop_latch.tcl   stop sampler, fire latch, stop device and enables
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] common.tcl]

set top stop_latch
load $top
edit

# Two blocks, each a PMOS row over a channel over an NMOS row, with a
# column per device pair. Block A holds the sampler, the clock gate, the
# stop and hold devices, the release pull-up and the keeper, block B the
# run and latch-clock gates, the fire latch, the hold delay, the release
# one-shot and the enable, done and drive gates. Devices drawn as several
# single fingers are the multi-finger ones of the schematic.

# ----------------------------------------------------------------------------
# Columns: name, PMOS {w s0 s1 gate ?l?}, NMOS {w s0 s1 gate ?l?}
# ----------------------------------------------------------------------------

set block_a {
    {arm1    {4 vddd armed armed_b}         {2 vss armed armed_b}}
    {arm2    {2 armed vddd armed_b}         {}}
    {s1clk   {4 vddd s1_top clk}            {6 armed_b s1_n1 clk_b}}
    {s1a     {3 s1_top armed_b last}        {6 s1_n1 s1_n2 last}}
    {s1b     {3 armed_b s1_top ck2_b}       {6 s1_n2 vss ck2_b}}
    {ck1a    {1 vddd ck_n clk}              {6 ck_n ck_mid clk}}
    {ck1b    {}                             {6 ck_mid ck_n clk}}
    {ck1c    {1 vddd ck_n armed}            {6 ck_mid vss armed}}
    {ck1d    {}                             {6 vss ck_mid armed}}
    {hold1   {4 vddd shunt_g release_b}     {4 vss shunt_g fire_late}}
    {hold2   {4 shunt_g vddd release_b}     {4 shunt_g vss fire_late}}
    {ck2a    {4 vddd clk_stack ck_n}        {4 vss clk_stack ck_n}}
    {ck2b    {4 clk_stack vddd ck_n}        {4 vss fire_b clk_stack}}
    {ck2c    {4 vddd clk_stack ck_n}        {}}
    {ck2d    {4 clk_stack vddd ck_n}        {}}
    {stop0   {4 vddd shunt_g release_b}     {4 vss shunt_g clk_stack}}
    {stop1   {4 shunt_g vddd release_b}     {4 shunt_g vss clk_stack}}
    {stop2   {4 vddd shunt_g release_b}     {4 vss shunt_g clk_stack}}
    {stop3   {4 shunt_g vddd release_b}     {4 shunt_g vss clk_stack}}
    {stop4   {4 vddd shunt_g release_b}     {4 vss shunt_g clk_stack}}
    {stop5   {4 shunt_g vddd release_b}     {4 shunt_g vss clk_stack}}
    {stop6   {}                             {4 vss shunt_g clk_stack}}
    {stop7   {}                             {4 shunt_g vss clk_stack}}
    {hold    {}                             {4 vss shunt_g run_b}}
    {sgk     {0.5 vddd shunt_g sg_b 0.26}   {2 vss shunt_g sg_b}}
    {sgkinv  {2 vddd sg_b shunt_g}          {1 vss sg_b shunt_g}}
}

set block_b {
    {runb    {2 vddd run_b run}             {1 vss run_b run}}
    {clkbf1  {4 vddd clkb_top free_run}     {0.5 clk_b vss free_run}}
    {clkb1   {4 clkb_top clk_b clk}         {1 vss clk_b clk}}
    {clear   {1 vddd fire_b run}            {}}
    {clkb2   {4 clk_b clkb_top clk}         {}}
    {clkbf2  {4 clkb_top vddd free_run}     {}}
    {dli1    {}                             {6 dl_src vss nbias 0.5}}
    {dli2    {}                             {6 vss dl_src nbias 0.5}}
    {dli3    {}                             {6 dl_src vss nbias 0.5}}
    {dli4    {}                             {6 vss dl_src nbias 0.5}}
    {dlb1    {4 vddd fire_late fire_slow}   {6 vss fire_late fire_slow}}
    {dlb2    {4 fire_late vddd fire_slow}   {}}
    {dlb3    {4 vddd fire_late fire_slow}   {}}
    {dl1     {}                             {3 fire_slow dl_src fire}}
    {dl2     {2 vddd fire_slow fire}        {3 dl_src fire_slow fire}}
    {fire    {4 vddd fire fire_b}           {2 vss fire fire_b}}
    {keep    {0.5 vddd fire_b fire 0.26}    {0.5 vss fire_b fire}}
    {rel1    {0.5 vddd rel_d1 run}          {0.3 vss rel_d1 run}}
    {rel2    {0.5 vddd rel_d2 rel_d1}       {0.3 vss rel_d2 rel_d1}}
    {rel3    {0.5 vddd rel_d3 rel_d2}       {0.3 vss rel_d3 rel_d2}}
    {rel4    {0.5 vddd rel_d4 rel_d3}       {0.3 vss rel_d4 rel_d3}}
    {rel5    {0.5 vddd rel_d5 rel_d4}       {0.3 vss rel_d5 rel_d4}}
    {reln1   {2 vddd release_b run}         {4 release_b rel_mid run}}
    {reln2   {2 release_b vddd rel_d5}      {4 rel_mid vss rel_d5}}
    {te1     {1 vddd te_b bias_en}          {1 te_b te_mid bias_en}}
    {te2     {4 te_b vddd fire_b}           {1 te_mid vss fire_b}}
    {teb1    {4 vddd tail_en te_b}          {6 vss tail_en te_b}}
    {teb2    {4 tail_en vddd te_b}          {}}
    {done1   {1 vddd done_raw run}          {1 done_raw done_mid run}}
    {done2   {1 done_raw vddd fire}         {1 done_mid vss fire}}
    {done    {4 vddd done done_raw}         {2 vss done done_raw}}
    {drv1    {2 vddd drv_raw run}           {2 drv_raw drv_mid run}}
    {drv2    {4 drv_raw vddd fire_b}        {2 drv_mid vss fire_b}}
    {drive   {4 vddd drive_en drv_raw}      {4 vss drive_en drv_raw}}
}

# Channel tracks from the PMOS row down. A PMOS pin and an NMOS pin in one
# column on different nets always take a higher and a lower track, and
# nets on one track never overlap. The wide NMOS gates take the higher
# tracks where they can, so their drops clear the gate pads. Tracks from
# level 6 down lie under those pads and carry nets whose drops pass over
# the gates.
set levels_a {
    armed_b 0 ck2_b 0 release_b 0 sg_b 0
    clk 1
    s1_top 2 shunt_g 2
    last 3 clk_b 3 s1_n2 3 ck_n 3
    armed 4
    s1_n1 5 fire_late 5 fire_b 5
    run_b 6
    ck_mid 7 clk_stack 7
}
set levels_b {
    run 0 drive_en 0
    run_b 1 free_run 1 nbias 1 release_b 1 te_b 1 done_raw 1 done 1
    clk 2 fire 2 drv_raw 2
    clk_b 3 tail_en 3
    clkb_top 4 rel_d1 4 rel_d2 4 rel_d3 4 rel_d4 4 rel_d5 4 bias_en 4 te_mid 4 done_mid 4 drv_mid 4
    fire_late 5 rel_mid 5
    fire_slow 6
    dl_src 7
    fire_b 8
}

# nets joined between the blocks on Metal4
set links {clk 4.6 clk_b 5.8 fire_late 21.85 fire_b 29.0 run_b 0.855 release_b 27.6}
set vddd_x -2.0
set vss_x  80.5

# ----------------------------------------------------------------------------
# One block
# ----------------------------------------------------------------------------

# Columns are 2.3 um apart, more beside a long gate so the pins keep their
# Metal2 spacing.
proc column_length {column} {
    set length 0.13
    foreach device [lrange $column 1 2] {
        if {[llength $device] > 4} {set length [expr {max($length, [lindex $device 4])}]}
    }
    return $length
}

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
        set name [lindex $column 0]
        set length [column_length $column]
        if {$previous ne ""} {
            set extra [expr {$length > 0.13 || $previous > 0.13 ? 0.15 : 0.0}]
            set x [expr {$x + 2.3 + ($length - 0.13) / 2.0 + ($previous - 0.13) / 2.0 + $extra}]
        }
        set previous $length
        foreach type {sg13_lv_pmos sg13_lv_nmos} device [lrange $column 1 2] \
                y [list $p_y $n_y] supply {vddd vss} gate_pin {gb g} {
            if {$device eq ""} continue
            lassign $device w s0 s1 gate l
            if {$l eq ""} {set l 0.13}
            set pins [mos $type $w 1 $x $y l $l]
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
    set ends [dict create]
    dict for {net xs} $span {
        set low [tcl::mathfunc::min {*}$xs]
        set high [tcl::mathfunc::max {*}$xs]
        set middle [expr {($low + $high) / 2.0}]
        set low [expr {min($low - 0.15, $middle - 0.3)}]
        set high [expr {max($high + 0.15, $middle + 0.3)}]
        hwire metal3 [dict get $track_y $net] $low $high
        dict set ends $net [list [expr {$low + 0.15}] [dict get $track_y $net]]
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
    ptap -1.3 [expr {$n_y - 4.32}] $right [expr {$n_y - 4.02}]
    vwire metal2 -0.855 $n_y [expr {$n_y - 4.17}] 0.2
    via v1 -0.855 [expr {$n_y - 4.17}]
    return $ends
}

# ----------------------------------------------------------------------------
# Blocks and links
# ----------------------------------------------------------------------------

set p_a 28.8
set n_a 19.2
set p_b 10.0
set n_b 0.0
set ends_b [block $block_b $levels_b $p_b $n_b]
set ends_a [block $block_a $levels_a $p_a $n_a]

dict for {net x} $links {
    vwire metal4 $x [lindex [dict get $ends_b $net] 1] [lindex [dict get $ends_a $net] 1] 0.3
}
vwire metal4 $vddd_x $p_b $p_a 0.6
vwire metal4 $vss_x $n_b $n_a 0.6

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

finish
foreach net {last ck2_b shunt_g} {
    pin $net metal3 {*}[dict get $ends_a $net]
}
foreach net {clk run bias_en free_run nbias tail_en drive_en done} {
    pin $net metal3 {*}[dict get $ends_b $net]
}
pin vddd     metal4 $vddd_x 20.0
pin vss      metal4 $vss_x 10.0

writeall force
gds write $::env(GDS_OUT)
quit -noprompt
