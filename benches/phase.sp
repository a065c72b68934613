phase: start phase of five N = 4 bursts at 4.0 GHz
* ----------------------------------------------------------------------------
* phase.sp   pulse-to-pulse start phase
* ----------------------------------------------------------------------------
.include $ROOT/benches/stimulus.spice
.include $ROOT/cells/lucid_burst.spice
.include $ROOT/cells/tank_inductor.spice

.param slot = 10n
.param edge = 50p

vdda       vdda      0         {vdd} ac 1
vddd       vddd      0         {vddd}

* five slots at cap code 19, N = 4. Only the first crossing after each
* release is measured, so short bursts serve.
* dc values set the tank's noise point: bias on and the tank shunted
vbias_i    bias_i    0         dc {vddd} pulse(0 {vddd} 1n {edge} {edge} 7n {slot})
vrun_i     run_i     0         pulse(0 {vddd} 6n {edge} {edge} 2n {slot})
vfree_i    free_i    0         0
vn_on_i    n_on_i    0         {vddd}
vn_off_i   n_off_i   0         0
vc_on_i    c_on_i    0         {vddd}
vc_off_i   c_off_i   0         0
vib0_i     ib0_i     0         0
vib1_i     ib1_i     0         {vddd}

xd_bias    bias_i    bias_en   vddd 0  bench_drive
xd_run     run_i     run       vddd 0  bench_drive
xd_free    free_i    free_run  vddd 0  bench_drive
xd_n_on    n_on_i    n_on      vddd 0  bench_drive
xd_n_off   n_off_i   n_off     vddd 0  bench_drive
xd_c_on    c_on_i    c_on      vddd 0  bench_drive
xd_c_off   c_off_i   c_off     vddd 0  bench_drive
xd_ib0     ib0_i     ib0       vddd 0  bench_drive
xd_ib1     ib1_i     ib1       vddd 0  bench_drive

xdut       bias_en run free_run c_on c_on c_off c_off c_on c_off ib0 ib1
+          n_on n_off n_off ant_p ant_n done div_out vdda vddd 0  lucid_burst
xant       ant_p ant_n 0  bench_antenna
cdiv       div_out   0         1p

.save v(run) v(xdut.tank_p) v(xdut.tank_n) v(xdut.xcore.shunt_g)
.control
set num_threads=1
option reltol=1e-4
tran 2p 50n 0 20p
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata phase.txt v(run) v(xdut.tank_p) v(xdut.tank_n) v(xdut.xcore.shunt_g)

* Tank noise just before release. The .save list holds no noise vectors,
* so everything is saved for this analysis.
save all
noise v(xdut.tank_p, xdut.tank_n) vdda dec 20 100meg 100g
setplot noise2
print onoise_total > noise.txt
.endc
.end
