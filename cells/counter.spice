* ----------------------------------------------------------------------------
* counter.spice   set/reset ripple down-counter of the prescaler
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Counter bit
* ----------------------------------------------------------------------------
* TSPC toggle on the rising edge of clock, with the count forced while load
* is high. The bit's own clock is the forced level of the bit below, so the
* load must hold in either clock phase. In the evaluate phase it forces the
* stage nodes, in the precharge phase it forces q itself, and every forcing
* path is cut where it would oppose a clocked device in the other phase.
.subckt counter_bit clock q stage1 load load_b code code_b clear_gate vddd vss
.param wp=1u wn=1u wo=1u wf=0.5u wc=1u
xs1_p1     s1_top    q         vddd      vddd  sg13_lv_pmos  w={wp}   l=0.13u  ; stage 1 rises in the low phase
xs1_p2     stage1    clock     s1_top    vddd  sg13_lv_pmos  w={wp}   l=0.13u  ; matches xs1_p1 in the stack
xs1_n      stage1    q         vss       vss   sg13_lv_nmos  w={wn/2} l=0.13u  ; only follows q rising
xs2_p      s2        clock     vddd      vddd  sg13_lv_pmos  w={wc}   l=0.13u  ; precharge within a short low phase
xs2_n1     s2        stage1    s2_mid    vss   sg13_lv_nmos  w={wn}   l=0.13u  ; evaluate stack
xs2_n2     s2_mid    clock     vss       vss   sg13_lv_nmos  w={wn}   l=0.13u  ; clock at the bottom, no charge sharing
xs3_p      q         s2        vddd      vddd  sg13_lv_pmos  w={2*wo} l=0.13u  ; q rise, the counting edge of the next bit
xs3_n1     q         s2        s3_mid    vss   sg13_lv_nmos  w={wo}   l=0.13u  ; on top, so q shares no charge while s2 is low
xs3_n2     s3_mid    clock     vss       vss   sg13_lv_nmos  w={wo}   l=0.13u  ; matches xs3_n1 in the stack

* load to one
xset_n1    s2        load      set_mid   vss   sg13_lv_nmos  w=0.5u   l=0.13u  ; shares the clocked foot, so never fights the precharge
xset_n2    set_mid   code      s2_mid    vss   sg13_lv_nmos  w=0.5u   l=0.13u  ; matches xset_n1
xset_p1    set_top   load_b    vddd      vddd  sg13_lv_pmos  w={4*wf} l=0.13u  ; sets q within the load while the clock is low
xset_p2    q         code_b    set_top   vddd  sg13_lv_pmos  w={4*wf} l=0.13u  ; matches xset_p1

* load to zero
xclr_p1    clr_top   load_b    vddd      vddd  sg13_lv_pmos  w=0.5u   l=0.13u  ; lifts stage 2 after a discharge
xclr_p2    s2        code      clr_top   vddd  sg13_lv_pmos  w=0.5u   l=0.13u  ; matches xclr_p1
xclr_n1    stage1    load      clr_mid1  vss   sg13_lv_nmos  w=0.5u   l=0.13u  ; cuts the evaluate stack, only while the clock is high
xclr_n2    clr_mid1  code_b    clr_mid2  vss   sg13_lv_nmos  w=0.5u   l=0.13u  ; matches xclr_n1
xclr_n3    clr_mid2  clear_gate vss      vss   sg13_lv_nmos  w=0.5u   l=0.13u  ; off while stage 1 is transparent
xclr_n4    q         load      clr_mid3  vss   sg13_lv_nmos  w={2*wf} l=0.13u  ; clears q within the load while the clock is low
xclr_n5    clr_mid3  code_b    vss       vss   sg13_lv_nmos  w={2*wf} l=0.13u  ; matches xclr_n4
.ends counter_bit

* ----------------------------------------------------------------------------
* Counter
* ----------------------------------------------------------------------------
.subckt counter ck2 run free_run n_code0 n_code1 n_code2 last div_out vddd vss

* control inversions
xrunb_p    run_b     run       vddd      vddd  sg13_lv_pmos  w=1u     l=0.13u  ; drives three small gates
xrunb_n    run_b     run       vss       vss   sg13_lv_nmos  w=0.5u   l=0.13u  ; balanced with xrunb_p
xcode0_p   code0_b   n_code0   vddd      vddd  sg13_lv_pmos  w=0.5u   l=0.13u  ; static, minimum
xcode0_n   code0_b   n_code0   vss       vss   sg13_lv_nmos  w=0.3u   l=0.13u  ; static, minimum
xcode1_p   code1_b   n_code1   vddd      vddd  sg13_lv_pmos  w=0.5u   l=0.13u  ; static, minimum
xcode1_n   code1_b   n_code1   vss       vss   sg13_lv_nmos  w=0.3u   l=0.13u  ; static, minimum
xcode2_p   code2_b   n_code2   vddd      vddd  sg13_lv_pmos  w=0.5u   l=0.13u  ; static, minimum
xcode2_n   code2_b   n_code2   vss       vss   sg13_lv_nmos  w=0.3u   l=0.13u  ; static, minimum

