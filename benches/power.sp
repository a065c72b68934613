power: average supply power at 10 MP/s, N = 16, 4.0 GHz, with the sequencer
* ----------------------------------------------------------------------------
* power.sp   average supply power of the whole circuit
* ----------------------------------------------------------------------------
.include $ROOT/benches/stimulus.spice
.include $ROOT/benches/whole_circuit.spice
.include $ROOT/cells/lucid_burst.spice
.include $ROOT/cells/tank_inductor.spice

* ----------------------------------------------------------------------------
* 80 MHz clock, a request every eight clocks (10 MP/s), N = 16
* ----------------------------------------------------------------------------
* Cap code 21 and bias code 1 are the codes that the trim picks for 4.0 GHz
* at tt (3.99 GHz with a 585 mV tank).
.param period = 12.5n
.param edge = 200p
.param first = 40n

vdda       vdda      0         {vdd}
vddd       vddd      0         {vddd}

vclk_i     clk_i     0         pulse(0 {vddd} 0 {edge} {edge} {period/2-edge} {period})
vrst_i     rst_i     0         pwl(0 0 20n 0 {20n+edge} {vddd})
vreq_i     req_i     0         pulse(0 {vddd} {first+period/2} {edge} {edge} {period-edge} {8*period})
vfree_i    free_i    0         0
vn0_i      n0_i      0         {vddd}
vn1_i      n1_i      0         {vddd}
vn2_i      n2_i      0         {vddd}
vc0_i      c0_i      0         {vddd}
vc1_i      c1_i      0         0
vc2_i      c2_i      0         {vddd}
vc3_i      c3_i      0         0
vc4_i      c4_i      0         {vddd}
vc5_i      c5_i      0         0
vib0_i     ib0_i     0         {vddd}
vib1_i     ib1_i     0         0

xwhole     clk_i rst_i req_i free_i n0_i n1_i n2_i c0_i c1_i c2_i c3_i c4_i c5_i
+          ib0_i ib1_i ant_p ant_n run done error busy div_out vdda vddd 0  whole_circuit
xant       ant_p ant_n 0  bench_antenna
cdiv       div_out   0         1p

.save v(run) v(xwhole.xmacro.tank_p) v(xwhole.xmacro.tank_n) i(vdda) i(vddd)
.control
set num_threads=1
* KLU, a 1 ns step limit and reltol 1e-4. At reltol 1e-3 the trapezoidal
* method took the release in steps too coarse for the kick, and the tank
* started about 0.4 ns late, while Gear integration lost prescaler edges
* at bias code 1. Either way the bursts ran long.
option klu
option reltol=1e-4
tran 50p 640n 0 1n
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata power.txt v(run) v(xwhole.xmacro.tank_p) v(xwhole.xmacro.tank_n) i(vdda) i(vddd)
.endc
.end
