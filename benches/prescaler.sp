prescaler: tank buffer and prescaler at the band edge and below code 63
* ----------------------------------------------------------------------------
* prescaler.sp   tank buffer and prescaler speed over amplitude
* ----------------------------------------------------------------------------
.include $ROOT/benches/stimulus.spice
.include $ROOT/cells/tank_buffer.spice
.include $ROOT/cells/prescaler.spice
.include $ROOT/cells/stop_latch.spice

* ----------------------------------------------------------------------------
* Timing
* ----------------------------------------------------------------------------
* enable rises at t_enable and the tank is released 4 ns later, as in the
* bias phase. The tank rings for exactly 32 periods from 0 V differential
* with tank_p rising first, then rests at 0 V again, so every clock edge
* after the last falling crossing is an extra one. The slow corners alone
* run at 1.08 V, so the supply picks their lower band-edge frequency.
.param f_high   = {vddd < 1.14 ? 5.35e9 : 5.5e9}
.param freq     = 5.5e9
.param amp      = 0.3
.param cycles   = 32
.param t_enable = 0.2n
.param t_release = {t_enable + 4n}
.param edge     = 30p
.csparam f_high    = {f_high}
.csparam cycles    = {cycles}
.csparam t_release = {t_release}
.csparam vdd_logic = {vddd}

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------
* The buffer and the prescaler have a supply of their own for the current
* figure.
vdda       vdda      0         {vdd}
vddd       vddd      0         {vddd}
vclock     vclock    0         {vddd}
ibias      vddd      nbias     100u
xdiode     nbias     nbias     0         0     sg13_lv_nmos  w=2u   l=0.5u

* ----------------------------------------------------------------------------
* Tank
* ----------------------------------------------------------------------------
* Each side is a sine into 25 ohm. The second source cancels the first from
* a whole number of periods on.
vring_p    ring_p    0         dc {vdd} sin({vdd} {amp/2} {freq} {t_release} 0 0)
vring_n    ring_n    0         dc {vdd} sin({vdd} {amp/2} {freq} {t_release} 0 180)
vend_p     src_p     ring_p    sin(0 {amp/2} {freq} {t_release + cycles/freq} 0 180)
vend_n     src_n     ring_n    sin(0 {amp/2} {freq} {t_release + cycles/freq} 0 0)
rsource_p  src_p     tank_p    25
rsource_n  src_n     tank_n    25

* ----------------------------------------------------------------------------
* Controls
* ----------------------------------------------------------------------------
venable_i  enable_i  0         pwl(0 0 {t_enable} 0 {t_enable + edge} {vddd})
vrun_i     run_i     0         pwl(0 0 {t_release} 0 {t_release + edge} {vddd})
vhigh_i    high_i    0         {vddd}
vlow_i     low_i     0         0
xd_enable  enable_i  enable    vddd 0  bench_drive
xd_run     run_i     run       vddd 0  bench_drive
xd_high    high_i    high      vddd 0  bench_drive
xd_low     low_i     low       vddd 0  bench_drive

* ----------------------------------------------------------------------------
* Blocks and their loads
* ----------------------------------------------------------------------------
xbuffer    tank_p tank_n nbias enable clk_stop clk_pre vclock 0  tank_buffer
xprescaler clk_pre run ck2 ck2_b vclock 0  prescaler
xcounter   ck2 run low high high high last div_out vddd 0  counter
xstop      clk_stop last ck2_b run high low nbias shunt_g tail_en drive_en done
+          vddd 0  stop_latch

xwire_cs   clk_stop  0         cparasitic  c=20f
xwire_cp   clk_pre   0         cparasitic  c=3f
xwire_ck2  ck2       0         cparasitic  c=3f
xwire_ck2b ck2_b     0         cparasitic  c=3f
xwire_sg   shunt_g   0         cparasitic  c=250f
xwire_te   tail_en   0         cparasitic  c=10f
cdiv       div_out   0         1p

.control
set num_threads=1
option reltol=1e-4 method=gear
set noaskquit