* load of the upper bits = !run | wrap
* In free-run the upper bits are held at their code from counted edge N-1
* to N+1, so the wrap that ripples up from the first stage at edge N never
* lands. The first stage reloads by itself on edge N (below).
xldb_pr    load_b    run_b     ldb_top   vddd  sg13_lv_pmos  w=2u     l=0.13u  ; two-stack, the end of the reload is timed
xldb_pw    ldb_top   wrap      vddd      vddd  sg13_lv_pmos  w=2u     l=0.13u  ; matches xldb_pr
xldb_nr    load_b    run_b     vss       vss   sg13_lv_nmos  w=0.5u   l=0.13u  ; static
xldb_nw    load_b    wrap      vss       vss   sg13_lv_nmos  w=1u     l=0.13u  ; starts the reload of the upper bits
xload_p    load      load_b    vddd      vddd  sg13_lv_pmos  w=2u     l=0.13u  ; six load gates
xload_n    load      load_b    vss       vss   sg13_lv_nmos  w=2u     l=0.13u  ; load falling ends the reload

* ----------------------------------------------------------------------------
* Ripple stages
* ----------------------------------------------------------------------------
* A down-count ripples on the rising edge of the bit below. Only the wrap
* from zero passes through a count of one on its way, and it does so after
* the ck2 edge that registers last, inside the register's hold time.
*
* The first stage loads from run alone, while ck2 rests high, so its
* clearing stack needs no clock. In free-run it reloads synchronously. On
* counted edge N the count is zero and q0 toggles to one, which is right
* for an odd n_code. For an even one, stage 1 is held low while last is
* high, so edge N leaves q0 at zero. The stack overpowers the two-high
* PMOS pair of stage 1 during the ck2 low phase before edge N.
xbit0      ck2 q0 stage1_0 run_b run n_code0 code0_b vddd vddd vss  counter_bit  wp=1u wn=1.5u wo=2u wf=0.13u wc=2u
xbit1      q0  q1 stage1_1 load load_b n_code1 code1_b q0   vddd vss  counter_bit  wp=1u wn=1u   wo=2u wf=0.5u  wc=1u
xbit2      q1  q2 stage1_2 load load_b n_code2 code2_b q1   vddd vss  counter_bit  wp=1u wn=1u   wo=1u wf=0.5u  wc=1u
xhold_n1   stage1_0  last      hold_mid1 vss   sg13_lv_nmos  w=1.5u   l=0.13u  ; ratioed against a 1u PMOS stack
xhold_n2   hold_mid1 free_run  hold_mid2 vss   sg13_lv_nmos  w=2u     l=0.13u  ; matches xhold_n1
xhold_n3   hold_mid2 code0_b   vss       vss   sg13_lv_nmos  w=2u     l=0.13u  ; matches xhold_n1

* count of one, one = q0 & !q1 & !q2
xq0b_p     q0_b      q0        vddd      vddd  sg13_lv_pmos  w=1u     l=0.13u  ; decode within one ck2 period
xq0b_n     q0_b      q0        vss       vss   sg13_lv_nmos  w=0.5u   l=0.13u  ; balanced with xq0b_p
xone_pc    one_m2    q2        vddd      vddd  sg13_lv_pmos  w=2u     l=0.13u  ; three-stack, doubled for a light load on q1 and q2
xone_pb    one_m1    q1        one_m2    vddd  sg13_lv_pmos  w=2u     l=0.13u  ; matches xone_pc
xone_pa    one       q0_b      one_m1    vddd  sg13_lv_pmos  w=2u     l=0.13u  ; matches xone_pc
xone_na    one       q0_b      vss       vss   sg13_lv_nmos  w=0.5u   l=0.13u  ; one falls with time to spare
xone_nb    one       q1        vss       vss   sg13_lv_nmos  w=0.5u   l=0.13u  ; one falls with time to spare
xone_nc    one       q2        vss       vss   sg13_lv_nmos  w=0.5u   l=0.13u  ; one falls with time to spare

