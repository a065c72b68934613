core_range: free-running carrier of the drawn core at cap code 0
* ----------------------------------------------------------------------------
* core_range.sp   drawn core alone, code-0 carrier
* ----------------------------------------------------------------------------
.include $ROOT/benches/stimulus.spice
.include $ROOT/cells/tank_inductor.spice
.include $ROOT/cells/driver.spice

.param edge = 50p

vdda       vdda      0         {vdd}
vddd       vddd      0         {vddd}

* controls: bias at 0.5 ns, release at 2 ns, free-run, code 0
vbias_i    bias_i    0         pwl(0 0 0.5n 0 {0.5n+edge} {vddd})
vrun_i     run_i     0         pwl(0 0 2n 0 {2n+edge} {vddd})
vfree_i    free_i    0         {vddd}
vlow_i     low_i     0         0

xd_bias    bias_i    bias_en   vddd 0  bench_drive
xd_run     run_i     run       vddd 0  bench_drive
xd_free    free_i    free_run  vddd 0  bench_drive
xd_cap     low_i     cap       vddd 0  bench_drive
xd_last    low_i     last      vddd 0  bench_drive

* bias, 100 uA per 2u/0.5u unit as the DAC gives it
* The tail takes 22.6 units, the DAC's setting in the range bench.
iref       vdda      nbias     200u
xref       nbias     nbias     0     0  sg13_lv_nmos w=4u    l=0.5u  ng=2
xtail      vco_tail  nbias     0     0  sg13_lv_nmos w=45.2u l=0.5u  ng=24

* core with its tank inductor, driver and counter clock load
xdut       tank_p tank_n vco_tail nbias bias_en run free_run
+          cap cap cap cap cap cap last ck2 tail_en drive_en done
+          vdda vddd 0  tx_core
xinductor  tank_p tank_n vdda 0  tank_inductor
xdriver    tank_p tank_n ant_p ant_n nbias tail_en drive_en vdda 0  driver
xant       ant_p ant_n 0  bench_antenna
cck2       ck2       0         26f

.save v(tank_p) v(tank_n)
.control
set num_threads=1
option reltol=1e-4
tran 2p 9n 0 10p
let swing = v(tank_p) - v(tank_n)
meas tran first when swing=0 rise=1 from=5n
meas tran last when swing=0 rise=11 from=5n
let f_code0_ghz = 10 / (last - first) / 1e9
echo "f_code0_ghz = $&f_code0_ghz"
.endc
.end
