Whole macro at work
.include $ROOT/spice/trimbuf_amp.spice
.include $ROOT/spice/trimbuf.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param q0=1276 dq=725
.param window_lo=0.50 window_hi=1.15 forced_lo=0.65

* Supplies ramped in 2 us
vsupply vdd 0 pwl(0 0 2u {vdd})
vlogic vddd 0 pwl(0 0 2u {vddd})

* Tester pins on VDDD, 5 ns edges through 1 kOhm
* The clock runs only for the reset release and the two passes. It reaches only the
* sequencer, so it enters the bridge without a logic cell, whose 50 ps edges cost the
* whole macro about 150 time steps each and made this transient five times slower.
vclk_reset clk_mid 0 pulse(0 {vddd} 2.1u 5n 5n 45n 100n 40)
vclk_passes clk_src clk_mid pulse(0 {vddd} 55u 5n 5n 45n 100n 490)
vrst rst_src 0 pwl(0 0 3u 0 3.005u {vddd})
vtest test_src 0 pwl(0 0 55u 0 55.005u {vddd} 102u {vddd} 102.005u 0)
vstart start_src 0 pwl(0 0 57u 0 57.005u {vddd} 60u {vddd} 60.005u 0 80u 0 80.005u {vddd} 83u {vddd} 83.005u 0)
vreq1 req1_src 0 0
vreq0 req0_src 0 0
vcal_req cal_req_src 0 0
vlvl_req lvl_req_src 0 0
rclk clk_src clk 1k
rrst rst_src rst_n 1k
rtest test_src test_en 1k
rstart start_src start 1k
rreq1 req1_src sel_req1 1k
rreq0 req0_src sel_req0 1k
rcal_req cal_req_src cal_req 1k
rlvl_req lvl_req_src lvl_req 1k

* Tester thresholds, moved off cell b for the second pass
vlo lo_src 0 pwl(0 {window_lo} 78u {window_lo} 78.1u {forced_lo})
vhi hi_src 0 {window_hi}
rlo lo_src vth_lo 1k
rhi hi_src vth_hi 1k

* Input at 1.0 V for the offsets, then a 0.8 to 1.2 V step
vin in_src 0 pwl(0 1.0 112u 1.0 112.1u 0.8 118u 0.8 118.1u 1.2)
rin in_src inp 1k

* Macro as a follower into 2 pF, test pin into the tester
* The cells are held at the ends of the trim window until 20 us, as a tester programs them
* with the macro powered. Released from the start, they would settle about 30 mV higher.
xmacro vdd 0 vddd inp out out 0 rb_out vth_hi vth_lo tun_a tun_b test_en_int sel_a sel_b cmp_hi cmp_lo
+ cal open pulse_a pulse_b cmp_cal trimbuf q0={q0} dq={dq} release=20u
cload out 0 2p
cpin rb_out 0 10p
rpin rb_out 0 10meg
ctun_a tun_a 0 1p
ctun_b tun_b 0 1p

* Input cells and bridges into the sequencer
xin_rst rst_b rst_n vddd 0 sg13g2_buf_1
xin_test test_b test_en vddd 0 sg13g2_buf_1
xin_start start_b start vddd 0 sg13g2_buf_1
xin_req1 req1_b sel_req1 vddd 0 sg13g2_buf_1
xin_req0 req0_b sel_req0 vddd 0 sg13g2_buf_1
xin_hi hi_b cmp_hi vddd 0 sg13g2_buf_1
xin_lo lo_b cmp_lo vddd 0 sg13g2_buf_1
xin_cal_req cal_req_b cal_req vddd 0 sg13g2_buf_1
xin_cmp_cal cmp_cal_b cmp_cal vddd 0 sg13g2_buf_1
xin_lvl_req lvl_req_b lvl_req vddd 0 sg13g2_buf_1
xin_test_int test_en_int test_en vddd 0 sg13g2_buf_1
ain [clk rst_b test_b start_b req1_b req0_b hi_b lo_b cal_req_b cmp_cal_b lvl_req_b]
+ [d_clk d_rst d_test d_start d_req1 d_req0 d_hi d_lo d_cal_req d_cmp_cal d_lvl_req] to_logic
* One threshold, since a band between in_low and in_high reaches the Verilog as x and clocks twice
.model to_logic adc_bridge in_low={0.5*vddd} in_high={0.5*vddd}

* Sequencer RTL, first node to the top bit of each vector
aseq [d_clk d_rst d_test d_start d_req1 d_req0 d_hi d_lo d_cal_req d_cmp_cal d_lvl_req]
+ [q_sel_a q_sel_b q_done q_pass q_fail_a q_fail_b q_cal q_open q_tun_a q_tun_b q_cal_done q_cal_fail] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/fg_check_seq_cosim"]

* Bridges and output cells back to the analog
aout [q_sel_a q_sel_b q_done q_pass q_fail_a q_fail_b q_cal q_open q_tun_a q_tun_b q_cal_done q_cal_fail]
+ [sel_a_d sel_b_d done_d pass_d fail_a_d fail_b_d cal_d open_d pulse_a_d pulse_b_d cal_done_d cal_fail_d] to_analog
.model to_analog dac_bridge out_low=0 out_high={vddd} t_rise=1n t_fall=1n
xout_sel_a sel_a sel_a_d vddd 0 sg13g2_buf_1
xout_sel_b sel_b sel_b_d vddd 0 sg13g2_buf_1
xout_done done done_d vddd 0 sg13g2_buf_1
xout_pass pass pass_d vddd 0 sg13g2_buf_1
xout_fail_a fail_a fail_a_d vddd 0 sg13g2_buf_1
xout_fail_b fail_b fail_b_d vddd 0 sg13g2_buf_1
xout_cal cal cal_d vddd 0 sg13g2_buf_1
xout_open open open_d vddd 0 sg13g2_buf_1
xout_pulse_a pulse_a pulse_a_d vddd 0 sg13g2_buf_1
xout_pulse_b pulse_b pulse_b_d vddd 0 sg13g2_buf_1
xout_cal_done cal_done cal_done_d vddd 0 sg13g2_buf_1
xout_cal_fail cal_fail cal_fail_d vddd 0 sg13g2_buf_1

