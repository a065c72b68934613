burst: cycle count, stop delay, ring-down and bank settling at N = 16, 8, 4 and cap 0, 63
* ----------------------------------------------------------------------------
* burst.sp   cycle count, stop delay, ring-down and settling
* ----------------------------------------------------------------------------
.include $ROOT/benches/stimulus.spice
.include $ROOT/cells/lucid_burst.spice
.include $ROOT/cells/tank_inductor.spice

* ----------------------------------------------------------------------------
* Schedule: seven 12 ns slots, bias at +0.5 ns, release at +5.5 ns, off at +11.5 ns
* ----------------------------------------------------------------------------
.param slot = 12n
.param tb = 0.5n
.param tr = 5.5n
.param toff = 11.5n
.param edge = 50p
.param ibias_code = 2

vdda       vdda      0         {vdd}
vddd       vddd      0         {vddd}

* bias_en and run, one pulse a slot
vbias_i    bias_i    0         pulse(0 {vddd} {tb} {edge} {edge} {toff-tb} {slot})
vrun_i     run_i     0         pulse(0 {vddd} {tr} {edge} {edge} {toff-tr} {slot})

* codes: slots 1 to 3 at cap 0, 4 to 6 at cap 63, 7 at cap 0; N = 16, 8, 4,
* 16, 8, 4, 8. The bank changes at the bias edge of slots 4 and 7, one 5 ns
* clock before their release.
vcap_i     cap_i     0         pwl(0 0 {3*slot+tb} 0 {3*slot+tb+edge} {vddd} {6*slot+tb} {vddd} {6*slot+tb+edge} 0)
vn0_i      n0_i      0         {vddd}
vn1_i      n1_i      0         pwl(0 {vddd} {2*slot} {vddd} {2*slot+edge} 0 {3*slot} 0 {3*slot+edge} {vddd} {5*slot} {vddd} {5*slot+edge} 0 {6*slot} 0 {6*slot+edge} {vddd})
vn2_i      n2_i      0         pwl(0 {vddd} {1*slot} {vddd} {1*slot+edge} 0 {3*slot} 0 {3*slot+edge} {vddd} {4*slot} {vddd} {4*slot+edge} 0)
vfree_i    free_i    0         0
vib0_i     ib0_i     0         {(ibias_code - 2*floor(ibias_code/2))*vddd}
vib1_i     ib1_i     0         {floor(ibias_code/2)*vddd}

xd_bias    bias_i    bias_en   vddd 0  bench_drive
xd_run     run_i     run       vddd 0  bench_drive
xd_free    free_i    free_run  vddd 0  bench_drive
xd_cap     cap_i     cap       vddd 0  bench_drive
xd_n0      n0_i      n0        vddd 0  bench_drive
xd_n1      n1_i      n1        vddd 0  bench_drive
xd_n2      n2_i      n2        vddd 0  bench_drive
xd_ib0     ib0_i     ib0       vddd 0  bench_drive
xd_ib1     ib1_i     ib1       vddd 0  bench_drive

xdut       bias_en run free_run cap cap cap cap cap cap ib0 ib1 n0 n1 n2
+          ant_p ant_n done div_out vdda vddd 0  lucid_burst
xant       ant_p ant_n 0  bench_antenna
cdiv       div_out   0         1p

.save v(run) v(xdut.tank_p) v(xdut.tank_n) v(ant_p) v(ant_n) v(xdut.xcore.shunt_g) v(xdut.last)
+ v(xdut.xcore.xstop_armed) v(xdut.xcore.clk_stop)
.control
set num_threads=1
option reltol=1e-4
tran 2p 85n 0 50p
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata burst.txt v(run) v(xdut.tank_p) v(xdut.tank_n) v(ant_p) v(ant_n) v(xdut.xcore.shunt_g) v(xdut.last) v(xdut.xcore.xstop_armed) v(xdut.xcore.clk_stop)
.endc
.end
