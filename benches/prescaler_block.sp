lucid-burst prescaler block testbench
* ----------------------------------------------------------------------------
* prescaler_block.sp   prescaler behind the tank buffer, counter load
* ----------------------------------------------------------------------------

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.param vdd=1.2 vddd=1.2

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../cells/tank_buffer.spice
.include ../cells/prescaler.spice
.include ../cells/counter.spice

.option method=gear reltol=1e-4

* ----------------------------------------------------------------------------
* Timing
* ----------------------------------------------------------------------------
* The tank starts at t_start heading for a trough, as after the kick, so the
* first rising crossing comes half a period later. run rises in between and
* the prescaler clock rests low until then.
.param freq=5.2e9 amp=0.25
.param t_start=0.5n
.csparam t_start={t_start}
.csparam vdd_logic={vddd}

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------
vsupply_d  vddd   0     {vddd}
ibias      vddd   nbias 100u
xbias_n    nbias  nbias 0 0 sg13_lv_nmos w=2u l=0.5u

* ----------------------------------------------------------------------------
* Tank
* ----------------------------------------------------------------------------
vtank_p    tank_p 0 dc {vdd} sin({vdd} {amp} {freq} {t_start} 0 180)
vtank_n    tank_n 0 dc {vdd} sin({vdd} {amp} {freq} {t_start} 0 0)

* ----------------------------------------------------------------------------
* Controls through kit cells
* ----------------------------------------------------------------------------
vrun_in    run_in   0 pwl(0 {vddd} {t_start} {vddd} {t_start+20p} 0)
xrun       run      run_in vddd 0 sg13g2_inv_1
xenable    enable   vddd 0 sg13g2_tiehi
xfree_run  free_run vddd 0 sg13g2_tielo
xcode0     n_code0  vddd 0 sg13g2_tiehi
xcode1     n_code1  vddd 0 sg13g2_tiehi
xcode2     n_code2  vddd 0 sg13g2_tiehi

* ----------------------------------------------------------------------------
* Blocks and loads
* ----------------------------------------------------------------------------
xbuffer    tank_p tank_n nbias enable clk_stop clk_pre vddd 0 tank_buffer
xpre       clk_pre run ck2 ck2_b vddd 0 prescaler
xcount     ck2 run free_run n_code0 n_code1 n_code2 last div_out vddd 0 counter

* stop latch clock input and wire
xstop_load clk_stop 0 cparasitic c=20f

* stop latch ck2_b input and wire
xsense_p   sense_out ck2_b vddd vddd sg13_lv_pmos w=2u l=0.13u
xsense_n   sense_out ck2_b 0    0    sg13_lv_nmos w=2u l=0.13u
xck2b_wire ck2_b 0 cparasitic c=3f

* test pin
cpin       div_out 0 1p

.control
set num_threads=1
set noaskquit

