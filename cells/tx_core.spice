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

.ends tx_core
