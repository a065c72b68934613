* ----------------------------------------------------------------------------
* driver.spice   antenna driver with AC-coupled pre-driver
* ----------------------------------------------------------------------------

.subckt driver in_p in_n ant_p ant_n nbias pre_en out_en vdda vss

* ----------------------------------------------------------------------------
* Enable buffers
* ----------------------------------------------------------------------------
xpre_n1   pre_off   pre_en    vss    vss  sg13_lv_nmos w=0.74u l=0.13u          ; light load on the pre_en pin
xpre_p1   pre_off   pre_en    vdda   vdda sg13_lv_pmos w=1.12u l=0.13u          ; balanced edges with xpre_n1
xpre_n2   pre_on    pre_off   vss    vss  sg13_lv_nmos w=2u    l=0.13u          ; 130 fF of switch gates, not timing critical
xpre_p2   pre_on    pre_off   vdda   vdda sg13_lv_pmos w=3u    l=0.13u          ; balanced edges with xpre_n2

* chain into the tail switch
xout_n1   out_off   out_en    vss    vss  sg13_lv_nmos w=2u    l=0.13u          ; light load on the out_en pin
xout_p1   out_off   out_en    vdda   vdda sg13_lv_pmos w=8u    l=0.13u ng=2     ; raises out_off and the kill gate fast
xout_n2   out_a     out_off   vss    vss  sg13_lv_nmos w=3u    l=0.13u          ; fan-out 3
xout_p2   out_a     out_off   vdda   vdda sg13_lv_pmos w=4.5u  l=0.13u          ; fan-out 3
xout_n3   out_b     out_a     vss    vss  sg13_lv_nmos w=10u   l=0.13u ng=2     ; fan-out 3
xout_p3   out_b     out_a     vdda   vdda sg13_lv_pmos w=15u   l=0.13u ng=2     ; fan-out 3
xout_n4   out_on    out_b     vss    vss  sg13_lv_nmos w=32u   l=0.13u ng=8     ; fan-out 4 into 450 fF of switch gate
xout_p4   out_on    out_b     vdda   vdda sg13_lv_pmos w=48u   l=0.13u ng=8     ; fan-out 4 into 450 fF of switch gate
xout_kill out_on    out_off   vss    vss  sg13_lv_nmos w=32u   l=0.13u ng=8     ; turns the tail off two stages after out_en falls

* ----------------------------------------------------------------------------
* Pre-driver
* ----------------------------------------------------------------------------
* coupling and gate bias
xcin_p    in_p      pre_gp    cap_cmim w=11u l=11u                              ; 180 fF, passes 0.8 of the tank swing
xcin_n    in_n      pre_gn    cap_cmim w=11u l=11u                              ; matches xcin_p
xrin_p    pre_gp    vdda      vss    rppd w=0.5u l=19u                          ; 10 k, high-pass corner near 70 MHz
xrin_n    pre_gn    vdda      vss    rppd w=0.5u l=19u                          ; matches xrin_p

* pair and loads
xpre_mp   pre_p     pre_gp    pre_cs vss  sg13_lv_nmos w=28u   l=0.13u ng=8     ; widest that keeps the tank load near 24 fF
xpre_mn   pre_n     pre_gn    pre_cs vss  sg13_lv_nmos w=28u   l=0.13u ng=8     ; matches xpre_mp
xpre_rp   pre_p     vdda      vss    rppd w=4u l=2.9u                           ; 200 ohm, pole near 3.5 GHz with the output gate
xpre_rn   pre_n     vdda      vss    rppd w=4u l=2.9u                           ; matches xpre_rp

* tail, 4.4 mA at tt
xpre_sw   pre_cs    pre_on    pre_td vss  sg13_lv_nmos w=70u   l=0.13u ng=14    ; 85 mV drop
xpre_t    pre_td    nbias     vss    vss  sg13_lv_nmos w=88u   l=0.5u  ng=44    ; 44 units, gate drive for the output pair at 4.5 GHz

* ----------------------------------------------------------------------------
* Output pair
* ----------------------------------------------------------------------------
* coupling and gate bias at vdda
xcout_p   pre_p     out_gp    cap_cmim w=30u l=30u                              ; 1.35 pF, nine times the pair gate
xcout_n   pre_n     out_gn    cap_cmim w=30u l=30u                              ; matches xcout_p
xrout_p   out_gp    vdda      vss    rppd w=1u l=6u                             ; 1.6 k, 2.4 ns with the coupling cap
xrout_n   out_gn    vdda      vss    rppd w=1u l=6u                             ; matches xrout_p