* ----------------------------------------------------------------------------
* Bursts
* ----------------------------------------------------------------------------
* Crossings are found with vector operations, so a missing edge gives a
* failing figure and never a failed measure. Times of non-crossings are
* pushed 1 s out.
setplot const
let errors_total = 0
foreach f $&f_high 2.8e9
  foreach a 0.3 0.6 1.0
    alterparam freq=$f
    alterparam amp=$a
    reset
    save tank_p tank_n src_p src_n clk_pre clk_stop ck2 ck2_b vclock#branch
    let t_stop = t_release + (cycles + 2)/$f
    tran 5p $&t_stop
    let period = 1/$f

    let tag_f = floor($f/1e6 + 0.5)
    let tag_a = floor($a*1000 + 0.5)
    set tag = "$&tag_f"
    set tag = "{$tag}mhz_{$&tag_a}mv"
    let half = vdd_logic/2

    * crossing times, interpolated
    let n_all = length(time)
    let t0 = time[0,n_all-2]
    let t1 = time[1,n_all-1]
    let after = t0 gt t_release
    let vdiff = v(tank_p) - v(tank_n)
    let v0 = vdiff[0,n_all-2]
    let v1 = vdiff[1,n_all-1]
    let tank_fall = (v0 gt 0)*(v1 le 0)*after
    let tank_at = tank_fall*(t0 - v0*(t1 - t0)/(v1 - v0 - 1e-15)) + (1 - tank_fall)*(t1 + 1)
    let v0 = v(clk_pre)[0,n_all-2] - half
    let v1 = v(clk_pre)[1,n_all-1] - half
    let pre_rise = (v0 lt 0)*(v1 ge 0)*after
    let pre_at = pre_rise*(t0 - v0*(t1 - t0)/(v1 - v0 + 1e-15)) + (1 - pre_rise)*(t1 + 1)
    let v0 = v(clk_stop)[0,n_all-2] - half
    let v1 = v(clk_stop)[1,n_all-1] - half
    let stop_rise = (v0 lt 0)*(v1 ge 0)*after
    let stop_at = stop_rise*(t0 - v0*(t1 - t0)/(v1 - v0 + 1e-15)) + (1 - stop_rise)*(t1 + 1)
    let v0 = v(ck2)[0,n_all-2] - half
    let v1 = v(ck2)[1,n_all-1] - half
    let ck2_edge = ((v0 lt 0)*(v1 ge 0) + (v0 ge 0)*(v1 lt 0))*after
    let ck2_at = ck2_edge*(t0 - v0*(t1 - t0)/(v1 - v0 + 1e-15*(v1 eq v0))) + (1 - ck2_edge)*(t1 + 1)
    let v0 = v(ck2_b)[0,n_all-2] - half
    let v1 = v(ck2_b)[1,n_all-1] - half
    let ck2b_edge = ((v0 lt 0)*(v1 ge 0) + (v0 ge 0)*(v1 lt 0))*after
    let ck2b_at = ck2b_edge*(t0 - v0*(t1 - t0)/(v1 - v0 + 1e-15*(v1 eq v0))) + (1 - ck2b_edge)*(t1 + 1)

    * counts
    let n_pre = mean(pre_rise)*length(pre_rise)
    let n_stop = mean(stop_rise)*length(stop_rise)
    let n_ck2 = mean(ck2_edge)*length(ck2_edge)
    let errors = abs(n_ck2 - cycles) + abs(n_stop - cycles)

    * rest level, from 0.5 ns before release to the first falling crossing
    let in_rest = (time gt t_release - 0.5e-9)*(time lt t_release + period/2)
    let rest_v = vecmax(v(clk_pre)*in_rest)
    let rest_stop_v = vecmax(v(clk_stop)*in_rest)
    if rest_stop_v > rest_v
      let rest_v = rest_stop_v
    end
    let ck2_start = vecmin(v(ck2) + 10*(1 - in_rest))

    * per counted edge: stop delay, ck2_b delay, ck2 order and levels
    * ck2 must make its k-th edge after falling crossing k and before
    * crossing k+2.
    let stop_max = 0
    let stop_min = 1
    let ck2b_max = 0
    let ck2_high = vdd_logic
    let ck2_low = 0
    let out_of_order = 0
    let t_tank = 0
    let t_pre = 0
    let t_ck2 = 0
    let t_ck2_before = t_release
    let k = 1
    while k le cycles
      let t_tank = vecmin(tank_at + (tank_at le t_tank))
      let t_pre = vecmin(pre_at + (pre_at le t_pre))
      let t_ck2 = vecmin(ck2_at + (ck2_at le t_ck2))
      let d_stop = vecmin(stop_at + (stop_at le t_tank)) - t_tank
      let d_ck2b = vecmin(ck2b_at + (ck2b_at le t_pre)) - t_pre
      if d_stop > stop_max
        let stop_max = d_stop
      end
      if d_stop < stop_min
        let stop_min = d_stop
      end
      if d_ck2b > ck2b_max
        let ck2b_max = d_ck2b
      end
      if t_ck2 < t_tank
        let out_of_order = out_of_order + 1
      end
      if t_ck2 > t_tank + 2*period
        let out_of_order = out_of_order + 1
      end
      let in_level = (time gt t_ck2_before + period/4)*(time lt t_ck2 - period/4)
      if k % 2 eq 1
        let level = vecmin(v(ck2) + 10*(1 - in_level))
        if level < ck2_high
          let ck2_high = level
        end
      else
        let level = vecmax(v(ck2) - 10*(1 - in_level))
        if level > ck2_low
          let ck2_low = level
        end
      end
      let t_ck2_before = t_ck2
      let k = k + 1
    end
    let errors = errors + out_of_order

    * supply of buffer and prescaler over the middle of the burst
    let t_from = t_release + 4*period
    let t_to = t_release + (cycles - 2)*period
    let supply = i(vclock)
    let step = (t1 - t0)*(t0 gt t_from)*(t1 lt t_to)
    let charge = (supply[0,n_all-2] + supply[1,n_all-1])/2*step
    let supply_ma = -1e3*mean(charge)/mean(step)

    * tank load, from the current in phase with dv/dt over whole periods
    let t_mid = (t0 + t1)/2
    let span = (t1 - t0)*(t0 gt t_release + 4*period)*(t1 lt t_release + 28*period)
    let quad = cos(2*pi*$f*(t_mid - t_release))*span
    let i_p = (v(src_p) - v(tank_p))/25
    let i_n = (v(src_n) - v(tank_n))/25
    let load_p = mean((i_p[0,n_all-2] + i_p[1,n_all-1])*quad)/mean(span)/(pi*$f*$a)*1e15
    let load_n = -mean((i_n[0,n_all-2] + i_n[1,n_all-1])*quad)/mean(span)/(pi*$f*$a)*1e15

    let stop_max_ps = stop_max*1e12
    let stop_min_ps = stop_min*1e12
    let ck2b_ps = ck2b_max*1e12
    echo "edge_errors_$tag = $&errors"
    echo "clk_pre_edges_$tag = $&n_pre"
    echo "clk_rest_v_$tag = $&rest_v"
    echo "ck2_start_v_$tag = $&ck2_start"
    echo "ck2_high_v_$tag = $&ck2_high"
    echo "ck2_low_v_$tag = $&ck2_low"
    echo "stop_delay_max_ps_$tag = $&stop_max_ps"
    echo "stop_delay_min_ps_$tag = $&stop_min_ps"
    echo "ck2_b_delay_ps_$tag = $&ck2b_ps"
    echo "supply_ma_$tag = $&supply_ma"
    echo "tank_load_p_ff_$tag = $&load_p"
    echo "tank_load_n_ff_$tag = $&load_n"
    set run_errors = "$&errors"
    setplot const
    let errors_total = errors_total + $run_errors
  end
end
echo "edge_errors = $&errors_total"
.endc
.end