* 32 clock edges after release, three carrier frequencies
* Vectors are set again after each run, which starts a plot of its own.
* Crossings are found with vector operations, so a missing edge gives a
* failing figure and never a failed measure.
foreach f 3.0e9 5.2e9 5.5e9
  alterparam freq=$f
  reset
  save clk_pre ck2 ck2_b last run
  let t_stop = t_start + 37/$f
  tran 1p $&t_stop 0 2p

  let pairs = 16
  let period = 1/$f
  let half = vdd_logic/2
  let tag = $f/1e6
  set freq_tag = "$&tag"

  * crossing times, 1 s added where a sample is no crossing
  let n_all = length(time)
  let t_now = time[1,n_all-1]
  let up = v(clk_pre) gt half
  let clk_rise = (up[1,n_all-1] - up[0,n_all-2]) gt 0.5
  let clk_at = t_now + 1 - clk_rise
  let up = v(ck2) gt half
  let ck2_rise = (up[1,n_all-1] - up[0,n_all-2]) gt 0.5
  let ck2_fall = (up[0,n_all-2] - up[1,n_all-1]) gt 0.5
  let rise_at = t_now + 1 - ck2_rise
  let fall_at = t_now + 1 - ck2_fall
  let up = v(ck2_b) gt half
  let b_rise_at = t_now + 1 - ((up[1,n_all-1] - up[0,n_all-2]) gt 0.5)
  let b_fall_at = t_now + 1 - ((up[0,n_all-2] - up[1,n_all-1]) gt 0.5)
  let up = v(last) gt half
  let last_at = t_now + 1 - ((up[1,n_all-1] - up[0,n_all-2]) gt 0.5)

  * clock edges after release
  let t_clk = vector(2*pairs + 2)
  let t_prev = 0
  let k = 0
  while k < 2*pairs + 2
    let t_clk[k] = vecmin(clk_at + (clk_at le t_prev))
    let t_prev = t_clk[k]
    let k = k + 1
  end

  * rising edges in the window
  * ck2 is counted up to 1.9 periods past the last clock edge, so a late
  * edge still counts and the next rise, two periods on, does not.
  let t_first = t_clk[0] - period/2
  let t_clk_end = t_clk[2*pairs - 1] + period/2
  let t_ck2_end = t_clk[2*pairs - 1] + 1.9*period
  let in_ck2 = (t_now gt t_first)*(t_now lt t_ck2_end)
  let in_clk = (t_now gt t_first)*(t_now lt t_clk_end)
  let ck2_edges = mean(ck2_rise*in_ck2)*(n_all - 1)
  let clk_edges = mean(clk_rise*in_clk)*(n_all - 1)
  let ck2_edges_expected = floor(clk_edges/2 + 0.01)

  * levels and delays, worst over the window
  * A delay with no edge within two periods counts as two periods.
  let high_worst = vdd_logic
  let low_worst = 0
  let delay_fall = 0
  let delay_rise = 0
  let delay_b = 0
  let j = 0
  while j < pairs
    let t_odd = t_clk[2*j]
    let t_even = t_clk[2*j + 1]
    let in_low = (time ge t_odd)*(time le t_clk[2*j + 2])
    let in_high = (time ge t_even)*(time le t_clk[2*j + 3])
    let level_low = vecmin(v(ck2)*in_low + 10*(1 - in_low))
    let level_high = vecmax(v(ck2)*in_high - 10*(1 - in_high))
    let d_fall = vecmin(fall_at + (fall_at lt t_odd)) - t_odd
    let d_rise = vecmin(rise_at + (rise_at lt t_even)) - t_even
    let d_b_rise = vecmin(b_rise_at + (b_rise_at lt t_odd)) - t_odd
    let d_b_fall = vecmin(b_fall_at + (b_fall_at lt t_even)) - t_even
    if level_low > low_worst
      let low_worst = level_low
    end
    if level_high < high_worst
      let high_worst = level_high
    end
    if d_fall > delay_fall
      let delay_fall = d_fall
    end
    if d_rise > delay_rise
      let delay_rise = d_rise
    end
    if d_b_rise > delay_b
      let delay_b = d_b_rise
    end
    if d_b_fall > delay_b
      let delay_b = d_b_fall
    end
    let j = j + 1
  end
  if delay_fall > 2*period
    let delay_fall = 2*period
  end
  if delay_rise > 2*period
    let delay_rise = 2*period
  end
  if delay_b > 2*period
    let delay_b = 2*period
  end

  * zero decode after the seventh ck2 rise
  * last is looked for from the sixth rise on, so an early rise reads
  * negative. A missing edge reads 1 us.
  let t_prev = 0
  let k = 0
  while k < 7
    let t_sixth = t_prev
    let t_prev = vecmin(rise_at + (rise_at le t_prev))
    let k = k + 1
  end
  let t_seventh = t_prev
  let t_last = vecmin(last_at + (last_at lt t_sixth))
  if t_last > t_stop
    let t_last = t_seventh + 1e-6
  end
  if t_seventh > t_stop
    let t_last = t_seventh + 1e-6
  end

  let fall_ps = delay_fall*1e12
  let rise_ps = delay_rise*1e12
  let ck2_b_ps = delay_b*1e12
  let last_ps = (t_last - t_seventh)*1e12
  echo "ck2_edges_{$freq_tag}mhz = $&ck2_edges"
  echo "ck2_edges_expected_{$freq_tag}mhz = $&ck2_edges_expected"
  echo "ck2_high_v_{$freq_tag}mhz = $&high_worst"
  echo "ck2_low_v_{$freq_tag}mhz = $&low_worst"
  echo "clk_to_ck2_fall_ps_{$freq_tag}mhz = $&fall_ps"
  echo "clk_to_ck2_rise_ps_{$freq_tag}mhz = $&rise_ps"
  echo "clk_to_ck2_b_ps_{$freq_tag}mhz = $&ck2_b_ps"
  echo "last_delay_ps_{$freq_tag}mhz = $&last_ps"
end
.endc

.end
