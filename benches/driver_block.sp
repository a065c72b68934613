lucid-burst driver block testbench
* ----------------------------------------------------------------------------
* driver_block.sp   driver swing, ring-down, currents and tank load
* ----------------------------------------------------------------------------

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.param vdd=1.2 vddd=1.2

.include ../cells/bias_dac.spice
.include ../cells/driver.spice

.option method=gear reltol=1e-4

* ----------------------------------------------------------------------------
* Stimulus timing
* ----------------------------------------------------------------------------
* The tank envelope rises at release and collapses over a quarter period from
* a positive peak, which is the worst phase for the ring-down. pre_en falls
* 1 ns after the stop so that the ring-down sees the output tail alone.
.param freq=4.0e9 amp=0.25
.param period={1/freq}
.param t_bias=1n t_release=6n
.param t_stop={t_release + 16.25*period}
.param t_pre_off={t_stop + 1n}

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
vsupply_drv  vdda_drv  0 {vdd}
vsupply_dac  vdda_dac  0 {vdd}
vsupply_vco  vdda_vco  0 {vdd}
vsupply_d    vddd      0 {vddd}

* ----------------------------------------------------------------------------
* Control inputs through kit-transistor inverters
* ----------------------------------------------------------------------------
* DC values give the enabled state for the AC run, the PWL the transient.
vbias_in  bias_in  0 dc 0 pwl(0 {vddd} {t_bias} {vddd} {t_bias+20p} 0)
vpre_in   pre_in   0 dc 0 pwl(0 {vddd} {t_bias} {vddd} {t_bias+20p} 0
+                                 {t_pre_off} 0 {t_pre_off+20p} {vddd})
vout_in   out_in   0 dc 0 pwl(0 {vddd} {t_release} {vddd} {t_release+20p} 0
+                                 {t_stop} 0 {t_stop+20p} {vddd})
vcode0_in code0_in 0 dc {vddd}
vcode1_in code1_in 0 dc 0

.subckt inverter y a vdd vss
xn y a vss vss sg13_lv_nmos w=0.74u l=0.13u
xp y a vdd vdd sg13_lv_pmos w=1.12u l=0.13u
.ends inverter

xinv_bias  bias_en  bias_in  vddd 0 inverter
xinv_pre   pre_en   pre_in   vddd 0 inverter
xinv_out   out_en   out_in   vddd 0 inverter
xinv_code0 ibias0   code0_in vddd 0 inverter
xinv_code1 ibias1   code1_in vddd 0 inverter

* ----------------------------------------------------------------------------
* Tank
* ----------------------------------------------------------------------------
venvelope envelope 0 pwl(0 0 {t_release} 0 {t_release+period/4} 1
+                          {t_stop} 1 {t_stop+period/4} 0)
btank_p tank_p 0 v = {vdd} + {amp}*v(envelope)*sin(2*pi*{freq}*(time-{t_release}))
btank_n tank_n 0 v = {vdd} - {amp}*v(envelope)*sin(2*pi*{freq}*(time-{t_release}))
vac_p   tank_p   tank_pa dc 0 ac 0.5
vac_n   tank_n   tank_na dc 0 ac -0.5
rtank_p tank_pa  in_p 5
rtank_n tank_na  in_n 5

* ----------------------------------------------------------------------------
* Blocks
* ----------------------------------------------------------------------------
xdac bias_en ibias0 ibias1 vco_tail nbias vdda_dac vddd 0 bias_dac
xdrv in_p in_n ant_p ant_n nbias pre_en out_en vdda_drv 0 driver

* tank buffer mirror gates and wire
xnbias_load nbias 0 cparasitic c=20f

* VCO pair at its crossing, with its enable switch on
xvco_p   vdda_vco vdda_vco vco_cs   0 sg13_lv_nmos w=64u l=0.13u ng=16
xvco_n   vdda_vco vdda_vco vco_cs   0 sg13_lv_nmos w=64u l=0.13u ng=16
xvco_en  vco_cs   vddd     vco_tail 0 sg13_lv_nmos w=64u l=0.13u ng=16

