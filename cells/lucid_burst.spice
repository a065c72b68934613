* ----------------------------------------------------------------------------
* lucid_burst.spice   burst transmitter macro, top level
* ----------------------------------------------------------------------------
* The leaf blocks (tx_core, counter, bias_dac, driver) are supplied beside
* this file by the testbench or by signoff, so they are not included here.

.subckt lucid_burst bias_en run free_run cap0 cap1 cap2 cap3 cap4 cap5
+ ibias0 ibias1 n_code0 n_code1 n_code2 ant_p ant_n done div_out vdda vddd vss

xcore      tank_p tank_n vco_tail nbias bias_en run free_run
+          cap0 cap1 cap2 cap3 cap4 cap5 last ck2 tail_en drive_en done
+          vdda vddd vss  tx_core
xcounter   ck2 run free_run n_code0 n_code1 n_code2 last div_out vddd vss  counter
xbias      bias_en ibias0 ibias1 vco_tail nbias vdda vddd vss  bias_dac
xdriver    tank_p tank_n ant_p ant_n nbias tail_en drive_en vdda vss  driver
xinductor  tank_p tank_n vdda vss  tank_inductor

* estimated wire loads between blocks
xwire_ck2  ck2       vss       cparasitic  c=8f
xwire_last last      vss       cparasitic  c=8f
xwire_tail vco_tail  vss       cparasitic  c=15f
xwire_nb   nbias     vss       cparasitic  c=30f
xwire_den  drive_en  vss       cparasitic  c=10f
xwire_ap   ant_p     vss       cparasitic  c=20f
xwire_an   ant_n     vss       cparasitic  c=20f
.ends lucid_burst
