lucid-burst sequencer smoke testbench
* ----------------------------------------------------------------------------
* sequencer_smoke.sp   synthesised sequencer as kit transistors, four pulses
* ----------------------------------------------------------------------------

.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.temp 27
.param vddd=1.2

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../build/sequencer/sequencer.spice

* reltol stays at its default here. The run has no step failures with it and
* takes 2.5 times less CPU than with 1e-4.
.option method=gear

* ----------------------------------------------------------------------------
* Timing
* ----------------------------------------------------------------------------
* clk rises at 6.25 ns + k * 12.5 ns. A request is held across clock 4, 12,
* 20 and 28, and n_req changes in the middle of the pulse before the one it
* belongs to, so n_code must hold until the next accepted request.
.param clk_period=12.5n
.param edge_0=6.25n
.param request_period={8*clk_period}
.param t_reset=20n
.param t_stop=560n
.csparam clk_period={clk_period}
.csparam t_stop={t_stop}

* ----------------------------------------------------------------------------
* Supply
* ----------------------------------------------------------------------------
vsupply vddd 0 {vddd}

* ----------------------------------------------------------------------------
* Stimulus through kit inverters
* ----------------------------------------------------------------------------
* Every source drives the inverted level, so the signal after the kit
* inverter has the polarity named here.
vclk_in    clk_in    0 pulse({vddd} 0 {edge_0} 50p 50p {clk_period/2-50p} {clk_period})
vreset_in  reset_in  0 pwl(0 {vddd} {t_reset} {vddd} {t_reset+50p} 0)
vreq_in    req_in    0 pulse({vddd} 0 {edge_0+3.5*clk_period} 50p 50p
+                            {clk_period-50p} {request_period})

* n_req 7, 3, 5, 6
vnreq0_in  nreq0_in  0 pwl(0 0 280n 0 280.05n {vddd})
vnreq1_in  nreq1_in  0 pwl(0 0 180n 0 180.05n {vddd} 280n {vddd} 280.05n 0)
vnreq2_in  nreq2_in  0 pwl(0 0 80n 0 80.05n {vddd} 180n {vddd} 180.05n 0)

* done is withheld from the third pulse and through test mode
vdone_off  done_off  0 pwl(0 0 240n 0 240.05n {vddd} 350n {vddd} 350.05n 0
+                          395n 0 395.05n {vddd})

* test mode from 400 ns to 500 ns, with the request at 450 ns inside it
vfree_in   free_in   0 pwl(0 {vddd} 400n {vddd} 400.05n 0 500n 0 500.05n {vddd})

xclk_drive  clk       clk_in    vddd 0 sg13g2_inv_2
xreset      rst_n     reset_in  vddd 0 sg13g2_inv_1
xrequest    tx_req    req_in    vddd 0 sg13g2_inv_1
xnreq0      n_req0    nreq0_in  vddd 0 sg13g2_inv_1
xnreq1      n_req1    nreq1_in  vddd 0 sg13g2_inv_1
xnreq2      n_req2    nreq2_in  vddd 0 sg13g2_inv_1
xdone_on    done_on   done_off  vddd 0 sg13g2_inv_1

* static settings, cap_req 37 and ibias_req 2
xtest_free  test_free free_in   vddd 0 sg13g2_inv_1
xcap0       cap_req0  vddd 0 sg13g2_tiehi
xcap1       cap_req1  vddd 0 sg13g2_tielo
xcap2       cap_req2  vddd 0 sg13g2_tiehi
xcap3       cap_req3  vddd 0 sg13g2_tielo
xcap4       cap_req4  vddd 0 sg13g2_tielo
xcap5       cap_req5  vddd 0 sg13g2_tiehi
xibias0     ibias_req0 vddd 0 sg13g2_tielo
xibias1     ibias_req1 vddd 0 sg13g2_tiehi

* ----------------------------------------------------------------------------
* Sequencer
* ----------------------------------------------------------------------------
xsequencer clk rst_n tx_req test_free done n_req0 n_req1 n_req2
+ cap_req0 cap_req1 cap_req2 cap_req3 cap_req4 cap_req5 ibias_req0 ibias_req1
+ bias_en run free_run n_code0 n_code1 n_code2 cap0 cap1 cap2 cap3 cap4 cap5
+ ibias0 ibias1 error busy vddd 0 sequencer

* ----------------------------------------------------------------------------
* Macro stand-in
* ----------------------------------------------------------------------------
* Each output sees one kit inverter and an estimated wire.
.subckt output_load in vdd vss
xgate   out in vdd vss sg13g2_inv_1
xwire   in vss cparasitic c=5f
.ends output_load

xload_bias   bias_en  vddd 0 output_load
xload_run    run      vddd 0 output_load
xload_free   free_run vddd 0 output_load
xload_n0     n_code0  vddd 0 output_load
xload_n1     n_code1  vddd 0 output_load
xload_n2     n_code2  vddd 0 output_load
xload_cap0   cap0     vddd 0 output_load
xload_cap1   cap1     vddd 0 output_load
xload_cap2   cap2     vddd 0 output_load
xload_cap3   cap3     vddd 0 output_load
xload_cap4   cap4     vddd 0 output_load
xload_cap5   cap5     vddd 0 output_load
xload_ib0    ibias0   vddd 0 output_load
xload_ib1    ibias1   vddd 0 output_load
xload_error  error    vddd 0 output_load
xload_busy   busy     vddd 0 output_load