* ----------------------------------------------------------------------------
* last, the count of one registered on the next ck2 edge
* ----------------------------------------------------------------------------
* Master and slave are clocked inverters, the master open while ck2 is low.
* The slave's pull-down takes ck2 itself, so last rises two gates after the
* edge, and its other gate is the master's output, which is settled before
* the edge and cannot move while ck2 is high. With a count other than one
* the pull-down is then open at the edge and last cannot dip, which would
* arm the stop latch while the prescaler phase falls. The NMOS side of the
* master closes on ck2_b, one gate late, which is still before the first
* ripple of the count can reach one. While run is low the master is held
* at a count other than one, against no opposing device because ck2 rests
* high.
xm_p1      m_top     one       vddd      vddd  sg13_lv_pmos  w=1u     l=0.13u  ; settles within a ck2 low phase
xm_p2      master    ck2       m_top     vddd  sg13_lv_pmos  w=1u     l=0.13u  ; matches xm_p1
xm_n1      master    ck2_b     m_mid     vss   sg13_lv_nmos  w=1u     l=0.13u  ; one rising is on the setup path
xm_n2      m_mid     one       vss       vss   sg13_lv_nmos  w=1u     l=0.13u  ; matches xm_n1
xm_clear   master    run       vddd      vddd  sg13_lv_pmos  w=0.5u   l=0.13u  ; static, against no opposing device
xmb_p      master_b  master    vddd      vddd  sg13_lv_pmos  w=2u     l=0.13u  ; settles before the edge
xmb_n      master_b  master    vss       vss   sg13_lv_nmos  w=1u     l=0.13u  ; balanced with xmb_p
xs_p1      s_top     master_b  vddd      vddd  sg13_lv_pmos  w=3u     l=0.13u  ; ends the free-run reload, within a ck2 high phase
xs_p2      last_b    ck2_b     s_top     vddd  sg13_lv_pmos  w=3u     l=0.13u  ; matches xs_p1
xs_n1      last_b    ck2       s_mid     vss   sg13_lv_nmos  w=4u     l=0.13u  ; last rises, the timed edge
xs_n2      s_mid     master_b  vss       vss   sg13_lv_nmos  w=5u     l=0.13u  ; matches xs_n1
xlast_p    last      last_b    vddd      vddd  sg13_lv_pmos  w=8u     l=0.13u  ; stop latch input and 8 fF of wire
xlast_n    last      last_b    vss       vss   sg13_lv_nmos  w=2u     l=0.13u  ; threshold low enough for last_b rising

* ----------------------------------------------------------------------------
* Free-run wrap flag and test pin
* ----------------------------------------------------------------------------
* wrap is last & free_run, taken by a latch that is open while ck2 is low.
* It is high from counted edge N-1 to N+1 and cleared while run is low.
* Both latch clocks are copies of ck2, and last_b falls well after both
* have closed the latch. At N=4 and the top carrier the latch has one
* carrier period to swing, hence its width.
xck2b_p    ck2_b     ck2       vddd      vddd  sg13_lv_pmos  w=2u     l=0.13u  ; latch and slave clock, six gates
xck2b_n    ck2_b     ck2       vss       vss   sg13_lv_nmos  w=1u     l=0.13u  ; balanced with xck2b_p
xck2d_p    ck2_d     ck2_b     vddd      vddd  sg13_lv_pmos  w=2u     l=0.13u  ; opens the latch early in a short low phase
xck2d_n    ck2_d     ck2_b     vss       vss   sg13_lv_nmos  w=1u     l=0.13u  ; balanced with xck2d_p
xfreeb_p   free_b    free_run  vddd      vddd  sg13_lv_pmos  w=0.5u   l=0.13u  ; static, minimum
xfreeb_n   free_b    free_run  vss       vss   sg13_lv_nmos  w=0.3u   l=0.13u  ; static, minimum
xwrap_p1   wrap_top1 free_b    vddd      vddd  sg13_lv_pmos  w=2u     l=0.13u  ; settles within a ck2 low phase at N=4
xwrap_p2   wrap_top2 last_b    wrap_top1 vddd  sg13_lv_pmos  w=2u     l=0.13u  ; matches xwrap_p1
xwrap_p3   wrap      ck2_d     wrap_top2 vddd  sg13_lv_pmos  w=2u     l=0.13u  ; matches xwrap_p1
xwrap_n1   wrap      ck2_b     wrap_mid  vss   sg13_lv_nmos  w=2u     l=0.13u  ; settles within a ck2 low phase at N=4
xwrap_n2   wrap_mid  last_b    vss       vss   sg13_lv_nmos  w=2u     l=0.13u  ; matches xwrap_n1
xwrap_off  wrap      free_b    vss       vss   sg13_lv_nmos  w=0.5u   l=0.13u  ; static
xwrap_clr  wrap      run_b     vss       vss   sg13_lv_nmos  w=0.5u   l=0.13u  ; latch is closed while run is low

* test pin driver, 1 pF
xdiv1_p    div_b1    wrap      vddd      vddd  sg13_lv_pmos  w=1u     l=0.13u  ; light load on the latch node
xdiv1_n    div_b1    wrap      vss       vss   sg13_lv_nmos  w=0.5u   l=0.13u  ; balanced with xdiv1_p
xdiv2_p    div_b2    div_b1    vddd      vddd  sg13_lv_pmos  w=4u     l=0.13u  ; taper of four
xdiv2_n    div_b2    div_b1    vss       vss   sg13_lv_nmos  w=2u     l=0.13u  ; balanced with xdiv2_p
xdiv3_p    div_b3    div_b2    vddd      vddd  sg13_lv_pmos  w=16u    l=0.13u ng=2  ; taper of four
xdiv3_n    div_b3    div_b2    vss       vss   sg13_lv_nmos  w=8u     l=0.13u  ; balanced with xdiv3_p
xdiv4_p    div_out   div_b3    vddd      vddd  sg13_lv_pmos  w=64u    l=0.13u ng=8  ; 1 pF pin within a ck2 period
xdiv4_n    div_out   div_b3    vss       vss   sg13_lv_nmos  w=32u    l=0.13u ng=4  ; balanced with xdiv4_p
.ends counter
