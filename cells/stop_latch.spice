* ----------------------------------------------------------------------------
* stop_latch.spice   stop sampler, fire latch and shunt pull-down
* ----------------------------------------------------------------------------

.subckt stop_latch clk last ck2_b run bias_en free_run nbias shunt_g tail_en
+ drive_en done vddd vss

* run inversion
xrunb_p    run_b     run       vddd      vddd  sg13_lv_pmos  w=2u   l=0.13u
xrunb_n    run_b     run       vss       vss   sg13_lv_nmos  w=1u   l=0.13u

* latch clock, clk_b = !(clk | free_run)
* free_run holds clk_b low, so the latch never arms and the stop path
* needs no device of its own for free-run.
xclkb_pf   clkb_top  free_run  vddd      vddd  sg13_lv_pmos  w=8u   l=0.13u ng=2
xclkb_p    clk_b     clk       clkb_top  vddd  sg13_lv_pmos  w=8u   l=0.13u ng=2  ; opens the latch soon after clk falls, which sets armed at code 0
xclkb_n    clk_b     clk       vss       vss   sg13_lv_nmos  w=1u   l=0.13u
xclkb_nf   clk_b     free_run  vss       vss   sg13_lv_nmos  w=0.5u l=0.13u

* sampling latch, armed = last & ck2_b
* Transparent while clk is low, so the clock gate sees a level that is
* settled before the counted edge.
xs1_pa     armed_b   last      s1_top    vddd  sg13_lv_pmos  w=3u   l=0.13u
xs1_pb     armed_b   ck2_b     s1_top    vddd  sg13_lv_pmos  w=3u   l=0.13u
xs1_pclk   s1_top    clk       vddd      vddd  sg13_lv_pmos  w=4u   l=0.13u  ; opens the latch while clk is low
xs1_nclk   armed_b   clk_b     s1_n1     vss   sg13_lv_nmos  w=6u   l=0.13u  ; three-stack, wide so armed settles within 0.8 T
xs1_na     s1_n1     last      s1_n2     vss   sg13_lv_nmos  w=6u   l=0.13u
xs1_nb     s1_n2     ck2_b     vss       vss   sg13_lv_nmos  w=6u   l=0.13u
xarm_p     armed     armed_b   vddd      vddd  sg13_lv_pmos  w=6u   l=0.13u  ; light load on armed_b
xarm_n     armed     armed_b   vss       vss   sg13_lv_nmos  w=2u   l=0.13u

* gated clock, clk_stack = clk & armed
* The sampling latch and this NAND form a clock gate, so armed drives only
* the NAND and the gated pulse keeps the width of clk. Each gate on this
* path costs about 30 ps of a window that is tight at code 63.
xck1_p     ck_n      clk       vddd      vddd  sg13_lv_pmos  w=1u   l=0.13u
xck1_pa    ck_n      armed     vddd      vddd  sg13_lv_pmos  w=1u   l=0.13u
xck1_n     ck_n      clk       ck_mid    vss   sg13_lv_nmos  w=12u  l=0.13u ng=2  ; fast fall on the counted edge
xck1_na    ck_mid    armed     vss       vss   sg13_lv_nmos  w=12u  l=0.13u ng=2
xck2_p     clk_stack ck_n      vddd      vddd  sg13_lv_pmos  w=16u  l=0.13u ng=4  ; fast rise into the 32 um stop gate
xck2_n     clk_stack ck_n      vss       vss   sg13_lv_nmos  w=4u   l=0.13u

* stop device, open drain on the shunt gate
* The keeper completes a pull once past its trip point, and the hold
* device keeps the gate low after the clock falls.
xstop_n    shunt_g   clk_stack vss       vss   sg13_lv_nmos  w=32u  l=0.13u ng=8  ; pulls the shunt gate through 30% of vddd
xstop_hold shunt_g   fire_late vss       vss   sg13_lv_nmos  w=8u   l=0.13u ng=2  ; holds the shunt gate until run falls

* fire latch, set by the gated clock, cleared while run is low
* The pulse that pulls the shunt gate also sets the latch, so every stop
* drops the tails and raises done, even with armed late at code 0.
xset       fire_b    clk_stack vss       vss   sg13_lv_nmos  w=4u   l=0.13u  ; flips fire_b within any pulse that stops the tank
xclear     fire_b    run       vddd      vddd  sg13_lv_pmos  w=1u   l=0.13u  ; static, clears while run is low
xfire_p    fire      fire_b    vddd      vddd  sg13_lv_pmos  w=4u   l=0.13u
xfire_n    fire      fire_b    vss       vss   sg13_lv_nmos  w=2u   l=0.13u
xkeep_p    fire_b    fire      vddd      vddd  sg13_lv_pmos  w=0.5u l=0.26u  ; weak beside xset
xkeep_n    fire_b    fire      vss       vss   sg13_lv_nmos  w=0.5u l=0.13u

