* ----------------------------------------------------------------------------
* stop_latch.spice   stop sampler, shunt latch and tail enables
* ----------------------------------------------------------------------------

.subckt stop_latch clk last ck2_b run bias_en free_run shunt_g tail_en
+ drive_en done vddd vss

* control inversions
xrunb_p    run_b     run       vddd      vddd  sg13_lv_pmos  w=2u   l=0.13u
xrunb_n    run_b     run       vss       vss   sg13_lv_nmos  w=1u   l=0.13u
xbiasb_p   bias_b    bias_en   vddd      vddd  sg13_lv_pmos  w=1u   l=0.13u
xbiasb_n   bias_b    bias_en   vss       vss   sg13_lv_nmos  w=0.5u l=0.13u
xfreeb_p   free_b    free_run  vddd      vddd  sg13_lv_pmos  w=1u   l=0.13u
xfreeb_n   free_b    free_run  vss       vss   sg13_lv_nmos  w=0.5u l=0.13u

* inverted clock for the latch
xclkb_p    clk_b     clk       vddd      vddd  sg13_lv_pmos  w=2u   l=0.13u
xclkb_n    clk_b     clk       vss       vss   sg13_lv_nmos  w=1u   l=0.13u

* sampling latch, armed = last & ck2_b & free_b
* A clocked latch, transparent while clk is low, in place of a dynamic
* stage. The stop stacks then see a level that is settled before the edge,
* so no precharged node can pulse them on a cycle that must not stop.
xs1_pa     s1_top    last      vddd      vddd  sg13_lv_pmos  w=2u   l=0.13u
xs1_pb     s1_top    ck2_b     vddd      vddd  sg13_lv_pmos  w=2u   l=0.13u
xs1_pc     s1_top    free_b    vddd      vddd  sg13_lv_pmos  w=2u   l=0.13u
xs1_pclk   armed_b   clk       s1_top    vddd  sg13_lv_pmos  w=3u   l=0.13u
xs1_nclk   armed_b   clk_b     s1_n1     vss   sg13_lv_nmos  w=4u   l=0.13u
xs1_na     s1_n1     last      s1_n2     vss   sg13_lv_nmos  w=4u   l=0.13u
xs1_nb     s1_n2     ck2_b     s1_n3     vss   sg13_lv_nmos  w=4u   l=0.13u
xs1_nc     s1_n3     free_b    vss       vss   sg13_lv_nmos  w=4u   l=0.13u
xarm_p     armed     armed_b   vddd      vddd  sg13_lv_pmos  w=12u  l=0.13u ng=2
xarm_n     armed     armed_b   vss       vss   sg13_lv_nmos  w=6u   l=0.13u

* stop stacks, open drain
* The shunt gate carries about 250 fF. 24 um stacks pull it through
* vddd/2 in about 35 ps at tt.
xshunt_n1  shunt_g   clk       shunt_mid vss   sg13_lv_nmos  w=24u  l=0.13u ng=4
xshunt_n2  shunt_mid armed     vss       vss   sg13_lv_nmos  w=24u  l=0.13u ng=4
xtail_n1   tail_hold clk       tail_mid  vss   sg13_lv_nmos  w=2u   l=0.13u
xtail_n2   tail_mid  armed     vss       vss   sg13_lv_nmos  w=2u   l=0.13u

* release pull-up
* A one-shot of about 150 ps on run rising lifts the shunt gate, after
* which only the keeper holds it. Nothing else can lift it again once the
* stop has fired, so a late clock edge cannot release the tank.
xrel1_p    rel_d1    run       vddd      vddd  sg13_lv_pmos  w=0.5u l=0.13u
xrel1_n    rel_d1    run       vss       vss   sg13_lv_nmos  w=0.3u l=0.13u
xrel2_p    rel_d2    rel_d1    vddd      vddd  sg13_lv_pmos  w=0.5u l=0.13u
xrel2_n    rel_d2    rel_d1    vss       vss   sg13_lv_nmos  w=0.3u l=0.13u
xrel3_p    rel_d3    rel_d2    vddd      vddd  sg13_lv_pmos  w=0.5u l=0.13u
xrel3_n    rel_d3    rel_d2    vss       vss   sg13_lv_nmos  w=0.3u l=0.13u
xrel4_p    rel_d4    rel_d3    vddd      vddd  sg13_lv_pmos  w=0.5u l=0.13u
xrel4_n    rel_d4    rel_d3    vss       vss   sg13_lv_nmos  w=0.3u l=0.13u
xrel5_p    rel_d5    rel_d4    vddd      vddd  sg13_lv_pmos  w=0.5u l=0.13u
xrel5_n    rel_d5    rel_d4    vss       vss   sg13_lv_nmos  w=0.3u l=0.13u
xreln_p1   release_b run       vddd      vddd  sg13_lv_pmos  w=2u   l=0.13u
xreln_p2   release_b rel_d5    vddd      vddd  sg13_lv_pmos  w=2u   l=0.13u
xreln_n1   release_b run       rel_mid   vss   sg13_lv_nmos  w=4u   l=0.13u
xreln_n2   rel_mid   rel_d5    vss       vss   sg13_lv_nmos  w=4u   l=0.13u
xrelease   shunt_g   release_b vddd      vddd  sg13_lv_pmos  w=32u  l=0.13u ng=4

