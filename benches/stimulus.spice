* ----------------------------------------------------------------------------
* stimulus.spice   bench drivers and antenna load
* ----------------------------------------------------------------------------

* control input through two kit inverters, for a real edge and impedance
.subckt bench_drive in out vddd vss
xa_p       mid       in        vddd      vddd  sg13_lv_pmos  w=1u   l=0.13u
xa_n       mid       in        vss       vss   sg13_lv_nmos  w=0.5u l=0.13u
xb_p       out       mid       vddd      vddd  sg13_lv_pmos  w=4u   l=0.13u
xb_n       out       mid       vss       vss   sg13_lv_nmos  w=2u   l=0.13u
.ends bench_drive

* antenna, 50 ohm differential, with pad capacitance
.subckt bench_antenna ant_p ant_n vss
rant       ant_p     ant_n     50
xpad_p     ant_p     vss       cparasitic  c=150f
xpad_n     ant_n     vss       cparasitic  c=150f
.ends bench_antenna
