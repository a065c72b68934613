* ----------------------------------------------------------------------------
* capacitor_bank.spice   6-bit differentially switched MIM bank
* ----------------------------------------------------------------------------

* one bit: MIM, switch, MIM
* Switch nodes are pulled to the inverted code through rppd, so an off
* switch sits with its junctions reverse biased at vddd and an on switch
* has both plates near vss.
.subckt bank_bit tank_p tank_n code vddd vss
.param side = 3.82u
.param wsw  = 4u
.param fingers = 1
.param wpull = 1u
xmim_p     tank_p    node_p    cap_cmim  w={side} l={side}
xmim_n     tank_n    node_n    cap_cmim  w={side} l={side}
xswitch    node_p    code      node_n    vss  sg13_lv_nmos  w={wsw} l=0.13u ng={fingers}
xbias_p    node_p    code_b    vss       rppd  w=0.5u l=10u
xbias_n    node_n    code_b    vss       rppd  w=0.5u l=10u

* fast discharge when the bit turns on
* The resistors alone take about 2.4 ns (MSB) to bring the plates from vddd
* to vss, which shifts the carrier through the first burst after a code
* change. An on bit's plates carry only common mode, so these add no loss.
xdrain_p   node_p    code      vss       vss   sg13_lv_nmos  w=1u   l=0.13u
xdrain_n   node_n    code      vss       vss   sg13_lv_nmos  w=1u   l=0.13u
xinv_p     code_b    code      vddd      vddd  sg13_lv_pmos  w={wpull} l=0.13u   ; holds code_b at vddd against both bias resistors
xinv_n     code_b    code      vss       vss   sg13_lv_nmos  w={wpull/2} l=0.13u ; balanced edges with xinv_p

* fast charge when the bit turns off
* The resistors alone take about 3.4 ns (MSB) to lift the plates back to
* vddd, and the off switch's junctions pull the carrier until they have.
* A pull-up is pulsed for about 0.6 ns after the code falls, while the tank
* is still shunted.
xdly_r     code_b    code_dly  vss       rppd  w=0.5u l=20u              ; 10 k with the MIM below, about 0.6 ns
xdly_c     code_dly  vss       cap_cmim  w=6u  l=6u                      ; 54 fF
xdlyb_p    dly_b     code_dly  vddd      vddd  sg13_lv_pmos  w=0.6u l=0.13u
xdlyb_n    dly_b     code_dly  vss       vss   sg13_lv_nmos  w=0.3u l=0.13u
xpulse_pa  pulse_b   code_b    vddd      vddd  sg13_lv_pmos  w=0.6u l=0.13u
xpulse_pb  pulse_b   dly_b     vddd      vddd  sg13_lv_pmos  w=0.6u l=0.13u
xpulse_na  pulse_b   code_b    pulse_mid vss   sg13_lv_nmos  w={wpull/4} l=0.13u ; pulls both pull-up gates down in tens of ps
xpulse_nb  pulse_mid dly_b     vss       vss   sg13_lv_nmos  w={wpull/4} l=0.13u ; matches xpulse_na in the stack
xpull_p    node_p    pulse_b   vddd      vddd  sg13_lv_pmos  w={wpull} l=0.13u ; lifts its plate within the pulse
xpull_n    node_n    pulse_b   vddd      vddd  sg13_lv_pmos  w={wpull} l=0.13u ; matches xpull_p
.ends bank_bit

.subckt capacitor_bank tank_p tank_n cap0 cap1 cap2 cap3 cap4 cap5 vddd vss


* weights 1 to 32
* MIM side for 20.3 fF per plate at the LSB (0.64 pF differential at code 63).
* Switch width keeps Ron C below 1/40 of the MIM reactance at 3.25 GHz.
xbit0      tank_p tank_n cap0 vddd vss  bank_bit  side=3.68u  wsw=4u    fingers=1   wpull=1u
xbit1      tank_p tank_n cap1 vddd vss  bank_bit  side=5.21u  wsw=8u    fingers=3   wpull=1u
xbit2      tank_p tank_n cap2 vddd vss  bank_bit  side=7.37u  wsw=16u   fingers=3   wpull=1u
xbit3      tank_p tank_n cap3 vddd vss  bank_bit  side=10.41u wsw=32u   fingers=7   wpull=2u
xbit4      tank_p tank_n cap4 vddd vss  bank_bit  side=14.73u wsw=64u   fingers=13  wpull=4u
xbit5      tank_p tank_n cap5 vddd vss  bank_bit  side=20.83u wsw=128u  fingers=25  wpull=8u
.ends capacitor_bank
