bias: nbias settling, start-up on every bias_en pulse, tail and unit currents
* ----------------------------------------------------------------------------
* bias.sp   bias reference and VCO tail codes in the bias phase
* ----------------------------------------------------------------------------
.include $ROOT/benches/stimulus.spice
.include $ROOT/cells/tank_inductor.spice
.include $ROOT/cells/vco.spice
.include $ROOT/cells/tank_buffer.spice

* ----------------------------------------------------------------------------
* Supply ramp, then four bias_en pulses of one 80 MHz clock, codes 0 to 3
* ----------------------------------------------------------------------------
* The reference core starts on the supply ramp. The code pins change while
* bias_en is low, so each pulse turns the nbias line on at a new code.
.param on = 12.5n
.param off = 8n
.param first = 30n
.param edge = 50p
.param slot = {on + off}

vdda_bias  vdda_bias 0         pwl(0 0 1n {vdd})
vdda_load  vdda_load 0         {vdd}
vdda_tank  vdda_tank 0         {vdd}
vdda_unit  vdda_unit 0         {vdd}
vddd       vddd      0         {vddd}

vbias_i    bias_i    0         pulse(0 {vddd} {first} {edge} {edge} {on-edge} {slot})
vib0_i     ib0_i     0         pulse(0 {vddd} {first+slot-off/2} {edge} {edge} {slot-edge} {2*slot})
vib1_i     ib1_i     0         pulse(0 {vddd} {first+2*slot-off/2} {edge} {edge} {2*slot-edge} {4*slot})
vlow_i     low_i     0         0
vhigh_i    high_i    0         {vddd}

xd_bias    bias_i    bias_en   vddd 0  bench_drive
xd_ib0     ib0_i     ib0       vddd 0  bench_drive
xd_ib1     ib1_i     ib1       vddd 0  bench_drive
xd_shunt   low_i     shunt_g   vddd 0  bench_drive
xd_out     low_i     out_en    vddd 0  bench_drive

* ----------------------------------------------------------------------------
* Block and its loads
* ----------------------------------------------------------------------------
xdac       bias_en ib0 ib1 vco_tail nbias vdda_bias vddd 0  bias_dac

* VCO with its tank held shunted and its tail enabled, as in the bias phase
xvco       tank_p tank_n vco_tail shunt_g bias_en vdda_tank vddd 0  vco
xinductor  tank_p tank_n vdda_tank 0  tank_inductor

* tank buffer and driver mirror gates on nbias
xbuffer    tank_p tank_n nbias bias_en clk_stop clk_pre vddd 0  tank_buffer
xdriver    tank_p tank_n ant_p ant_n nbias bias_en out_en vdda_load 0  driver
xant       ant_p ant_n 0  bench_antenna
xwire_nb   nbias     0         cparasitic  c=30f
xwire_tail vco_tail  0         cparasitic  c=15f

* one unit at a fixed drain, the definition of nbias
xunit      unit_d    nbias     0     0     sg13_lv_nmos w=2u l=0.5u
vunit_d    vdda_unit unit_d    0.6

.control
set num_threads=1
option reltol=1e-4 method=gear
tran 5p 110n 0 10p

let supply = v(vddd)
meas tran vhalf avg supply from=1n to=1.5n
let vth = vhalf/2

* core start on the supply ramp
meas tran v_core avg v(xdac.ref_a) from=25n to=29n
let core_error = abs(v(xdac.ref_a) - v_core)/v_core
meas tran t_core when core_error=0.02 cross=last from=0 to=29n
let core_start_ns = t_core*1e9

* per pulse: final nbias, settling to 2 %, currents
let settle = vector(4)*0
let tail = vector(4)*0
let final = vector(4)*0
let unit = vector(4)*0
let started = 0
let index = 0
while index < 4
  let t_start = 30n + index*20.5n
  let t_end = t_start + 12.5n
  let t_win = t_end - 1n
  meas tran t_rise when v(bias_en)=$&vth rise=1 from=$&t_start
  meas tran v_final avg v(nbias) from=$&t_win to=$&t_end
  meas tran i_tail avg i(vdda_tank) from=$&t_win to=$&t_end
  meas tran i_unit avg i(vunit_d) from=$&t_win to=$&t_end
  let error = abs(v(nbias) - v_final)/v_final
  meas tran t_settle when error=0.02 cross=last from=$&t_rise to=$&t_win
  let settle[index] = (t_settle - t_rise)*1e9
  let tail[index] = -i_tail*1e3
  let final[index] = v_final
  let unit[index] = i_unit*1e6
  if (v_final > 0.3) & (settle[index] < 4)
    let started = started + 1
  end
  let index = index + 1
end

* reference supply, on at code 3 and off between pulses
meas tran i_bias_on  avg i(vdda_bias) from=101n to=102n
meas tran i_bias_off avg i(vdda_bias) from=107n to=108n
let ref_on_ua  = -i_bias_on*1e6
let ref_off_ua = -i_bias_off*1e6

let settle_ns_code0 = settle[0]
let settle_ns_code1 = settle[1]
let settle_ns_code2 = settle[2]
let settle_ns_code3 = settle[3]
let settle_ns = vecmax(settle)
let tail_ma_code0 = tail[0]
let tail_ma_code1 = tail[1]
let tail_ma_code2 = tail[2]
let tail_ma_code3 = tail[3]
let nbias_v = final[3]
let unit_ua = unit[3]
let unit_ua_spread = vecmax(unit) - vecmin(unit)
let bias_started = started
print settle_ns_code0 settle_ns_code1 settle_ns_code2 settle_ns_code3
print settle_ns
print tail_ma_code0 tail_ma_code1 tail_ma_code2 tail_ma_code3
print nbias_v unit_ua unit_ua_spread
print ref_on_ua ref_off_ua
print core_start_ns
print bias_started
.endc
.end