* hold delay
* fire_slow falls at a current mirrored from nbias, so the hold comes in
* behind the stop device at every corner, most of all at the fast ones,
* and the stop delay stays with the gated clock.
xdl_p      fire_slow fire      vddd      vddd  sg13_lv_pmos  w=2u   l=0.13u
xdl_n      fire_slow fire      dl_src    vss   sg13_lv_nmos  w=6u   l=0.13u ng=2  ; switch above the fixed current
xdl_i      dl_src    nbias     vss       vss   sg13_lv_nmos  w=24u  l=0.5u  ng=4  ; twelve units of nbias, about 1.2 mA
xdlb_p     fire_late fire_slow vddd      vddd  sg13_lv_pmos  w=12u  l=0.13u ng=3  ; drives the hold gate across the cell
xdlb_n     fire_late fire_slow vss       vss   sg13_lv_nmos  w=6u   l=0.13u

* release pull-up
* A one-shot of about 150 ps on run rising lifts the shunt gate, after
* which only the keeper holds it.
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
xrelease   shunt_g   release_b vddd      vddd  sg13_lv_pmos  w=32u  l=0.13u ng=4  ; lifts 250 fF within the one-shot

* shunt while run is low
xhold_n    shunt_g   run_b     vss       vss   sg13_lv_nmos  w=4u   l=0.13u  ; shunts while run is low

* shunt gate keeper
* The pull-up only has to hold against leakage, and is weak beside the
* ramp current. The pull-down finishes the ramp once past the trip point.
xsgk_inv_p sg_b      shunt_g   vddd      vddd  sg13_lv_pmos  w=2u   l=0.13u
xsgk_inv_n sg_b      shunt_g   vss       vss   sg13_lv_nmos  w=1u   l=0.13u
xsgk_p     shunt_g   sg_b      vddd      vddd  sg13_lv_pmos  w=0.5u l=0.26u  ; only holds against leakage
xsgk_n     shunt_g   sg_b      vss       vss   sg13_lv_nmos  w=2u   l=0.13u  ; finishes the pull once past the trip point

* tail enable = bias_en & !fire
xte_p1     te_b      bias_en   vddd      vddd  sg13_lv_pmos  w=1u   l=0.13u
xte_p2     te_b      fire_b    vddd      vddd  sg13_lv_pmos  w=4u   l=0.13u  ; fast rise on the stop
xte_n1     te_b      bias_en   te_mid    vss   sg13_lv_nmos  w=1u   l=0.13u
xte_n2     te_mid    fire_b    vss       vss   sg13_lv_nmos  w=1u   l=0.13u
xteb_p     tail_en   te_b      vddd      vddd  sg13_lv_pmos  w=8u   l=0.13u  ; drives both tail enables
xteb_n     tail_en   te_b      vss       vss   sg13_lv_nmos  w=6u   l=0.13u  ; fast fall into both tail switches

* done = run & fire
xdone_p1   done_raw  run       vddd      vddd  sg13_lv_pmos  w=1u   l=0.13u
xdone_p2   done_raw  fire      vddd      vddd  sg13_lv_pmos  w=1u   l=0.13u
xdone_n1   done_raw  run       done_mid  vss   sg13_lv_nmos  w=1u   l=0.13u
xdone_n2   done_mid  fire      vss       vss   sg13_lv_nmos  w=1u   l=0.13u
xdone_p    done      done_raw  vddd      vddd  sg13_lv_pmos  w=4u   l=0.13u
xdone_n    done      done_raw  vss       vss   sg13_lv_nmos  w=2u   l=0.13u

* driver output enable = run & !fire
* Taken from fire_b rather than tail_en, two stages earlier, so the antenna
* decays within a period of the shunt.
xdrv_p1    drv_raw   run       vddd      vddd  sg13_lv_pmos  w=2u   l=0.13u
xdrv_p2    drv_raw   fire_b    vddd      vddd  sg13_lv_pmos  w=4u   l=0.13u  ; fast rise on the stop
xdrv_n1    drv_raw   run       drv_mid   vss   sg13_lv_nmos  w=2u   l=0.13u
xdrv_n2    drv_mid   fire_b    vss       vss   sg13_lv_nmos  w=2u   l=0.13u
xdrive_p   drive_en  drv_raw   vddd      vddd  sg13_lv_pmos  w=4u   l=0.13u
xdrive_n   drive_en  drv_raw   vss       vss   sg13_lv_nmos  w=4u   l=0.13u  ; fast fall, the driver tail switch is the load
.ends stop_latch
