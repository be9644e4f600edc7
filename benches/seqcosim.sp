fg_check_seq in ngspice through d_cosim
.param rb_level=0.9
.param lo_pass=0.85 hi_pass=0.95
.param lo_fail=0.80 hi_fail=0.85

.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* Supplies
vsup vdd 0 {vdd}
vdig vddd 0 {vddd}

* Bias from the macro's own reference, always on
xbias vdd 0 vdd vbp vbn bias_gen

* Tester pins on vddd, 5 ns edges through 1 kOhm
vclk clk_src 0 pulse(0 {vddd} 0.1u 5n 5n 45n 100n)
vrst rst_src 0 pwl(0 0 1u 0 1.005u {vddd})
vtest test_src 0 pwl(0 0 0.5u 0 0.505u {vddd} 47u {vddd} 47.005u 0)
vstart start_src 0 pwl(0 0 1.5u 0 1.505u {vddd} 3.5u {vddd} 3.505u 0 25u 0 25.005u {vddd} 27u {vddd} 27.005u 0)
vreq1 req1_src 0 pwl(0 0 0.2u 0 0.205u {vddd} 0.4u {vddd} 0.405u 0)
vreq0 req0_src 0 pwl(0 0 0.3u 0 0.305u {vddd} 0.6u {vddd} 0.605u 0)
vcalreq calreq_src 0 pwl(0 0 48.05u 0 48.055u {vddd} 49.05u {vddd} 49.055u 0)
vlvlreq lvlreq_src 0 0
rclk clk_src clk 1k
rrst rst_src rst_n 1k
rtest test_src test_en 1k
rstart start_src start 1k
rreq1 req1_src sel_req1 1k
rreq0 req0_src sel_req0 1k
rcalreq calreq_src cal_req 1k
rlvlreq lvlreq_src lvl_req 1k

* Comparator enable, TEST_EN at vdd as level_up will give it
ven en_src 0 pwl(0 0 0.5u 0 0.505u {vdd} 47u {vdd} 47.005u 0)
ren en_src cmp_en 1k

* Readback pin and tester thresholds, window moved below RB_OUT for the second pass
vrb rb_src 0 {rb_level}
vlo lo_src 0 pwl(0 {lo_pass} 22u {lo_pass} 22.1u {lo_fail})
vhi hi_src 0 pwl(0 {hi_pass} 22u {hi_pass} 22.1u {hi_fail})
rrb rb_src rb_out 1k
rlo lo_src vth_lo 1k
rhi hi_src vth_hi 1k

* Window comparators
xcmp_hi vdd 0 vddd cmp_en vbp rb_out vth_hi cmp_hi window_cmp
xcmp_lo vdd 0 vddd cmp_en vbp rb_out vth_lo cmp_lo window_cmp

* Follower output for the recalibration pass, below INP for the first decision and above it for the second
vinp inp_src 0 1.0
vout out_src 0 pwl(0 0.98 60u 0.98 60.005u 1.02)
rinp inp_src inp 1k
rout out_src out 1k

* Recalibration comparator, high while OUT is below INP, powered by CAL through a level shifter
xcal_up vddd vdd 0 cal cal_en cal_en_b level_up
xcmp_cal vdd 0 vddd cal_en vbp inp out cmp_cal window_cmp_cal