* shunt while run is low
xhold_n    shunt_g   run_b     vss       vss   sg13_lv_nmos  w=4u   l=0.13u

* shunt gate keeper
* A partial pull on the 250 fF gate must regenerate within a clock pulse,
* so the keeper is a fraction of the stop stack rather than a trickle.
xsgk_inv_p sg_b      shunt_g   vddd      vddd  sg13_lv_pmos  w=2u   l=0.13u
xsgk_inv_n sg_b      shunt_g   vss       vss   sg13_lv_nmos  w=1u   l=0.13u
xsgk_p     shunt_g   sg_b      vddd      vddd  sg13_lv_pmos  w=2u   l=0.13u
xsgk_n     shunt_g   sg_b      vss       vss   sg13_lv_nmos  w=2u   l=0.13u

* tail enable, set during the bias phase
* The latch node tail_hold is kept small, so the stop stack flips it within
* one clock pulse. A buffer then drives the tails and enables.
xte_p1     te_mid    run       vddd      vddd  sg13_lv_pmos  w=2u   l=0.13u
xte_p2     tail_hold bias_b    te_mid    vddd  sg13_lv_pmos  w=2u   l=0.13u
xte_off    tail_hold bias_b    vss       vss   sg13_lv_nmos  w=1u   l=0.13u
xtek_inv_p te_b      tail_hold vddd      vddd  sg13_lv_pmos  w=1u   l=0.13u
xtek_inv_n te_b      tail_hold vss       vss   sg13_lv_nmos  w=0.5u l=0.13u
xtek_p     tail_hold te_b      vddd      vddd  sg13_lv_pmos  w=0.5u l=0.5u
xtek_n     tail_hold te_b      vss       vss   sg13_lv_nmos  w=0.5u l=0.5u
xteb_p     tail_en   te_b      vddd      vddd  sg13_lv_pmos  w=8u   l=0.13u
xteb_n     tail_en   te_b      vss       vss   sg13_lv_nmos  w=4u   l=0.13u

* done = run & !tail_en
xdone_p1   done_mid  run_b     vddd      vddd  sg13_lv_pmos  w=2u   l=0.13u
xdone_p2   done_raw  tail_hold done_mid  vddd  sg13_lv_pmos  w=2u   l=0.13u
xdone_n1   done_raw  run_b     vss       vss   sg13_lv_nmos  w=0.5u l=0.13u
xdone_n2   done_raw  tail_hold vss       vss   sg13_lv_nmos  w=0.5u l=0.13u
xdoneb_p   done_b    done_raw  vddd      vddd  sg13_lv_pmos  w=1u   l=0.13u
xdoneb_n   done_b    done_raw  vss       vss   sg13_lv_nmos  w=0.5u l=0.13u
xdone_p    done      done_b    vddd      vddd  sg13_lv_pmos  w=4u   l=0.13u
xdone_n    done      done_b    vss       vss   sg13_lv_nmos  w=2u   l=0.13u

* driver output enable = run & tail_en
xdrv_p1    drv_mid   run_b     vddd      vddd  sg13_lv_pmos  w=2u   l=0.13u
xdrv_p2    drv_raw   te_b      drv_mid   vddd  sg13_lv_pmos  w=2u   l=0.13u
xdrv_n1    drv_raw   run_b     vss       vss   sg13_lv_nmos  w=0.5u l=0.13u
xdrv_n2    drv_raw   te_b      vss       vss   sg13_lv_nmos  w=0.5u l=0.13u
xdrvb_p    drv_b     drv_raw   vddd      vddd  sg13_lv_pmos  w=1u   l=0.13u
xdrvb_n    drv_b     drv_raw   vss       vss   sg13_lv_nmos  w=0.5u l=0.13u
xdrive_p   drive_en  drv_b     vddd      vddd  sg13_lv_pmos  w=4u   l=0.13u
xdrive_n   drive_en  drv_b     vss       vss   sg13_lv_nmos  w=2u   l=0.13u
.ends stop_latch
