lucid-burst bias_dac block testbench
* ----------------------------------------------------------------------------
* bias_dac_block.sp   VCO tail codes and settling after bias_en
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
* Supplies
* ----------------------------------------------------------------------------
vsupply_dac  vdda_dac  0 {vdd}
vsupply_drv  vdda_drv  0 {vdd}
vsupply_vco  vdda_vco  0 {vdd}
vsupply_d    vddd      0 {vddd}
vsupply_swp  vdda_swp  0 {vdd}

* ----------------------------------------------------------------------------
* Control inputs through kit-transistor inverters
* ----------------------------------------------------------------------------
* The inverters invert the code bits, so a 1 is driven by a low input.
.param t_bias=2n bit0=0 bit1=0
vbias_in  bias_in  0 pwl(0 {vddd} {t_bias} {vddd} {t_bias+20p} 0)
vout_in   out_in   0 dc {vddd}
vcode0_in code0_in 0 dc {vddd*(1-bit0)}
vcode1_in code1_in 0 dc {vddd*(1-bit1)}
vstatic   static_in 0 dc 0

.subckt inverter y a vdd vss
xn y a vss vss sg13_lv_nmos w=0.74u l=0.13u
xp y a vdd vdd sg13_lv_pmos w=1.12u l=0.13u
.ends inverter

xinv_bias  bias_en  bias_in   vddd 0 inverter
xinv_pre   pre_en   bias_in   vddd 0 inverter
xinv_out   out_en   out_in    vddd 0 inverter
xinv_code0 ibias0   code0_in  vddd 0 inverter
xinv_code1 ibias1   code1_in  vddd 0 inverter
xinv_on    sweep_en static_in vddd 0 inverter

* ----------------------------------------------------------------------------
* Block and its loads
* ----------------------------------------------------------------------------
xdac bias_en ibias0 ibias1 vco_tail nbias vdda_dac vddd 0 bias_dac

* driver mirrors, tank held shunted at vdda
rtank_p vdda_drv in_p 5
rtank_n vdda_drv in_n 5
xdrv in_p in_n ant_p ant_n nbias pre_en out_en vdda_drv 0 driver
rantenna ant_p ant_n 50
cpad_p   ant_p 0 100f
cpad_n   ant_n 0 100f

* tank buffer mirror gates and wire
xnbias_load nbias 0 cparasitic c=20f

* VCO pair at its crossing, with its enable switch on
xvco_p   vdda_vco vdda_vco vco_cs   0 sg13_lv_nmos w=64u l=0.13u ng=16
xvco_n   vdda_vco vdda_vco vco_cs   0 sg13_lv_nmos w=64u l=0.13u ng=16
xvco_en  vco_cs   vddd     vco_tail 0 sg13_lv_nmos w=64u l=0.13u ng=16

* ----------------------------------------------------------------------------
* Output characteristic
* ----------------------------------------------------------------------------
* Two more copies, always on at code 3 and code 0, with their tail nodes swept.
xdac_hi sweep_en vddd vddd tail_hi nbias_hi vdda_swp vddd 0 bias_dac
xdac_lo sweep_en 0    0    tail_lo nbias_lo vdda_swp vddd 0 bias_dac
vtail_hi tail_hi 0 dc 0.5
vtail_lo tail_lo 0 dc 0.5

.control
set num_threads=1
option noinit

setplot const
let current = vector(4)*0
let tail_node = vector(4)*0
let settle = vector(4)*0
let index = 0

* output characteristic
dc vtail_lo 0.3 0.8 0.05
let i_lo = -i(vtail_lo)*1e3
meas dc tail_ma_code0_0v35 find i_lo at=0.35
meas dc tail_ma_code0_0v50 find i_lo at=0.5
meas dc tail_ma_code0_0v70 find i_lo at=0.7
dc vtail_hi 0.3 0.8 0.05
let i_hi = -i(vtail_hi)*1e3
meas dc tail_ma_code3_0v35 find i_hi at=0.35
meas dc tail_ma_code3_0v50 find i_hi at=0.5
meas dc tail_ma_code3_0v70 find i_hi at=0.7

* bias_en step at each code
foreach code 0 1 2 3
  alterparam bit0 = 0
  alterparam bit1 = 0
  if ($code = 1) | ($code = 3)
    alterparam bit0 = 1
  end
  if $code >= 2
    alterparam bit1 = 1
  end
  reset
  tran 1p 20n 0 5p
  meas tran supply find v(vddd) at=1n
  let half = supply/2
  meas tran t_enable when v(bias_en)=$&half rise=1
  let i_tail = -i(vsupply_vco)
  meas tran i_final avg i_tail from=18n to=20n
  meas tran v_final avg v(nbias) from=18n to=20n
  meas tran node_final avg v(vco_tail) from=18n to=20n
  let error_i = abs(i_tail - i_final)/i_final
  let error_v = abs(v(nbias) - v_final)/v_final
  meas tran t_i when error_i=0.02 cross=last
  meas tran t_v when error_v=0.02 cross=last
  let const.current[const.index] = i_final*1e3
  let const.tail_node[const.index] = node_final
  let const.settle[const.index] = (max(t_i, t_v) - t_enable)*1e9
  let const.index = const.index + 1
end

* supply currents, from the last run
meas tran i_dac_off  avg i(vsupply_dac) from=0.5n to=1.5n
meas tran i_tail_off avg i(vsupply_vco) from=0.5n to=1.5n
meas tran i_dac_on   avg i(vsupply_dac) from=18n to=20n
meas tran i_drv_on   avg i(vsupply_drv) from=18n to=20n
let idd_dac_off_na  = -i_dac_off*1e9
let idd_tail_off_na = -i_tail_off*1e9
let idd_dac_on_ua   = -i_dac_on*1e6
let idd_drv_bias_ma = -i_drv_on*1e3
print idd_dac_off_na idd_tail_off_na idd_dac_on_ua idd_drv_bias_ma

setplot const
let tail_ma_code0 = current[0]
let tail_ma_code1 = current[1]
let tail_ma_code2 = current[2]
let tail_ma_code3 = current[3]
let tail_node_v_code0 = tail_node[0]
let tail_node_v_code3 = tail_node[3]
let settle_ns_code0 = settle[0]
let settle_ns_code1 = settle[1]
let settle_ns_code2 = settle[2]
let settle_ns_code3 = settle[3]
let settle_ns = vecmax(settle)
print tail_ma_code0 tail_ma_code1 tail_ma_code2 tail_ma_code3
print tail_node_v_code0 tail_node_v_code3
print settle_ns_code0 settle_ns_code1 settle_ns_code2 settle_ns_code3
print settle_ns
.endc

.end