* Pad loads on the tester outputs
cdone done 0 1p
cpass pass 0 1p
cfail_a fail_a 0 1p
cfail_b fail_b 0 1p
ccal_done cal_done 0 1p
ccal_fail cal_fail 0 1p

.control
set num_threads=1
save vddd in_src out rb_out cmp_hi cmp_lo sel_b done pass fail_a fail_b xmacro.fg_a xmacro.fg_b vsupply#branch cal open cal_done cal_fail
tran 10n 135u
let offset = v(out) - v(in_src)
meas tran vddd_final find v(vddd) at=50u
let half = 0.5 * vddd_final
let job_errors = 0

* Check the bias 50 us after the ramp against its final value
meas tran idd_early avg i(vsupply) from=51u to=52u
meas tran idd_final avg i(vsupply) from=133u to=134u
let bias_error_pct = 100 * abs(idd_early / idd_final - 1)
let job_errors = job_errors + (bias_error_pct gt 5)

* Check the comparator outputs while TEST_EN is low
meas tran cmp_hi_idle find v(cmp_hi) at=50u
meas tran cmp_lo_idle find v(cmp_lo) at=50u
let job_errors = job_errors + (cmp_hi_idle gt 0.1 * vddd_final) + (cmp_lo_idle gt 0.1 * vddd_final)

* Check that recalibration stays idle with CAL_REQ low
meas tran cal_max max v(cal) from=5u to=134u
meas tran open_max max v(open) from=5u to=134u
meas tran cal_done_end find v(cal_done) at=134u
meas tran cal_fail_end find v(cal_fail) at=134u
let job_errors = job_errors + (cal_max gt half) + (open_max gt half) + (cal_done_end gt half) + (cal_fail_end gt half)

* Hold the FG voltages and the offset before test mode
meas tran fg_a_held avg v(xmacro.fg_a) from=50u to=54u
meas tran fg_b_held avg v(xmacro.fg_b) from=50u to=54u
meas tran offset_before avg offset from=50u to=54u

* Check the first pass, window around both cells
meas tran pass1_done find v(done) at=79u
meas tran pass1_pass find v(pass) at=79u
meas tran pass1_fail_a find v(fail_a) at=79u
meas tran pass1_fail_b find v(fail_b) at=79u
let job_errors = job_errors + (pass1_done lt half) + (pass1_pass lt half)
let job_errors = job_errors + (pass1_fail_a gt half) + (pass1_fail_b gt half)

* Check that the second START clears the results
meas tran pass2_cleared find v(done) at=81u
let job_errors = job_errors + (pass2_cleared gt half)

* Check the second pass, window moved off cell b
meas tran pass2_done find v(done) at=101u
meas tran pass2_pass find v(pass) at=101u
meas tran pass2_fail_a find v(fail_a) at=101u
meas tran pass2_fail_b find v(fail_b) at=101u
let job_errors = job_errors + (pass2_done lt half) + (pass2_pass gt half)
let job_errors = job_errors + (pass2_fail_a gt half) + (pass2_fail_b lt half)

* Read RB_OUT at each sample instant, one cycle before sel_b rises and as DONE rises
meas tran select_b1 when v(sel_b)=0.6 rise=1
meas tran done1 when v(done)=0.6 rise=1
meas tran select_b2 when v(sel_b)=0.6 rise=2
meas tran done2 when v(done)=0.6 rise=2
meas tran rb_a1 find v(rb_out) at=select_b1-100n
meas tran rb_b1 find v(rb_out) at=done1-10n
meas tran rb_a2 find v(rb_out) at=select_b2-100n
meas tran rb_b2 find v(rb_out) at=done2-10n
let readback_errors = vector(4)
let readback_errors[0] = 1000 * (rb_a1 - fg_a_held)
let readback_errors[1] = 1000 * (rb_b1 - fg_b_held)
let readback_errors[2] = 1000 * (rb_a2 - fg_a_held)
let readback_errors[3] = 1000 * (rb_b2 - fg_b_held)
let readback_mv = vecmax(abs(readback_errors))
let job_errors = job_errors + (readback_mv gt 15)

* Check the offset after the test-mode visit
meas tran offset_after avg offset from=108u to=112u
let offset_shift_mv = 1000 * abs(offset_after - offset_before)
let job_errors = job_errors + (offset_shift_mv gt 0.2)

* Check the follower step 10 us on
meas tran step_final avg v(out) from=133u to=135u
meas tran step_at_10us find v(out) at=128.1u
let settle_error_mv = 1000 * abs(step_at_10us - step_final)
meas tran follow_error avg offset from=133u to=135u
let follow_error_mv = 1000 * abs(follow_error)
let job_errors = job_errors + (settle_error_mv gt 1) + (follow_error_mv gt 30)

let offset_before_mv = 1000 * offset_before
print bias_error_pct readback_mv offset_before_mv offset_shift_mv settle_error_mv follow_error_mv
print job_errors
.endc
.end