* antenna, 50 ohm differential with pad capacitance
rantenna ant_p ant_n 50
cpad_p   ant_p 0 100f
cpad_n   ant_n 0 100f

.control
set num_threads=1
option noinit

setplot const
let swing = vector(3)*0
let swing_late = vector(3)*0
let ringdown = vector(3)*0
let current_burst = vector(3)*0
let index = 0

* tank load, differential, enables on
ac lin 3 3e9 5e9
let cin_diff = abs(imag(i(vac_p)))/(2*pi*frequency)
meas ac cin find cin_diff at=4e9
let cin_ff = cin*1e15
print cin_ff

* bursts at three carrier frequencies
foreach f 3.25e9 4.0e9 5.0e9
  alterparam freq=$f
  reset
  tran 1p 26n 0 2p
  let period = 1/$f
  let t_stop = 6n + 16.25*period
  let t_late = t_stop - 4*period
  let t_settled = 6n + 2*period
  let vabs = abs(v(ant_p) - v(ant_n))
  meas tran peak max vabs from=6n to=$&t_stop
  meas tran peak_late max vabs from=$&t_late to=$&t_stop
  let threshold = 0.1*peak
  meas tran t_last when vabs=$&threshold cross=last
  meas tran i_burst avg i(vsupply_drv) from=$&t_settled to=$&t_stop
  let const.swing[const.index] = peak*1e3
  let const.swing_late[const.index] = peak_late*1e3
  let const.ringdown[const.index] = (t_last - t_stop)/period
  let const.current_burst[const.index] = -i_burst*1e3
  let const.index = const.index + 1
end

* supply currents by state, from the last run
let t_idle = t_stop + 12n
let t_idle_end = t_stop + 14n
meas tran i_off      avg i(vsupply_drv) from=0.2n to=0.9n
meas tran i_bias     avg i(vsupply_drv) from=5n to=5.9n
meas tran i_idle     avg i(vsupply_drv) from=$&t_idle to=$&t_idle_end
meas tran i_dac_off  avg i(vsupply_dac) from=0.2n to=0.9n
meas tran i_dac_bias avg i(vsupply_dac) from=5n to=5.9n
let idd_off_ua      = -i_off*1e6
let idd_bias_ma     = -i_bias*1e3
let idd_idle_ua     = -i_idle*1e6
let idd_dac_off_ua  = -i_dac_off*1e6
let idd_dac_bias_ua = -i_dac_bias*1e6
print idd_off_ua idd_bias_ma idd_idle_ua idd_dac_off_ua idd_dac_bias_ua

setplot const
let swing_mv_3g25 = swing[0]
let swing_mv_4g00 = swing[1]
let swing_mv_5g00 = swing[2]
let swing_late_mv_3g25 = swing_late[0]
let swing_late_mv_4g00 = swing_late[1]
let swing_late_mv_5g00 = swing_late[2]
let ringdown_periods_3g25 = ringdown[0]
let ringdown_periods_4g00 = ringdown[1]
let ringdown_periods_5g00 = ringdown[2]
let idd_burst_ma_3g25 = current_burst[0]
let idd_burst_ma_4g00 = current_burst[1]
let idd_burst_ma_5g00 = current_burst[2]
print swing_mv_3g25 swing_mv_4g00 swing_mv_5g00
print swing_late_mv_3g25 swing_late_mv_4g00 swing_late_mv_5g00
print ringdown_periods_3g25 ringdown_periods_4g00 ringdown_periods_5g00
print idd_burst_ma_3g25 idd_burst_ma_4g00 idd_burst_ma_5g00
let swing_mv = vecmin(swing)
let ringdown_periods = vecmax(ringdown)
print swing_mv
print ringdown_periods
.endc

.end
