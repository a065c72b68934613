* ----------------------------------------------------------------------------
* counter.spice   set/reset ripple down-counter of the prescaler
* ----------------------------------------------------------------------------

* three-input NAND
.subckt counter_nand3 a b c y vddd vss
.param wp=1u wn=1.5u
xpa        y         a         vddd      vddd  sg13_lv_pmos  w={wp} l=0.13u
xpb        y         b         vddd      vddd  sg13_lv_pmos  w={wp} l=0.13u
xpc        y         c         vddd      vddd  sg13_lv_pmos  w={wp} l=0.13u
xna        y         a         mid1      vss   sg13_lv_nmos  w={wn} l=0.13u
xnb        mid1      b         mid2      vss   sg13_lv_nmos  w={wn} l=0.13u
xnc        mid2      c         vss       vss   sg13_lv_nmos  w={wn} l=0.13u
.ends counter_nand3

* edge-triggered flip-flop with preset and clear
* Six-NAND positive-edge structure. preset_b and clear_b are active low
* and override the clock, which lets the count load while run is low.
.subckt counter_flop clock d preset_b clear_b q q_b vddd vss
.param wp=1u wn=1.5u
xg1        preset_b  n4        n2        n1        vddd vss  counter_nand3  wp={wp} wn={wn}
xg2        n1        clear_b   clock     n2        vddd vss  counter_nand3  wp={wp} wn={wn}
xg3        n2        clock     n4        n3        vddd vss  counter_nand3  wp={wp} wn={wn}
xg4        n3        clear_b   d         n4        vddd vss  counter_nand3  wp={wp} wn={wn}
xg5        preset_b  n2        q_b       q         vddd vss  counter_nand3  wp={wp} wn={wn}
xg6        q         n3        clear_b   q_b       vddd vss  counter_nand3  wp={wp} wn={wn}
.ends counter_flop

.subckt counter ck2 run free_run n_code0 n_code1 n_code2 last div_out vddd vss

* load = !run | (free_run & zero_seen & ck2)
xrun_p     run_b     run       vddd      vddd  sg13_lv_pmos  w=1u   l=0.13u
xrun_n     run_b     run       vss       vss   sg13_lv_nmos  w=0.5u l=0.13u
xreload    free_run  zero_seen ck2_late  reload_b  vddd vss  counter_nand3
xload      run       reload_b  vddd      load      vddd vss  counter_nand3

* per-bit preset and clear
xcode0_p   code0_b   n_code0   vddd      vddd  sg13_lv_pmos  w=0.5u l=0.13u
xcode0_n   code0_b   n_code0   vss       vss   sg13_lv_nmos  w=0.3u l=0.13u
xcode1_p   code1_b   n_code1   vddd      vddd  sg13_lv_pmos  w=0.5u l=0.13u
xcode1_n   code1_b   n_code1   vss       vss   sg13_lv_nmos  w=0.3u l=0.13u
xcode2_p   code2_b   n_code2   vddd      vddd  sg13_lv_pmos  w=0.5u l=0.13u
xcode2_n   code2_b   n_code2   vss       vss   sg13_lv_nmos  w=0.3u l=0.13u
xset1      load      n_code1   vddd      set1_b    vddd vss  counter_nand3
xclr1      load      code1_b   vddd      clr1_b    vddd vss  counter_nand3
xset2      load      n_code2   vddd      set2_b    vddd vss  counter_nand3
xclr2      load      code2_b   vddd      clr2_b    vddd vss  counter_nand3


* first stage, TSPC toggle
* The first stage sees ck2 at up to 2.6 GHz, beyond the six-NAND flop. A
* TSPC toggle with its load forced on the dynamic nodes takes its place.
* ck2 rests high while run is low, so the load acts with stage 2
* evaluating and holds the count statically.
xt1_p1     t1_top    q0        vddd      vddd  sg13_lv_pmos  w=3u   l=0.13u
xt1_p2     t_stage1  ck2       t1_top    vddd  sg13_lv_pmos  w=3u   l=0.13u
xt1_n      t_stage1  q0        vss       vss   sg13_lv_nmos  w=1u   l=0.13u
xt2_p      t_stage2  ck2       vddd      vddd  sg13_lv_pmos  w=2u   l=0.13u
xt2_n1     t_stage2  t_stage1  t2_mid    vss   sg13_lv_nmos  w=2u   l=0.13u
xt2_n2     t2_mid    ck2       vss       vss   sg13_lv_nmos  w=2u   l=0.13u
xt3_p      q0        t_stage2  vddd      vddd  sg13_lv_pmos  w=3u   l=0.13u
xt3_n1     q0        ck2       t3_mid    vss   sg13_lv_nmos  w=3u   l=0.13u
xt3_n2     t3_mid    t_stage2  vss       vss   sg13_lv_nmos  w=3u   l=0.13u
xq0b_p     q0_b      q0        vddd      vddd  sg13_lv_pmos  w=1u   l=0.13u
xq0b_n     q0_b      q0        vss       vss   sg13_lv_nmos  w=0.5u l=0.13u

