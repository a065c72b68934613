* ----------------------------------------------------------------------------
* whole_circuit.spice   sequencer, macro and antenna as one testbench block
* ----------------------------------------------------------------------------

.subckt whole_circuit clk_i rst_i req_i free_i n0_i n1_i n2_i c0_i c1_i c2_i c3_i c4_i c5_i
+ ib0_i ib1_i
+ ant_p ant_n run done error busy div_out vdda vddd vss

* inputs through kit inverters
xd_clk     clk_i     clk       vddd vss  bench_drive
xd_rst     rst_i     rst_n     vddd vss  bench_drive
xd_req     req_i     tx_req    vddd vss  bench_drive
xd_free    free_i    test_free vddd vss  bench_drive
xd_n0      n0_i      n_req0    vddd vss  bench_drive
xd_n1      n1_i      n_req1    vddd vss  bench_drive
xd_n2      n2_i      n_req2    vddd vss  bench_drive
xd_c0      c0_i      cap_req0  vddd vss  bench_drive
xd_c1      c1_i      cap_req1  vddd vss  bench_drive
xd_c2      c2_i      cap_req2  vddd vss  bench_drive
xd_c3      c3_i      cap_req3  vddd vss  bench_drive
xd_c4      c4_i      cap_req4  vddd vss  bench_drive
xd_c5      c5_i      cap_req5  vddd vss  bench_drive
xd_ib0     ib0_i     ib_req0   vddd vss  bench_drive
xd_ib1     ib1_i     ib_req1   vddd vss  bench_drive

* sequencer as kit standard cells
xseq       clk rst_n tx_req test_free done n_req0 n_req1 n_req2
+          cap_req0 cap_req1 cap_req2 cap_req3 cap_req4 cap_req5 ib_req0 ib_req1
+          bias_en run free_run n_code0 n_code1 n_code2 cap0 cap1 cap2 cap3 cap4 cap5
+          ibias0 ibias1 error busy vddd vss  sequencer

* macro
xmacro     bias_en run free_run cap0 cap1 cap2 cap3 cap4 cap5 ibias0 ibias1
+          n_code0 n_code1 n_code2 ant_p ant_n done div_out vdda vddd vss  lucid_burst

* wires between sequencer and macro
xwire_be   bias_en   vss       cparasitic  c=10f
xwire_run  run       vss       cparasitic  c=10f
xwire_done done      vss       cparasitic  c=10f
.ends whole_circuit
