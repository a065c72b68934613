* ----------------------------------------------------------------------------
* prescaler.spice   TSPC divide-by-2 with output preset
* ----------------------------------------------------------------------------

.subckt prescaler clk run ck2 ck2_b vddd vss

* stage 1, D = state
xs1_p1     s1_mid    state     vddd      vddd  sg13_lv_pmos  w=3u   l=0.13u
xs1_p2     stage1    clk       s1_mid    vddd  sg13_lv_pmos  w=3u   l=0.13u
xs1_n      stage1    state     vss       vss   sg13_lv_nmos  w=1u   l=0.13u

* stage 2
xs2_p      stage2    clk       vddd      vddd  sg13_lv_pmos  w=4u   l=0.13u
xs2_n1     stage2    stage1    s2_mid    vss   sg13_lv_nmos  w=3u   l=0.13u
xs2_n2     s2_mid    clk       vss       vss   sg13_lv_nmos  w=3u   l=0.13u

* stage 3
xs3_p      state     stage2    vddd      vddd  sg13_lv_pmos  w=4u   l=0.13u
xs3_n1     state     clk       s3_mid    vss   sg13_lv_nmos  w=4u   l=0.13u
xs3_n2     s3_mid    stage2    vss       vss   sg13_lv_nmos  w=4u   l=0.13u

* preset
* While run is low the clock rests low, stage 2 is precharged and stage 3
* floats, so the preset meets no opposing device.
xpreset    state     run       vddd      vddd  sg13_lv_pmos  w=1u   l=0.13u

* output buffer
xbuf1_p    ck2_b     state     vddd      vddd  sg13_lv_pmos  w=3u   l=0.13u
xbuf1_n    ck2_b     state     vss       vss   sg13_lv_nmos  w=1.5u l=0.13u
xbuf2_p    ck2       ck2_b     vddd      vddd  sg13_lv_pmos  w=8u   l=0.13u ng=2
xbuf2_n    ck2       ck2_b     vss       vss   sg13_lv_nmos  w=4u   l=0.13u
.ends prescaler