* Input cells and bridges into the sequencer
xin_clk clk_b clk vddd 0 sg13g2_buf_1
xin_rst rst_b rst_n vddd 0 sg13g2_buf_1
xin_test test_b test_en vddd 0 sg13g2_buf_1
xin_start start_b start vddd 0 sg13g2_buf_1
xin_req1 req1_b sel_req1 vddd 0 sg13g2_buf_1
xin_req0 req0_b sel_req0 vddd 0 sg13g2_buf_1
xin_hi hi_b cmp_hi vddd 0 sg13g2_buf_1
xin_lo lo_b cmp_lo vddd 0 sg13g2_buf_1
xin_calreq calreq_b cal_req vddd 0 sg13g2_buf_1
xin_cmpcal cmpcal_b cmp_cal vddd 0 sg13g2_buf_1
xin_lvlreq lvlreq_b lvl_req vddd 0 sg13g2_buf_1
ain [clk_b rst_b test_b start_b req1_b req0_b hi_b lo_b calreq_b cmpcal_b lvlreq_b]
+ [d_clk d_rst d_test d_start d_req1 d_req0 d_hi d_lo d_calreq d_cmpcal d_lvlreq] to_logic
* Give the bridge one threshold, because a band between in_low and in_high
* hands the Verilog an x, and 0 to x to 1 clocks every flop twice.
.model to_logic adc_bridge in_low={0.5*vddd} in_high={0.5*vddd}

* Sequencer RTL, first node to the top bit of each vector
aseq [d_clk d_rst d_test d_start d_req1 d_req0 d_hi d_lo d_calreq d_cmpcal d_lvlreq]
+ [q_sel_a q_sel_b q_done q_pass q_fail_a q_fail_b q_cal q_open q_tun_a q_tun_b q_cal_done q_cal_fail] dut
.model dut d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/fg_check_seq_cosim"]

* Bridges and output cells back to the analog
aout [q_sel_a q_sel_b q_done q_pass q_fail_a q_fail_b q_cal q_open q_tun_a q_tun_b q_cal_done q_cal_fail]
+ [sel_a_d sel_b_d done_d pass_d fail_a_d fail_b_d cal_d open_d tun_a_d tun_b_d cal_done_d cal_fail_d] to_analog
.model to_analog dac_bridge out_low=0 out_high={vddd} t_rise=1n t_fall=1n
xout_sel_a sel_a sel_a_d vddd 0 sg13g2_buf_1
xout_sel_b sel_b sel_b_d vddd 0 sg13g2_buf_1
xout_done done done_d vddd 0 sg13g2_buf_1
xout_pass pass pass_d vddd 0 sg13g2_buf_1
xout_fail_a fail_a fail_a_d vddd 0 sg13g2_buf_1
xout_fail_b fail_b fail_b_d vddd 0 sg13g2_buf_1
xout_cal cal cal_d vddd 0 sg13g2_buf_1
xout_open open open_d vddd 0 sg13g2_buf_1
xout_tun_a tun_a tun_a_d vddd 0 sg13g2_buf_1
xout_tun_b tun_b tun_b_d vddd 0 sg13g2_buf_1
xout_cal_done cal_done cal_done_d vddd 0 sg13g2_buf_1
xout_cal_fail cal_fail cal_fail_d vddd 0 sg13g2_buf_1

* Loads on the outputs, a level shifter input or a pad's wire
csel_a sel_a 0 20f
csel_b sel_b 0 20f
cdone done 0 100f
cpass pass 0 100f
cfail_a fail_a 0 100f
cfail_b fail_b 0 100f
copen open 0 20f
ctun_a tun_a 0 20f
ctun_b tun_b 0 20f
ccal_done cal_done 0 100f
ccal_fail cal_fail 0 100f

.control
set num_threads=1
save vddd cmp_hi cmp_lo sel_a sel_b done pass fail_a fail_b cmp_cal cal open tun_a tun_b cal_done cal_fail
echo "seqcosim: two test passes and a recalibration pass at 10 MHz"
tran 50n 70u

* Resample on the 50 ns grid and read a level at a time
linearize
define at(signal, instant) signal[floor(instant/50n)]
let half = at(v(vddd), 1u)/2
let seq_errors = 0

* Check that reset keeps cell a on while test mode powers the readback
let seq_errors = seq_errors + (at(v(sel_a), 0.9u) lt half)
let seq_errors = seq_errors + (at(v(sel_b), 0.9u) gt half)

