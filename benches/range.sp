range: free-running carrier at cap codes 0 and 63
* ----------------------------------------------------------------------------
* range.sp   free-running carrier at the bank's end codes
* ----------------------------------------------------------------------------
.include $ROOT/benches/stimulus.spice
.include $ROOT/cells/lucid_burst.spice
.include $ROOT/cells/tank_inductor.spice

.param code_level = 0
.param edge = 50p

vdda       vdda      0         {vdd}
vddd       vddd      0         {vddd}

* free-run: bias at 1 ns, release at 5 ns, N = 16 on div_out
vbias_i    bias_i    0         pwl(0 0 1n 0 {1n+edge} {vddd})
vrun_i     run_i     0         pwl(0 0 5n 0 {5n+edge} {vddd})
vfree_i    free_i    0         {vddd}
vcap_i     cap_i     0         {code_level*vddd}
vn_i       n_i       0         {vddd}
vib0_i     ib0_i     0         0
vib1_i     ib1_i     0         {vddd}

xd_bias    bias_i    bias_en   vddd 0  bench_drive
xd_run     run_i     run       vddd 0  bench_drive
xd_free    free_i    free_run  vddd 0  bench_drive
xd_cap     cap_i     cap       vddd 0  bench_drive
xd_n       n_i       n_code    vddd 0  bench_drive
xd_ib0     ib0_i     ib0       vddd 0  bench_drive
xd_ib1     ib1_i     ib1       vddd 0  bench_drive

xdut       bias_en run free_run cap cap cap cap cap cap ib0 ib1
+          n_code n_code n_code ant_p ant_n done div_out vdda vddd 0  lucid_burst
xant       ant_p ant_n 0  bench_antenna
cdiv       div_out   0         1p

.save v(run) v(xdut.tank_p) v(xdut.tank_n) v(div_out)
.control
set num_threads=1
option reltol=1e-4
set wr_singlescale
set wr_vecnames
option numdgt=12

* The 4 ps step limit keeps the integration's phase error under about 0.1%
* of the carrier. A 10 ps limit read the carrier 0.7% low at code 0.

* code 0
alterparam code_level = 0
reset
tran 1p 19.5n 0 4p
wrdata range_code0.txt v(run) v(xdut.tank_p) v(xdut.tank_n) v(div_out)

* code 63
alterparam code_level = 1
reset
tran 1p 19.5n 0 4p
wrdata range_code63.txt v(run) v(xdut.tank_p) v(xdut.tank_n) v(div_out)
.endc
.end