* pair and loads
xout_mp   ant_p     out_gp    out_cs vss  sg13_lv_nmos w=99u   l=0.13u ng=22    ; leaves 0.3 V for switch and tail at tt
xout_mn   ant_n     out_gn    out_cs vss  sg13_lv_nmos w=99u   l=0.13u ng=22    ; matches xout_mp
xout_rp   ant_p     vdda      vss    rppd w=20u l=3.58u                         ; 50 ohm back termination
xout_rn   ant_n     vdda      vss    rppd w=20u l=3.58u                         ; matches xout_rp

* switched tail, 18 mA at tt
xout_sw   out_cs    out_on    out_td vss  sg13_lv_nmos w=408u  l=0.13u ng=82    ; 60 mV drop, the tail is short of headroom at slow_hot
xout_t    out_td    tail_bias vss    vss  sg13_lv_nmos w=393u  l=0.18u ng=98    ; 30 times the replica tail, wide for a low saturation voltage

* ----------------------------------------------------------------------------
* Drain bleed
* ----------------------------------------------------------------------------
* A PMOS source on each output carries about a quarter of the pair current,
* so the loads drop less and the output pair stays out of triode at the
* peaks at slow_hot. A larger bleed loaded the outputs once the off side
* rose near vdda and cost swing.
xbl_feed  bl_g      nbias     bl_fd  vss  sg13_lv_nmos w=4u    l=0.5u  ng=2     ; two units
xbl_sw    bl_fd     pre_on    vss    vss  sg13_lv_nmos w=4u    l=0.13u
xbl_diode bl_g      bl_g      vdda   vdda sg13_lv_pmos w=6u    l=0.18u
xbl_off   bl_g      pre_on    vdda   vdda sg13_lv_pmos w=1u    l=0.13u          ; only has to hold bl_g at vdda
xbl_p     ant_p     bl_g      vdda   vdda sg13_lv_pmos w=120u  l=0.18u ng=24    ; 20 times the diode
xbl_n     ant_n     bl_g      vdda   vdda sg13_lv_pmos w=120u  l=0.18u ng=24    ; matches xbl_p

* ----------------------------------------------------------------------------
* Tail bias replica
* ----------------------------------------------------------------------------
* The output tail takes its gate from a replica of the pair, switch and tail,
* fed from nbias through a PMOS mirror, so its current holds at the real drain
* voltage of about 0.2 V. The tail gate is kept off nbias because its 0.6 pF
* would slow nbias past its settling budget and carry the switching kick of
* the tail into the VCO current.
*
* The feed device is shorter than the unit. At the unit's gate voltage its
* current falls about 10% at slow_cold and rises about 10% at slow_hot
* against the unit, which offsets the pair's switching, better when cold.
xfeed     feed_d    nbias     vss    vss  sg13_lv_nmos w=1.7u  l=0.25u          ; about one unit at tt
xfeed_sw  pbias     pre_on    feed_d vss  sg13_lv_nmos w=8u    l=0.13u  ng=2    ; 20 mV drop at 100 uA
xpdiode   pbias     pbias     vdda   vdda sg13_lv_pmos w=48u   l=0.5u  ng=8     ; keeps the feed drain above 0.4 V at slow_hot
xpmirror  tail_bias pbias     vdda   vdda sg13_lv_pmos w=240u  l=0.5u  ng=48    ; 5 units, charges the tail gate in the bias phase
xpb_off   pbias     pre_on    vdda   vdda sg13_lv_pmos w=1u    l=0.13u          ; only has to hold pbias at vdda
xrep_pair tail_bias vdda      rep_cs vss  sg13_lv_nmos w=3.3u  l=0.13u          ; 1/30 of the pair
xrep_sw   rep_cs    pre_on    rep_td vss  sg13_lv_nmos w=13.6u l=0.13u ng=4     ; 1/30 of the tail switch
xrep_tail rep_td    tail_bias vss    vss  sg13_lv_nmos w=13.1u l=0.18u ng=4     ; 1/30 of the tail
xtb_off   tail_bias pre_off   vss    vss  sg13_lv_nmos w=1u    l=0.13u          ; only has to hold tail_bias at vss

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------
xw_inp    in_p      vss  cparasitic c=3f                                        ; short stub at the tank
xw_inn    in_n      vss  cparasitic c=3f
xw_pgp    pre_gp    vss  cparasitic c=3f
xw_pgn    pre_gn    vss  cparasitic c=3f
xw_prp    pre_p     vss  cparasitic c=5f
xw_prn    pre_n     vss  cparasitic c=5f
xw_ogp    out_gp    vss  cparasitic c=15f                                       ; wire and MIM bottom plate
xw_ogn    out_gn    vss  cparasitic c=15f
xw_antp   ant_p     vss  cparasitic c=15f                                       ; route to the pad
xw_antn   ant_n     vss  cparasitic c=15f
xw_ocs    out_cs    vss  cparasitic c=10f
xw_tb     tail_bias vss  cparasitic c=10f
xw_blg    bl_g      vss  cparasitic c=5f

.ends driver
