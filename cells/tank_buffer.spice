* ----------------------------------------------------------------------------
* tank_buffer.spice   AC-coupled tank sense stage and clock inverters
* ----------------------------------------------------------------------------

.subckt tank_buffer tank_p tank_n nbias enable clk_stop clk_pre vddd vss

* input coupling
* 96 fF against about 15 fF of pair gate keeps 85% of the tank swing. Each
* side adds about 15 fF to the tank at 5.5 GHz.
xcouple_p  tank_p    in_p      cap_cmim  w=8u  l=8u
xcouple_n  tank_n    in_n      cap_cmim  w=8u  l=8u
xbias_p    in_p      bias_p    vss       rppd  w=0.5u l=10u
xbias_n    in_n      bias_n    vss       rppd  w=0.5u l=10u

* gate bias with built-in offset
* bias_p sits 53 to 67 mV over bias_n, so with the tank shunted the stage
* rests as if tank_p led and both clocks rest low. The counted edge, the
* falling crossing, is seen once tank_n leads by about 65 mV at the tank.
* A larger offset leaves too short a dip of sense for the prescaler at
* 5.5 GHz with a 0.6 V tank, and a smaller one costs divisions and the
* preset in the counter bench at slow_cold.
* The gates sit at 0.78 of vddd, which keeps the tail out of deep triode at
* 1.08 V.
xdiv_top   vddd      bias_p    vss       rppd  w=0.5u l=11u
xdiv_off   bias_p    bias_n    vss       rppd  w=0.5u l=2.5u
xdiv_bot   bias_n    div_foot  vss       rppd  w=0.5u l=40u
xdiv_sw    div_foot  enable    vss       vss   sg13_lv_nmos  w=1u   l=0.13u
xdec_p     bias_p    vss       cap_cmim  w=6u  l=6u
xdec_n     bias_n    vss       cap_cmim  w=6u  l=6u

* enable
* nbias passes a full transmission gate. An NMOS alone is barely on with
* nbias near 0.76 V at 1.08 V, and the tail then starts too slowly.
xen_p      enable_b  enable    vddd      vddd  sg13_lv_pmos  w=1u   l=0.13u
xen_n      enable_b  enable    vss       vss   sg13_lv_nmos  w=0.5u l=0.13u
xgate_pass nbias     enable    tail_gate vss   sg13_lv_nmos  w=1u   l=0.13u
xgate_pp   nbias     enable_b  tail_gate vddd  sg13_lv_pmos  w=1u   l=0.13u
xgate_off  tail_gate enable_b  vss       vss   sg13_lv_nmos  w=0.5u l=0.13u

* sense pair, mirror loaded
* The mirror diode sits on the tank_p side, so sense falls when tank_n
* leads. The 32 um mirror keeps its diode above the tail node at ss, 85 C.
xtail      common    tail_gate vss       vss   sg13_lv_nmos  w=60u  l=0.5u  ng=12  ; 3 mA, so a 0.45 V tank still swings sense rail to rail at 5 GHz
xpair_p    mirror    in_p      common    vss   sg13_lv_nmos  w=10u  l=0.13u ng=2
xpair_n    sense     in_n      common    vss   sg13_lv_nmos  w=10u  l=0.13u ng=2
xload_d    mirror    mirror    vddd      vddd  sg13_lv_pmos  w=32u  l=0.13u ng=8
xload_o    sense     mirror    vddd      vddd  sg13_lv_pmos  w=32u  l=0.13u ng=8
xrest      sense     enable    vddd      vddd  sg13_lv_pmos  w=1u   l=0.13u

* clock inverters
* The PMOS is four times the NMOS, so the clocks rise while sense is still
* above mid-rail. With the built-in offset sense dips for only about a third
* of the period at 5.5 GHz, and a balanced inverter made a clock pulse too
* short for the prescaler.
xstop_p    clk_stop  sense     vddd      vddd  sg13_lv_pmos  w=16u  l=0.13u ng=4
xstop_n    clk_stop  sense     vss       vss   sg13_lv_nmos  w=4u   l=0.13u
xpre_p     clk_pre   sense     vddd      vddd  sg13_lv_pmos  w=12u  l=0.13u ng=2
xpre_n     clk_pre   sense     vss       vss   sg13_lv_nmos  w=4.5u l=0.13u  ; ends the clock pulse early enough for stage 1 to rise before the next edge
.ends tank_buffer
