* ----------------------------------------------------------------------------
* tx_core.spice   drawn core: VCO, bank, buffer, prescaler, stop
* ----------------------------------------------------------------------------

.include vco.spice
.include capacitor_bank.spice
.include tank_buffer.spice
.include prescaler.spice
.include stop_latch.spice

.subckt tx_core tank_p tank_n vco_tail nbias bias_en run free_run
+ cap0 cap1 cap2 cap3 cap4 cap5 last ck2 tail_en drive_en done vdda vddd vss

xvco       tank_p tank_n vco_tail shunt_g tail_en vdda vddd vss  vco
xbank      tank_p tank_n cap0 cap1 cap2 cap3 cap4 cap5 vddd vss  capacitor_bank
xbuffer    tank_p tank_n nbias tail_en clk_stop clk_pre vddd vss  tank_buffer
xprescaler clk_pre run ck2 ck2_b vddd vss  prescaler
xstop      clk_stop last ck2_b run bias_en free_run nbias shunt_g tail_en
+          drive_en done vddd vss  stop_latch

* tank pad
* Fixed tank capacitance is brought to its budget with a MIM across the
* tank, so the code-0 frequency lands at its planned value.
xpad       tank_p    tank_n    cap_cmim  w=8.2u l=8.2u

* estimated wire loads
xwire_tp   tank_p    vss       cparasitic  c=15f
xwire_tn   tank_n    vss       cparasitic  c=15f
xwire_sg   shunt_g   vss       cparasitic  c=20f
xwire_cs   clk_stop  vss       cparasitic  c=4f
xwire_cp   clk_pre   vss       cparasitic  c=3f
xwire_ck2  ck2       vss       cparasitic  c=3f
xwire_ck2b ck2_b     vss       cparasitic  c=3f
xwire_te   tail_en   vss       cparasitic  c=10f
.ends tx_core
