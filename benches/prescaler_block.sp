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
foreach f 3.0e9 5.2e9 5.5e9
  alterparam freq=$f
  reset
  save clk_pre ck2 ck2_b last run
  let t_stop = t_start + 35/$f
  tran 1p $&t_stop 0 2p

  let pairs = 16
  let period = 1/$f
  let half = vdd_logic/2
  let tag = $f/1e6
  set freq_tag = "$&tag"

  * clock edges after release
  let t_clk = vector(2*pairs + 2)
  let k = 0
  while k < 2*pairs + 2
    let edge = k + 1
    let t_edge = 0
    meas tran t_edge when v(clk_pre)=$&half rise=$&edge
    let t_clk[k] = t_edge
    let k = k + 1
  end

  * rising mid-rail crossings in the window
  let t_first = t_clk[0] - period/2
  let t_clk_end = t_clk[2*pairs - 1] + period/2
  let t_ck2_end = t_clk[2*pairs - 1] + period
  let n_all = length(time)
  let t_now = time[1,n_all-1]
  let ck2_up = v(ck2) gt half
  let ck2_rise = (ck2_up[1,n_all-1] - ck2_up[0,n_all-2]) gt 0.5
  let clk_up = v(clk_pre) gt half
  let clk_rise = (clk_up[1,n_all-1] - clk_up[0,n_all-2]) gt 0.5
  let in_ck2 = (t_now gt t_first)*(t_now lt t_ck2_end)
  let in_clk = (t_now gt t_first)*(t_now lt t_clk_end)
  let ck2_edges = mean(ck2_rise*in_ck2)*(n_all - 1)
  let clk_edges = mean(clk_rise*in_clk)*(n_all - 1)
  let ck2_edges_expected = floor(clk_edges/2 + 0.01)

  * levels and delays, worst over the window
  * A delay that finds no edge stays at the window length and so fails.
  let high_worst = vdd_logic
  let low_worst = 0
  let delay_fall = 0
  let delay_rise = 0
  let delay_b = 0
  let j = 0
  while j < pairs
    let t_odd = t_clk[2*j]
    let t_even = t_clk[2*j + 1]
    let t_odd_next = t_clk[2*j + 2]
    let t_even_next = t_clk[2*j + 3]
    meas tran level_low min v(ck2) from=$&t_odd to=$&t_odd_next
    meas tran level_high max v(ck2) from=$&t_even to=$&t_even_next
    let t_fall = t_odd + 2*period
    let t_rise = t_even + 2*period
    let t_b_rise = t_odd + 2*period
    let t_b_fall = t_even + 2*period
    meas tran t_fall when v(ck2)=$&half fall=1 td=$&t_odd
    meas tran t_rise when v(ck2)=$&half rise=1 td=$&t_even
    meas tran t_b_rise when v(ck2_b)=$&half rise=1 td=$&t_odd
    meas tran t_b_fall when v(ck2_b)=$&half fall=1 td=$&t_even
    if level_low > low_worst
      let low_worst = level_low
    end
    if level_high < high_worst
      let high_worst = level_high
    end
    if t_fall - t_odd > delay_fall
      let delay_fall = t_fall - t_odd
    end
    if t_rise - t_even > delay_rise
      let delay_rise = t_rise - t_even
    end
    if t_b_rise - t_odd > delay_b
      let delay_b = t_b_rise - t_odd
    end
    if t_b_fall - t_even > delay_b
      let delay_b = t_b_fall - t_even
    end
    let j = j + 1
  end

  * zero decode after the seventh ck2 rise
  let t_seventh = 0
  let t_last = 0
  meas tran t_seventh when v(ck2)=$&half rise=7
  meas tran t_last when v(last)=$&half rise=1
  let last_ps = (t_last - t_seventh)*1e12

  let fall_ps = delay_fall*1e12
  let rise_ps = delay_rise*1e12
  let ck2_b_ps = delay_b*1e12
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
