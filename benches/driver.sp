driver: peak differential antenna swing from a tank-like source, and driver currents
* ----------------------------------------------------------------------------
* driver.sp   antenna swing at 0.5 and 0.8 V, 3.5 and 4.5 GHz
* ----------------------------------------------------------------------------
.include $ROOT/benches/stimulus.spice

* ----------------------------------------------------------------------------
* Timing of one pulse
* ----------------------------------------------------------------------------
* bias_en and pre_en rise one 80 MHz clock before out_en, which stays high
* for the 4.1 ns of an N = 16 burst at 4 GHz.
.param amp = 0.5
.param freq = 3.5e9
.param edge = 50p
.param t_bias = 1n
.param t_run = 13.5n
.param burst = 4.1n
.param source = 50

vdda       vdda      0         {vdd}
vdda_bias  vdda_bias 0         {vdd}
vddd       vddd      0         {vddd}

vbias_i    bias_i    0         pwl(0 0 {t_bias} 0 {t_bias+edge} {vddd})
vrun_i     run_i     0         pwl(0 0 {t_run} 0 {t_run+edge} {vddd} {t_run+burst} {vddd}
+                                  {t_run+burst+edge} 0)
vlow_i     low_i     0         0

xd_bias    bias_i    bias_en   vddd 0  bench_drive
xd_run     run_i     out_en    vddd 0  bench_drive
xd_ib0     low_i     ib0       vddd 0  bench_drive
xd_ib1     low_i     ib1       vddd 0  bench_drive

* ----------------------------------------------------------------------------
* Tank-like source
* ----------------------------------------------------------------------------
* A sine about vdda on each side, through the source resistance, running
* through the whole record like a free-running tank.
vtank_p    source_p  0         sin({vdd} {amp/2} {freq} 0 0 0)
vtank_n    source_n  0         sin({vdd} {amp/2} {freq} 0 0 180)
rsource_p  source_p  tank_p    {source}
rsource_n  source_n  tank_n    {source}

* ----------------------------------------------------------------------------
* Blocks and loads
* ----------------------------------------------------------------------------
xdac       bias_en ib0 ib1 vco_tail nbias vdda_bias vddd 0  bias_dac
xdriver    tank_p tank_n ant_p ant_n nbias bias_en out_en vdda 0  driver
xant       ant_p ant_n 0  bench_antenna
xwire_nb   nbias     0         cparasitic  c=30f
xwire_ap   ant_p     0         cparasitic  c=20f
xwire_an   ant_n     0         cparasitic  c=20f

* VCO tail and tank buffer mirrors stand in as their gate area on nbias
xtail_load vdda_bias vddd      vco_tail 0  sg13_lv_nmos w=24u l=0.13u ng=4
xbuf_load  buf_d     nbias     0    0  sg13_lv_nmos w=30u l=0.5u  ng=6
vbuf_d     vdda_bias buf_d     0

.save v(ant_p) v(ant_n) i(vdda) v(out_en) v(bias_en)
.control
set num_threads=1
option reltol=1e-4 method=gear

let swing = vector(4)*0
let index = 0
foreach level 0.5 0.8
  foreach carrier 3.5e9 4.5e9
    alterparam amp = $level
    alterparam freq = $carrier
    reset
    tran 2p 19n 0 2p
    let from = 13.5n + 1n
    let to = 13.5n + 4.1n
    let differential = abs(v(ant_p) - v(ant_n))
    meas tran peak max differential from=$&from to=$&to
    let swing[index] = peak*1e3
    let index = index + 1
  end
end

* currents, from the last run
meas tran i_pre avg i(vdda) from=12n to=13.4n
meas tran i_burst avg i(vdda) from=15n to=17.5n
meas tran i_off avg i(vdda) from=0.2n to=0.9n
let pre_ma = -i_pre*1e3
let tail_ma = -(i_burst - i_pre)*1e3
let off_ua = -i_off*1e6

let swing_mv_0v5_3g5 = swing[0]
let swing_mv_0v5_4g5 = swing[1]
let swing_mv_0v8_3g5 = swing[2]
let swing_mv_0v8_4g5 = swing[3]
* spread against the typical figures of this bench
let typical_0v5 = 264.5
let typical_0v8 = 307.4
let swing_mv = vecmin(swing)
let swing_mv_0v5 = min(swing[0], swing[1])
let swing_mv_0v8 = min(swing[2], swing[3])
let spread_pct_0v5 = 100*(swing_mv_0v5/typical_0v5 - 1)
let spread_pct_0v8 = 100*(swing_mv_0v8/typical_0v8 - 1)
print swing_mv_0v5_3g5 swing_mv_0v5_4g5 swing_mv_0v8_3g5 swing_mv_0v8_4g5
print swing_mv swing_mv_0v5 swing_mv_0v8
print spread_pct_0v5 spread_pct_0v8
print pre_ma tail_ma off_ua
.endc
.end
