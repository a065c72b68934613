counter: free-run division, last timing and preset after a wrap, n_code 1 to 7
* ----------------------------------------------------------------------------
* counter.sp   counter behind the real tank buffer and prescaler
* ----------------------------------------------------------------------------
.include $ROOT/benches/stimulus.spice
.include $ROOT/cells/tank_buffer.spice
.include $ROOT/cells/prescaler.spice

* ----------------------------------------------------------------------------
* Schedule
* ----------------------------------------------------------------------------
* Each run has three segments, each released 100 ps after run is asserted
* at its input: free-run, a burst whose stop is missed so the count wraps,
* and a burst after it. The tank is shunted while run is low, so the
* carrier is gated to whole periods of its own segment.
.param freq   = 2.8e9
.param code   = 1
.param amp    = 0.25
.param period = {1/freq}
.param count  = {2*(code + 1)}
.param lead   = 100p
.param rest   = 1.5n
.param t1     = 0.6n
.param t1e    = {t1 + (2*count + 8)*period}
.param t2     = {t1e + rest}
.param t2e    = {t2 + (count + 17)*period}
.param t3     = {t2e + rest}
.param t3e    = {t3 + (count + 1)*period}
.param bit0   = {code - 2*floor(code/2)}
.param bit1   = {floor(code/2) - 2*floor(code/4)}
.param bit2   = {floor(code/4)}
.param edge   = 30p
.csparam vdd_logic = {vddd}

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------
vdda       vdda      0         {vdd}
vddd       vddd      0         {vddd}
ibias      vddd      nbias     100u
xdiode     nbias     nbias     0         0     sg13_lv_nmos  w=2u l=0.5u

* ----------------------------------------------------------------------------
* Tank, 25 ohm a side around vdda
* ----------------------------------------------------------------------------
bsource_p  source_p  0  v = vdd + amp*sin(2*pi*freq*(time - t1))*(time >= t1)*(time < t1e)
+                           + amp*sin(2*pi*freq*(time - t2))*(time >= t2)*(time < t2e)
+                           + amp*sin(2*pi*freq*(time - t3))*(time >= t3)*(time < t3e)
bsource_n  source_n  0  v = 2*vdd - v(source_p)
rsource_p  source_p  tank_p    25
rsource_n  source_n  tank_n    25

* ----------------------------------------------------------------------------
* Controls
* ----------------------------------------------------------------------------
vrun_i     run_i     0  pwl(0 0 {t1-lead} 0 {t1-lead+edge} {vddd} {t1e} {vddd} {t1e+edge} 0
+                           {t2-lead} 0 {t2-lead+edge} {vddd} {t2e} {vddd} {t2e+edge} 0
+                           {t3-lead} 0 {t3-lead+edge} {vddd} {t3e} {vddd} {t3e+edge} 0)
vfree_i    free_i    0  pwl(0 {vddd} {t1e+1n} {vddd} {t1e+1n+edge} 0)
vbias_i    bias_i    0  {vddd}
vn0_i      n0_i      0  {vddd*bit0}
vn1_i      n1_i      0  {vddd*bit1}
vn2_i      n2_i      0  {vddd*bit2}

xd_run     run_i     run       vddd 0  bench_drive
xd_free    free_i    free_run  vddd 0  bench_drive
xd_enable  bias_i    enable    vddd 0  bench_drive
xd_n0      n0_i      n_code0   vddd 0  bench_drive
xd_n1      n1_i      n_code1   vddd 0  bench_drive
xd_n2      n2_i      n_code2   vddd 0  bench_drive

* ----------------------------------------------------------------------------
* Blocks
* ----------------------------------------------------------------------------
* The buffer stays enabled after the stop would fire, so every burst here
* is one whose stop was missed. The stop latch is its input gates alone.
xbuffer    tank_p tank_n nbias enable clk_stop clk_pre vddd 0  tank_buffer
xprescaler clk_pre run ck2 ck2_b vddd 0  prescaler
xcount     ck2 run free_run n_code0 n_code1 n_code2 last div_out vddd 0  counter

* stop latch inputs, its gates on last, ck2_b and clk_stop
xlatch_lp  last_g    last      vddd      vddd  sg13_lv_pmos  w=2u   l=0.13u
xlatch_ln  last_g    last      0         0     sg13_lv_nmos  w=4u   l=0.13u
xlatch_bp  phase_g   ck2_b     vddd      vddd  sg13_lv_pmos  w=2u   l=0.13u
xlatch_bn  phase_g   ck2_b     0         0     sg13_lv_nmos  w=4u   l=0.13u
xlatch_cp  clock_g   clk_stop  vddd      vddd  sg13_lv_pmos  w=5u   l=0.13u
xlatch_cn  clock_g   clk_stop  0         0     sg13_lv_nmos  w=27u  l=0.13u ng=4

* wire and pin loads
xwire_cs   clk_stop  0  cparasitic  c=4f
xwire_cp   clk_pre   0  cparasitic  c=3f
xwire_ck2  ck2       0  cparasitic  c=11f
xwire_ck2b ck2_b     0  cparasitic  c=3f
xwire_last last      0  cparasitic  c=8f
cpin       div_out   0  1p

.control
set num_threads=1
option method=gear reltol=1e-4
set wr_singlescale
set wr_vecnames
option numdgt=8

* three carriers and every legal n_code
* The top carrier is 1.1 times the corner's code-0 frequency, and 3.5 GHz
* is the lowest trim target.
let f_top = 5.5e9
if vdd_logic < 1.1
  let f_top = 5.35e9
end
let carriers = vector(3)
let carriers[0] = 2.8e9
let carriers[1] = 3.5e9
let carriers[2] = f_top

let i = 0
while i < 3
  let f_now = carriers[i]
  let code_now = 1
  while code_now < 8
    alterparam freq = $&f_now
    alterparam code = $&code_now
    reset
    save v(tank_p) v(tank_n) v(run) v(clk_stop) v(ck2) v(last) v(div_out) v(xcount.q0) v(xcount.q1) v(xcount.q2) v(xcount.wrap)
    let period = 1/f_now
    let count = 2*(code_now + 1)
    let t_stop = 0.6n + 3n + (4*count + 26)*period + 0.2n
    let t_step = period/12
    tran $&t_step $&t_stop
    let tag = f_now/1e6
    set file = "counter_{$&code_now}_{$&tag}.txt"
    wrdata $file v(tank_p) v(tank_n) v(run) v(clk_stop) v(ck2) v(last) v(div_out) v(xcount.q0) v(xcount.q1) v(xcount.q2) v(xcount.wrap)
    let code_now = code_now + 1
  end
  let i = i + 1
end
.endc
.end
