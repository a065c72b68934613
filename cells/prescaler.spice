* ----------------------------------------------------------------------------
* prescaler.spice   TSPC divide-by-2 with output preset
* ----------------------------------------------------------------------------

.subckt prescaler clk run ck2 ck2_b vddd vss

* ----------------------------------------------------------------------------
* TSPC core
* ----------------------------------------------------------------------------
* clk is the tank buffer's 12u/4.5u inverter. Its high phase is about 40% of
* the period with a small tank and 55% with a large one, so each phase must
* finish its work in well under half a period at 5.5 GHz. The four clocked
* gates total 13.4 um.

* stage 1, D = state
xs1_p1   s1_mid    state     vddd   vddd  sg13_lv_pmos w=2.4u  l=0.13u  ; wide stack, stage 1 must rise within the low phase
xs1_p2   stage1    clk       s1_mid vddd  sg13_lv_pmos w=2.4u  l=0.13u  ; matches xs1_p1 in the stack
xs1_n    stage1    state     vss    vss   sg13_lv_nmos w=0.6u  l=0.13u  ; only discharges stage 1 after state rises

* stage 2
xs2_p    stage2    clk       vddd   vddd  sg13_lv_pmos w=2u    l=0.13u  ; precharge within a low phase of 45% at 1.0 V
xs2_n1   stage2    stage1    s2_mid vss   sg13_lv_nmos w=5u    l=0.13u  ; stage 2 must fall early in a short high phase
xs2_n2   s2_mid    clk       vss    vss   sg13_lv_nmos w=5u    l=0.13u  ; clock at the bottom avoids charge sharing onto stage 2

* stage 3
xs3_p    state     stage2    vddd   vddd  sg13_lv_pmos w=4u    l=0.13u  ; state rise, two stages after the edge
xs3_n1   state     clk       s3_mid vss   sg13_lv_nmos w=4u    l=0.13u  ; state fall, one stage after the edge
xs3_n2   s3_mid    stage2    vss    vss   sg13_lv_nmos w=2u    l=0.13u  ; narrower, it fights xs3_p while stage 2 falls

* ----------------------------------------------------------------------------
* Preset
* ----------------------------------------------------------------------------
* While run is low the clock rests low, stage 2 is precharged and stage 3
* floats, so the preset meets no opposing device.
xpreset  state     run       vddd   vddd  sg13_lv_pmos w=0.5u  l=0.13u  ; holds state only, kept small on the loop node

* ----------------------------------------------------------------------------
* Output buffers
* ----------------------------------------------------------------------------
* state feeds two small inverters and nothing else. Every fF on state slows
* its rise, which must finish within the clock high phase.
xob_p    ck2_b     state     vddd   vddd  sg13_lv_pmos w=2.4u  l=0.13u  ; stop latch input and 3 fF of wire
xob_n    ck2_b     state     vss    vss   sg13_lv_nmos w=1.2u  l=0.13u  ; balanced edges with xob_p
xoa_p    ck2_mid   state     vddd   vddd  sg13_lv_pmos w=1.2u  l=0.13u  ; fan-out 3, ck2 runs at half the clock rate
xoa_n    ck2_mid   state     vss    vss   sg13_lv_nmos w=1.2u  l=0.13u  ; state rising is the edge that times ck2 and last
xo2_p    ck2       ck2_mid   vddd   vddd  sg13_lv_pmos w=4u    l=0.13u  ; about 26 fF of counter clock input
xo2_n    ck2       ck2_mid   vss    vss   sg13_lv_nmos w=2u    l=0.13u  ; balanced edges with xo2_p
.ends prescaler
