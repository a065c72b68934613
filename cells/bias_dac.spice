* ----------------------------------------------------------------------------
* bias_dac.spice   reference, nbias line and 2-bit VCO tail
* ----------------------------------------------------------------------------
* nbias is the gate of a diode-connected sg13_lv_nmos w=2u l=0.5u carrying
* 100 uA at typical. Every consumer mirrors it with that unit at l=0.5u and
* scales only w.

.subckt bias_dac bias_en ibias0 ibias1 vco_tail nbias vdda vddd vss

* enable inverters
xen_n    enable_b bias_en  vss    vss  sg13_lv_nmos w=0.74u l=0.13u          ; drives the 10u reference switch
xen_p    enable_b bias_en  vddd   vddd sg13_lv_pmos w=1.12u l=0.13u          ; balanced edges with xen_n
xon_n    enable   enable_b vss    vss  sg13_lv_nmos w=0.74u l=0.13u          ; drives the base switch only
xon_p    enable   enable_b vddd   vddd sg13_lv_pmos w=1.12u l=0.13u          ; balanced edges with xon_n

* reference, 245 uA at tt
xref_sw  ref_top  enable_b vdda   vdda sg13_lv_pmos w=10u   l=0.13u ng=2     ; 50 mV drop, small beside the resistor
xref_r   ref_top  nbias    vss         rppd         w=1u    l=7.3u           ; 2.0 k, sets the reference current
xref_d   nbias    nbias    vss    vss  sg13_lv_nmos w=5u    l=0.5u  ng=2     ; 2.5 units at the unit density
xref_off nbias    enable_b vss    vss  sg13_lv_nmos w=1u    l=0.13u          ; only has to hold nbias at vss

* The reference runs at 2.5 times the unit current so that nbias, loaded by
* about 70 units of mirror gates, settles within 4 ns of bias_en.

* VCO tail base, 1.0 mA at a 0.5 V tail node
xbase    base_d   nbias    vss    vss  sg13_lv_nmos w=22.6u l=0.5u  ng=12    ; 11.3 units, covers the mirror loss at low drain voltage
xbase_sw vco_tail enable   base_d vss  sg13_lv_nmos w=24u   l=0.13u ng=8     ; same drop as the leg 1 switch

* leg 0, 0.5 mA
xleg0    leg0_d   nbias    vss    vss  sg13_lv_nmos w=11.3u l=0.5u  ng=6     ; half of the base
xleg0_sw vco_tail ibias0   leg0_d vss  sg13_lv_nmos w=12u   l=0.13u ng=4     ; half of the base switch

* leg 1, 1.0 mA
xleg1    leg1_d   nbias    vss    vss  sg13_lv_nmos w=22.6u l=0.5u  ng=12    ; equal to the base
xleg1_sw vco_tail ibias1   leg1_d vss  sg13_lv_nmos w=24u   l=0.13u ng=8     ; equal to the base switch

.ends bias_dac
