* ----------------------------------------------------------------------------
* vco.spice   NMOS cross-coupled core, tank shunt and kick pair
* ----------------------------------------------------------------------------

.subckt vco tank_p tank_n vco_tail shunt_g tail_en vdda vddd vss

* cross-coupled pair
* 40 um gives gm well above the tank loss at code 63, and its gate and
* junctions are part of the fixed tank capacitance.
xpair_p    tank_p    tank_n    source    vss   sg13_lv_nmos  w=40u  l=0.13u ng=8
xpair_n    tank_n    tank_p    source    vss   sg13_lv_nmos  w=40u  l=0.13u ng=8

* tail enable
* 48 um drops about 0.1 V at 2 mA at slow_hot, so the DAC keeps its headroom.
xtail_en   source    tail_en   vco_tail  vss   sg13_lv_nmos  w=48u  l=0.13u ng=8

* tank shunt
* The shunt is a PMOS because the tank common mode sits at vdda. 180 um
* gives about 11 ohm at tt and under 20 ohm at slow_hot, which overdamps
* the tank at code 63.
xshunt     tank_p    shunt_g   tank_n    vdda  sg13_lv_pmos  w=180u l=0.13u ng=37

* kick pair
* Only the tank_n device is driven, so tank_n is pulled down and the first
* excursion of tank_p - tank_n is positive. Its twin on tank_p is held off
* by an equal driver, so both gates present the same impedance to the
* common-mode step of the tank at release and no differential step appears.
xkick_p    tank_p    kick_idle vss       vss   sg13_lv_nmos  w=30u  l=0.13u ng=6
xkick_n    tank_n    kick      vss       vss   sg13_lv_nmos  w=30u  l=0.13u ng=6

* kick edge balance
* The kick gate's rise couples into tank_n through the overlap capacitance
* of xkick_n and dipped the tank about 7 mV negative just before the kick,
* which a 5 mV crossing detector then counts as a cycle. An equal MIM from
* the kick gate to tank_p cancels it, and its twin on kick_idle keeps the
* tank load equal.
xbal_p     kick      tank_p    cap_cmim  w=2.6u l=2.6u
xbal_n     kick_idle tank_n    cap_cmim  w=2.6u l=2.6u

* kick one-shot
* The pulse starts on the shunt gate itself, so the kick lands only once
* the shunt is off. Its width, three inverter delays and the NAND's rise,
* must stay well under a code-63 period (345 ps at slow_hot), and is about
* 210 ps there and 85 ps at fast_cold. With minimum inverters and a 2 um NAND
* pull-up it took 400 ps at slow_hot, and the kick device, still on as
* tank_n swung back, took out most of the energy it had put in.
xdelay1_p  delay1    shunt_g   vddd      vddd  sg13_lv_pmos  w=2u   l=0.13u
xdelay1_n  delay1    shunt_g   vss       vss   sg13_lv_nmos  w=1u   l=0.13u
xdelay2_p  delay2    delay1    vddd      vddd  sg13_lv_pmos  w=2u   l=0.13u
xdelay2_n  delay2    delay1    vss       vss   sg13_lv_nmos  w=1u   l=0.13u
xdelay3_p  delay3    delay2    vddd      vddd  sg13_lv_pmos  w=2u   l=0.13u
xdelay3_n  delay3    delay2    vss       vss   sg13_lv_nmos  w=1u   l=0.13u
xnand_p1   kick_b    shunt_g   vddd      vddd  sg13_lv_pmos  w=4u   l=0.13u
xnand_p2   kick_b    delay3    vddd      vddd  sg13_lv_pmos  w=4u   l=0.13u
xnand_n1   kick_b    shunt_g   nand_mid  vss   sg13_lv_nmos  w=3u   l=0.13u
xnand_n2   nand_mid  delay3    vss       vss   sg13_lv_nmos  w=3u   l=0.13u

* kick driver
* Sized to swing the 30 um kick gate within 15 ps.
xkdrv_p    kick      kick_b    vddd      vddd  sg13_lv_pmos  w=12u  l=0.13u ng=2
xkdrv_n    kick      kick_b    vss       vss   sg13_lv_nmos  w=4u   l=0.13u
xidle_p    kick_idle vddd      vddd      vddd  sg13_lv_pmos  w=12u  l=0.13u ng=2
xidle_n    kick_idle vddd      vss       vss   sg13_lv_nmos  w=4u   l=0.13u
.ends vco