* done follows run through four loaded inverters (about 5 ns) and falls as
* soon as run falls, as the macro's done does.
xdelay1  delay1  run     vddd 0 sg13g2_inv_1
xdelay2  delay2  delay1  vddd 0 sg13g2_inv_1
xdelay3  delay3  delay2  vddd 0 sg13g2_inv_1
xdelay4  delay4  delay3  vddd 0 sg13g2_inv_1
xload1   delay1  0 cap_cmim w=14u l=14u
xload2   delay2  0 cap_cmim w=14u l=14u
xload3   delay3  0 cap_cmim w=14u l=14u
xload4   delay4  0 cap_cmim w=14u l=14u
xdone    done    run delay4 done_on vddd 0 sg13g2_and3_1

* ----------------------------------------------------------------------------
* Run and figures
* ----------------------------------------------------------------------------
.control
set num_threads=1
save v(clk) v(rst_n) v(tx_req) v(done) v(bias_en) v(run) v(free_run)
+ v(n_code0) v(n_code1) v(n_code2) v(n_req0) v(n_req1) v(n_req2)
+ v(error) v(busy) v(test_free)
tran 0.1n $&t_stop 0 1n

let half = 0.6
let failures = 0

* A measure that fails keeps the value set here, and the check that uses
* it then counts as failed.
foreach pulse 1 2 3 4
  let bias_rise_$pulse = -1
  let run_rise_$pulse = -1
  let run_fall_$pulse = -1
  let bias_fall_$pulse = -1
  meas tran bias_rise_$pulse when v(bias_en)=0.6 rise=$pulse
  meas tran run_rise_$pulse when v(run)=0.6 rise=$pulse
  meas tran run_fall_$pulse when v(run)=0.6 fall=$pulse
  meas tran bias_fall_$pulse when v(bias_en)=0.6 fall=$pulse
end

* bias_en leads run by one clock, and both fall together
foreach pulse 1 2 3 4
  let lead = (run_rise_$pulse - bias_rise_$pulse) / clk_period
  let skew = (bias_fall_$pulse - run_fall_$pulse) * 1e12
  echo "bias_lead_clocks_$pulse = $&lead"
  echo "fall_skew_ps_$pulse = $&skew"
  let failures = failures + (abs(lead - 1) gt 0.05) + (abs(skew) gt 500)
end

* power-down after done, pulses with done only
let done_rise_1 = -1
let done_rise_2 = -1
let done_rise_3 = -1
meas tran done_rise_1 when v(done)=0.6 rise=1
meas tran done_rise_2 when v(done)=0.6 rise=2
meas tran done_rise_3 when v(done)=0.6 rise=3
let done_delay = (done_rise_1 - run_rise_1) * 1e9
echo "done_delay_ns = $&done_delay"
let powerdown_1 = (run_fall_1 - done_rise_1) / clk_period
let powerdown_2 = (run_fall_2 - done_rise_2) / clk_period
let powerdown_4 = (run_fall_4 - done_rise_3) / clk_period
foreach pulse 1 2 4
  let powerdown = powerdown_$pulse
  echo "powerdown_clocks_$pulse = $&powerdown"
  let failures = failures + (powerdown lt 1) + (powerdown gt 4)
end

* n_code read 2.5 clocks after run rose, after n_req has moved on
let expected_1 = 7
let expected_2 = 3
let expected_3 = 5
let expected_4 = 6
foreach pulse 1 2 3 4
  let sample = run_rise_$pulse + 2.5 * clk_period
  meas tran code0 find v(n_code0) at=$&sample
  meas tran code1 find v(n_code1) at=$&sample
  meas tran code2 find v(n_code2) at=$&sample
  let code = (code0 gt half) + 2 * (code1 gt half) + 4 * (code2 gt half)
  echo "n_code_$pulse = $&code"
  let failures = failures + (code ne expected_$pulse)
end

* error stays low until the pulse without done times out
let run_fall_3_early = run_fall_3 - 1n
meas tran error_before_timeout max v(error) from=25n to=$&run_fall_3_early
let timeout_clocks = (run_fall_3 - run_rise_3) / clk_period
let error_check = run_fall_3 + 2n
meas tran error_after_timeout find v(error) at=$&error_check
let error_check = run_rise_4
meas tran error_after_request find v(error) at=$&error_check
meas tran free_run_max max v(free_run) from=25n to=395n
echo "error_before_timeout_v = $&error_before_timeout"
echo "timeout_clocks = $&timeout_clocks"
echo "error_after_timeout_v = $&error_after_timeout"
echo "error_after_request_v = $&error_after_request"
echo "free_run_max_v = $&free_run_max"
let failures = failures + (error_before_timeout gt half)
let failures = failures + (abs(timeout_clocks - 6) gt 0.05)
let failures = failures + (error_after_timeout lt half)
let failures = failures + (error_after_request gt half)
let failures = failures + (free_run_max gt half)

* test mode holds bias_en, run and free_run, and raises no error
meas tran test_bias_min min v(bias_en) from=420n to=495n
meas tran test_run_min min v(run) from=420n to=495n
meas tran test_free_min min v(free_run) from=420n to=495n
meas tran test_error_max max v(error) from=395n to=560n
let test_end = -1
meas tran test_end when v(run)=0.6 fall=5
let test_end_clocks = (test_end - 500n) / clk_period
echo "test_bias_min_v = $&test_bias_min"
echo "test_run_min_v = $&test_run_min"
echo "test_free_run_min_v = $&test_free_min"
echo "test_error_max_v = $&test_error_max"
echo "test_end_clocks = $&test_end_clocks"
let failures = failures + (test_bias_min lt half) + (test_run_min lt half)
let failures = failures + (test_free_min lt half) + (test_error_max gt half)
let failures = failures + (test_end_clocks lt 0) + (test_end_clocks gt 2)

echo "sequencer_failures = $&failures"
rusage time
.endc

.end