* Check the first pass, window around RB_OUT
let seq_errors = seq_errors + (at(v(cmp_lo), 1.4u) lt half)
let seq_errors = seq_errors + (at(v(cmp_hi), 1.4u) gt half)
let seq_errors = seq_errors + (at(v(done), 10u) gt half)
let seq_errors = seq_errors + (at(v(sel_a), 10u) lt half)
let seq_errors = seq_errors + (at(v(sel_b), 10u) gt half)
let seq_errors = seq_errors + (at(v(sel_a), 18u) gt half)
let seq_errors = seq_errors + (at(v(sel_b), 18u) lt half)
let pass1_done = at(v(done), 23.5u) gt half
let pass1_pass = at(v(pass), 23.5u) gt half
let seq_errors = seq_errors + (pass1_done lt 1) + (pass1_pass lt 1)
let seq_errors = seq_errors + (at(v(fail_a), 23.5u) gt half)
let seq_errors = seq_errors + (at(v(fail_b), 23.5u) gt half)
let seq_errors = seq_errors + (at(v(sel_a), 23.5u) lt half)
let seq_errors = seq_errors + (at(v(sel_b), 23.5u) gt half)

* Check the second pass, window below RB_OUT
let seq_errors = seq_errors + (at(v(cmp_lo), 24.5u) lt half)
let seq_errors = seq_errors + (at(v(cmp_hi), 24.5u) lt half)
let seq_errors = seq_errors + (at(v(done), 27u) gt half)
let seq_errors = seq_errors + (at(v(pass), 27u) gt half)
let seq_errors = seq_errors + (at(v(done), 46u) lt half)
let seq_errors = seq_errors + (at(v(pass), 46u) gt half)
let pass2_fail_a = at(v(fail_a), 46u) gt half
let pass2_fail_b = at(v(fail_b), 46u) gt half
let seq_errors = seq_errors + (pass2_fail_a lt 1) + (pass2_fail_b lt 1)

* Check the recalibration pass, one pulse on cell a and a change of sign
* CAL rises at 48.3 us, OPEN at 51.5 us and 61.1 us, and the samples fall at 57.9 us and 67.5 us.
let seq_errors = seq_errors + (at(v(cal), 48u) gt half) + (at(v(sel_a), 48u) gt half)
let seq_errors = seq_errors + (at(v(cal), 50u) lt half) + (at(v(open), 50u) gt half)
let seq_errors = seq_errors + (at(v(cmp_cal), 57u) lt half)
let seq_errors = seq_errors + (at(v(open), 57u) lt half) + (at(v(tun_a), 57u) gt half)
let seq_errors = seq_errors + (at(v(open), 58.1u) gt half) + (at(v(tun_a), 58.1u) lt half)
let seq_errors = seq_errors + (at(v(tun_a), 58.5u) gt half)
let seq_errors = seq_errors + (at(v(cmp_cal), 66u) gt half) + (at(v(open), 66u) lt half)
let seq_errors = seq_errors + (at(v(cal_done), 66u) gt half)
meas tran tun_a_high when v(tun_a)=half rise=1
meas tran tun_a_low when v(tun_a)=half fall=1
meas tran tun_b_peak max v(tun_b) from=47u to=70u
let tun_a_ns = (tun_a_low - tun_a_high)/1n
let seq_errors = seq_errors + (tun_a_ns lt 395) + (tun_a_ns gt 405) + (tun_b_peak gt half)
let cal_done_end = at(v(cal_done), 69u) gt half
let cal_fail_end = at(v(cal_fail), 69u) gt half
let seq_errors = seq_errors + (cal_done_end lt 1) + (cal_fail_end gt 0)
let seq_errors = seq_errors + (at(v(cal), 69u) gt half) + (at(v(open), 69u) gt half)

print pass1_pass pass1_done pass2_fail_a pass2_fail_b tun_a_ns cal_done_end cal_fail_end seq_errors
.endc
.end