* first stage load
xl1_n1     t_stage2  load      l1_mid    vss   sg13_lv_nmos  w=2u   l=0.13u
xl1_n2     l1_mid    n_code0   vss       vss   sg13_lv_nmos  w=2u   l=0.13u
xl0_nand   load      code0_b   vddd      zero_b    vddd vss  counter_nand3
xl0_p      t_stage2  zero_b    vddd      vddd  sg13_lv_pmos  w=2u   l=0.13u
xl0_n1     t_stage1  load      l0_mid    vss   sg13_lv_nmos  w=2u   l=0.13u
xl0_n2     l0_mid    code0_b   vss       vss   sg13_lv_nmos  w=2u   l=0.13u

* ripple stages
* A down-count ripples on the rising edge of the stage below. Its passing
* states are always above the final one, so the zero decode never glitches.
xbit1      q0        q1_b      set1_b    clr1_b    q1  q1_b  vddd vss  counter_flop  wp=2u wn=3u
xbit2      q1        q2_b      set2_b    clr2_b    q2  q2_b  vddd vss  counter_flop

* count of one, decoded a whole ck2 period ahead
* Down-counting never passes through 001 on its way elsewhere, so this
* decode does not glitch before the count is one.
xone_pc    one_m2    q2        vddd      vddd  sg13_lv_pmos  w=2u   l=0.13u
xone_pb    one_m1    q1        one_m2    vddd  sg13_lv_pmos  w=2u   l=0.13u
xone_pa    one       q0_b      one_m1    vddd  sg13_lv_pmos  w=2u   l=0.13u
xone_na    one       q0_b      vss       vss   sg13_lv_nmos  w=0.5u l=0.13u
xone_nb    one       q1        vss       vss   sg13_lv_nmos  w=0.5u l=0.13u
xone_nc    one       q2        vss       vss   sg13_lv_nmos  w=0.5u l=0.13u

* last, the count of one registered on the next ck2 edge
* Registering the early decode takes the ripple and the decode out of the
* two carrier periods that last has before the stop. The TSPC output is
* held high (last low) while run is low, with its stack opened by run.
xr1_p1     r1_top    one       vddd      vddd  sg13_lv_pmos  w=2u   l=0.13u
xr1_p2     r_stage1  ck2       r1_top    vddd  sg13_lv_pmos  w=2u   l=0.13u
xr1_n      r_stage1  one       vss       vss   sg13_lv_nmos  w=1u   l=0.13u
xr2_p      r_stage2  ck2       vddd      vddd  sg13_lv_pmos  w=1.5u l=0.13u
xr2_n1     r_stage2  r_stage1  r2_mid    vss   sg13_lv_nmos  w=2u   l=0.13u
xr2_n2     r2_mid    ck2       vss       vss   sg13_lv_nmos  w=2u   l=0.13u
xr3_p      last_b    r_stage2  vddd      vddd  sg13_lv_pmos  w=2u   l=0.13u
xr3_n1     last_b    ck2       r3_mid    vss   sg13_lv_nmos  w=3u   l=0.13u
xr3_n2     r3_mid    r_stage2  r3_low    vss   sg13_lv_nmos  w=3u   l=0.13u
xr3_n3     r3_low    run       vss       vss   sg13_lv_nmos  w=3u   l=0.13u
xr_clear   last_b    run       vddd      vddd  sg13_lv_pmos  w=1u   l=0.13u
xlast_p    last      last_b    vddd      vddd  sg13_lv_pmos  w=4u   l=0.13u
xlast_n    last      last_b    vss       vss   sg13_lv_nmos  w=2u   l=0.13u

* late copy of ck2 for the free-run logic
* Only the first stage loads ck2 itself. The reload and its flip-flop run
* from this copy, which keeps ck2 fast for the stop path.
xck2a_p    ck2_mid   ck2       vddd      vddd  sg13_lv_pmos  w=1u   l=0.13u
xck2a_n    ck2_mid   ck2       vss       vss   sg13_lv_nmos  w=0.5u l=0.13u
xck2b_p    ck2_late  ck2_mid   vddd      vddd  sg13_lv_pmos  w=3u   l=0.13u
xck2b_n    ck2_late  ck2_mid   vss       vss   sg13_lv_nmos  w=1.5u l=0.13u

* zero seen, for the free-run reload
* Sampled on ck2, it holds the reload through the whole high phase after
* the zero count, so the load ends half a period before the next edge.
xseen      ck2_late  last      vddd      run       zero_seen  seen_b  vddd vss  counter_flop

* test pin driver, 1 pF
xdiv1_p    div_b1    zero_seen vddd      vddd  sg13_lv_pmos  w=1u   l=0.13u
xdiv1_n    div_b1    zero_seen vss       vss   sg13_lv_nmos  w=0.5u l=0.13u
xdiv2_p    div_b2    div_b1    vddd      vddd  sg13_lv_pmos  w=4u   l=0.13u
xdiv2_n    div_b2    div_b1    vss       vss   sg13_lv_nmos  w=2u   l=0.13u
xdiv3_p    div_b3    div_b2    vddd      vddd  sg13_lv_pmos  w=16u  l=0.13u ng=2
xdiv3_n    div_b3    div_b2    vss       vss   sg13_lv_nmos  w=8u   l=0.13u
xdiv4_p    div_out   div_b3    vddd      vddd  sg13_lv_pmos  w=64u  l=0.13u ng=8
xdiv4_n    div_out   div_b3    vss       vss   sg13_lv_nmos  w=32u  l=0.13u ng=4
.ends counter
