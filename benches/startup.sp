startup: release to 80% of the settled tank amplitude, cap 0 and 63
* ----------------------------------------------------------------------------
* startup.sp   oscillation start-up after release
* ----------------------------------------------------------------------------
.include $ROOT/benches/stimulus.spice
.include $ROOT/cells/lucid_burst.spice
.include $ROOT/cells/tank_inductor.spice

.param slot = 29n
.param edge = 50p

vdda       vdda      0         {vdd}
vddd       vddd      0         {vddd}

* Two free-running slots, cap 0 then cap 63. Each runs 22 ns after its
* release, so the last half of the record gives the settled amplitude.
vbias_i    bias_i    0         pulse(0 {vddd} 1n {edge} {edge} 27n {slot})
vrun_i     run_i     0         pulse(0 {vddd} 6n {edge} {edge} 22n {slot})
vcap_i     cap_i     0         pwl(0 0 {slot-0.5n} 0 {slot-0.5n+edge} {vddd})
vfree_i    free_i    0         {vddd}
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

.save v(run) v(xdut.tank_p) v(xdut.tank_n)
.control
set num_threads=1
option reltol=1e-4
tran 2p 58n 0 20p
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata startup.txt v(run) v(xdut.tank_p) v(xdut.tank_n)
.endc
.end
