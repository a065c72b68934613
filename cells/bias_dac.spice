* ----------------------------------------------------------------------------
* bias_dac.spice   Vgs/R reference, nbias line and 2-bit VCO tail
* ----------------------------------------------------------------------------
* nbias is the gate of a diode-connected sg13_lv_nmos w=2u l=0.5u carrying
* 100 uA at typical. Every consumer mirrors it with that unit at l=0.5u and
* scales only w.

.subckt bias_dac bias_en ibias0 ibias1 vco_tail nbias vdda vddd vss

* ----------------------------------------------------------------------------
* Enable inverters
* ----------------------------------------------------------------------------
xen_n    enable_b bias_en  vss    vss  sg13_lv_nmos w=0.74u l=0.13u
xen_p    enable_b bias_en  vddd   vddd sg13_lv_pmos w=1.12u l=0.13u
xon_n    enable   enable_b vss    vss  sg13_lv_nmos w=0.74u l=0.13u
xon_p    enable   enable_b vddd   vddd sg13_lv_pmos w=1.12u l=0.13u

* ----------------------------------------------------------------------------
* Reference core, always on
* ----------------------------------------------------------------------------
* The loop holds the Vgs of xref_m1 across xref_r, so the current is about
* Vgs/R. xref_m1 runs near its zero-temperature-coefficient density, and
* its Vgs rises at the slow process corner as the rppd sheet resistance
* does, so the current holds within a few percent over the corners. The
* core stays on because its compensated loop needs about 10 ns to settle,
* far more than the 4 ns that nbias is allowed.
xref_r   ref_a    vss      vss         rppd         w=0.5u  l=78u           ; about 40 k, 13 uA at tt
xref_m1  ref_b    ref_a    vss    vss  sg13_lv_nmos w=0.6u  l=1u            ; 11 uA/um, near the zero-TC point
xref_p1  ref_a    ref_p    vdda   vdda sg13_lv_pmos w=1.5u  l=0.5u
xref_p2  ref_b    ref_p    vdda   vdda sg13_lv_pmos w=0.75u l=0.5u          ; half of xref_p1, so xref_m1 wins at high current
xref_m3  ref_p    ref_b    vss    vss  sg13_lv_nmos w=1.6u  l=0.5u
xref_p3  ref_p    ref_p    vdda   vdda sg13_lv_pmos w=1.5u  l=0.5u

* compensation, dominant pole on ref_b
xref_cc  ref_b    ref_z    cap_cmim     w=18.3u l=18.3u                      ; 0.5 pF
xref_rz  ref_z    vss      vss         rppd         w=1u    l=7.3u           ; 2 k, zero for phase margin

* ----------------------------------------------------------------------------
* Start-up
* ----------------------------------------------------------------------------
* A small copy of the core current lifts start_sense once the core runs.
* Until then xst_pull charges ref_b. It stays on for as long as the core
* carries no current, so the zero-current state cannot persist.
xst_copy start_sense ref_p   vdda   vdda sg13_lv_pmos w=0.5u  l=0.5u          ; about 4 uA when running
xst_leak start_sense vdda    vss    vss  sg13_lv_nmos w=0.5u  l=20u           ; under 1 uA, loses to the copy
xst_ip   start_kick start_sense vdda vdda sg13_lv_pmos w=0.5u l=1u           ; low threshold, kick only near zero current
xst_in   start_kick start_sense vss  vss  sg13_lv_nmos w=1u   l=0.13u
xst_bp   start_on start_kick  vdda  vdda sg13_lv_pmos w=0.5u  l=0.13u
xst_bn   start_on start_kick  vss   vss  sg13_lv_nmos w=0.5u  l=0.13u
xst_pull ref_b    start_on  vdda   vdda sg13_lv_pmos w=0.5u  l=0.13u

* ----------------------------------------------------------------------------
* nbias line
* ----------------------------------------------------------------------------
* The output mirror has its own diode, out_p, outside the loop. The charge
* that xout_p4 takes from its gate when it turns on then recovers through
* out_p alone, in well under a nanosecond, and never disturbs the core.
xout_m5  out_p    ref_b    vss    vss  sg13_lv_nmos w=3u    l=0.5u          ; about 25 uA, always on
xout_p5  out_p    out_p    vdda   vdda sg13_lv_pmos w=8u    l=0.5u
xout_p4  out_d    out_p    vdda   vdda sg13_lv_pmos w=60u   l=0.5u  ng=8    ; 7.5 times xout_p5, 200 uA
xout_sw  nbias    enable_b out_d  vdda sg13_lv_pmos w=16u   l=0.13u ng=4    ; drops 30 mV, headroom is short at slow_hot
xout_d   nbias    nbias    vss    vss  sg13_lv_nmos w=4u    l=0.5u  ng=2    ; two units

* A trickle keeps nbias near the threshold while bias_en is low, so the
* line slews only the last 0.3 V when it turns on. No consumer conducts
* there because each has its own switch.
xhold    nbias    out_p    vdda   vdda sg13_lv_pmos w=0.6u  l=0.5u          ; about 2 uA

* ----------------------------------------------------------------------------
* VCO tail, 1.0 mA base and legs of 0.5 and 1.0 mA
* ----------------------------------------------------------------------------
xbase    base_d   nbias    vss    vss  sg13_lv_nmos w=22.6u l=0.5u  ng=12    ; 11.3 units, covers the mirror loss at low drain voltage
xbase_sw vco_tail enable   base_d vss  sg13_lv_nmos w=48u   l=0.13u ng=16    ; 25 mV drop, the tail node sits near 0.2 V at slow_hot
xleg0    leg0_d   nbias    vss    vss  sg13_lv_nmos w=11.3u l=0.5u  ng=6     ; half of the base
xleg0_sw vco_tail ibias0   leg0_d vss  sg13_lv_nmos w=24u   l=0.13u ng=8
xleg1    leg1_d   nbias    vss    vss  sg13_lv_nmos w=22.6u l=0.5u  ng=12    ; equal to the base
xleg1_sw vco_tail ibias1   leg1_d vss  sg13_lv_nmos w=48u   l=0.13u ng=16

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------
xw_refb  ref_b    vss  cparasitic c=3f
xw_refp  ref_p    vss  cparasitic c=3f
xw_outp  out_p    vss  cparasitic c=5f
xw_nb    nbias    vss  cparasitic c=10f

.ends bias_dac
