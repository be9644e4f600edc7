* Whole macro in a recalibration pass, with the sequencer through d_cosim
* The bench that includes it sets the parameters and the sequencer's model.

* Bench settings, read back in the control section as resistances
rsetting_stop setting_stop 0 {stop_time}
rsetting_step setting_step 0 {step_time}
rsetting_named setting_named 0 {1 + named_b}
rsetting_other setting_other 0 {1 + other_sign}

* Supplies
vsupply vdd 0 {vdd}
vlogic vddd 0 {vddd}

* Input at 1.0 V, then a 50 mV step once the pass is over
vin in_src 0 pwl(0 1.0 {step_time} 1.0 {step_time+5n} 1.05)
rin in_src inp 1k

* Offset of the input pair
* A bench current into the first stage's output stands for the pair's mismatch. Unlike a source
* in series with INP, the pass sees it, because it lies inside the amplifier.
iinject 0 xmacro.out1 {offset_current}

* Tester pins on VDDD, 5 ns edges through 1 kOhm
* The clock runs only from the reset release to the end of the pass. It reaches only the
* sequencer, so it enters the bridge without a logic cell, whose 50 ps edges cost the whole
* macro about 150 time steps each and made the pass five times slower.
vclk clk_src 0 pulse(0 {vddd} 0.5u 5n 5n 45n 100n {clock_cycles})
vrst rst_src 0 pwl(0 0 1u 0 1.005u {vddd})
vcal_req cal_req_src 0 pwl(0 0 3u 0 3.005u {vddd})
vtest test_src 0 0
vstart start_src 0 0
vlvl_req lvl_req_src 0 0
* SEL_REQ names the cell that the pass may raise, 10 for cell b, and it moves after time zero
* because d_cosim hands the logic an input only when it changes.
vreq1 req1_src 0 pwl(0 0 1.5u 0 1.505u {named_b*vddd})
vreq0 req0_src 0 0
rclk clk_src clk 1k
rrst rst_src rst_n 1k
rcal_req cal_req_src cal_req 1k
rtest test_src test_en 1k
rstart start_src start 1k
rlvl_req lvl_req_src lvl_req 1k
rreq1 req1_src sel_req1 1k
rreq0 req0_src sel_req0 1k

* Tester thresholds, unused here
vhi vth_hi 0 1.15
vlo vth_lo 0 0.5

* Macro as a follower into 2 pF, test pin into the tester, the tunnelling driver on TUN_A and TUN_B
xmacro vdd 0 vddd inp out out 0 rb_out vth_hi vth_lo tun_a tun_b test_en_int sel_a sel_b cmp_hi cmp_lo
+ cal open pulse_a pulse_b cmp_cal trimbuf q0={q0} dq={dq} age={age} loss_ratio={loss_ratio}
+ tun_rate={tun_rate}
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
.model to_logic adc_bridge in_low={0.5*vddd} in_high={0.5*vddd}

* Sequencer RTL, first node to the top bit of each vector
aseq [d_clk d_rst d_test d_start d_req1 d_req0 d_hi d_lo d_cal_req d_cmp_cal d_lvl_req]
+ [q_sel_a q_sel_b q_done q_pass q_fail_a q_fail_b q_cal q_open q_tun_a q_tun_b q_cal_done q_cal_fail] sequencer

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

* Run the pass
let stop_at = @rsetting_stop[resistance]
let step_at = @rsetting_step[resistance]
let named_b = @rsetting_named[resistance] - 1
let other_sign = @rsetting_other[resistance] - 1
save vsupply#branch vdd vddd in_src inp out cal open pulse_a pulse_b cal_done cal_fail tun_a tun_b xmacro.open_hv xmacro.gate
+ xmacro.fg_a xmacro.fg_b xmacro.xstore_a.stored xmacro.xstore_b.stored
tran 10n $&stop_at
let half = 0.5 * v(vddd)[0]
let half_hv = 0.5 * v(vdd)[0]
let job_errors = 0

* Check that the operating point left both gates on their stored voltages
let charge_a_uv = 1e6 * (v(xmacro.fg_a)[0] - v(xmacro.xstore_a.stored)[0])
let charge_b_uv = 1e6 * (v(xmacro.fg_b)[0] - v(xmacro.xstore_b.stored)[0])
let job_errors = job_errors + (abs(charge_a_uv) gt 10) + (abs(charge_b_uv) gt 10)

* Check that the pass ends with CAL_DONE and without CAL_FAIL
meas tran cal_rise when v(cal)=half rise=1
meas tran cal_fall when v(cal)=half fall=1
meas tran done_end find v(cal_done) at=$&step_at
meas tran fail_max max v(cal_fail) from=0 to=$&stop_at
let job_errors = job_errors + (done_end lt half) + (fail_max gt half)

* Count the pulses by their rising edges, and check that one cell alone is pulsed
* A pass that starts on the side that the named cell can't correct must pulse neither cell.
let high_a = v(pulse_a) gt half
let high_b = v(pulse_b) gt half
let points = length(high_a)
let rising_a = (high_a[1,points-1] - high_a[0,points-2]) gt 0.5
let rising_b = (high_b[1,points-1] - high_b[0,points-2]) gt 0.5
let pulses_a = floor(mean(rising_a) * length(rising_a) + 0.5)
let pulses_b = floor(mean(rising_b) * length(rising_b) + 0.5)
let pulses = pulses_a + pulses_b
let other_pulses = named_b * pulses_a + (1 - named_b) * pulses_b
let job_errors = job_errors + (other_pulses gt 0) + (1 - other_sign) * (pulses lt 1) + other_sign * (pulses gt 0)

* Count the decisions by the edges that end the open phases, one more than the pulses
let high_open = v(open) gt half
let ending = (high_open[0,points-2] - high_open[1,points-1]) gt 0.5
let decisions = floor(mean(ending) * length(ending) + 0.5)
let job_errors = job_errors + (decisions ne pulses + 1)

* Check the pulse length where the junction sees it, above 1.5 V at TUN_A or TUN_B
let tunnelling_1v5 = (v(tun_a) gt 1.5) + (v(tun_b) gt 1.5)
meas tran time_high integ tunnelling_1v5 from=0 to=$&stop_at
let pulse_ns = 1e9 * time_high / (pulses + (pulses lt 1))
let job_errors = job_errors + (pulses ge 1) * (abs(pulse_ns / 400 - 1) gt 0.05)

* Check that no pulse overlaps an open phase at VDD level
let tunnelling = (v(tun_a) gt half_hv) + (v(tun_b) gt half_hv)
let overlap = tunnelling * (v(xmacro.open_hv) gt half_hv)
meas tran overlap_time integ overlap from=0 to=$&stop_at
let job_errors = job_errors + (overlap_time gt 0)

* Check each decision
* No pulse may be high at a sample, the edge that ends each open phase. The settled offset before
* each opening must show the sign that the named cell corrects up to the last decision and the
* other sign there, so a pass that ends a pulse early or late counts. Cell b's pulses correct a
* positive offset. An offset within 25 uV of zero may read either way, which is the comparator's
* worst trip error of 6.6 mV over the open phase's gain of at least 230.
let offset = v(out) - v(inp)
let band_uv = 25
let correctable = 2 * named_b - 1
let sample = 1
let late_pulses = 0
let wrong_decisions = 0
let start_uv = 0
while sample le pulses + 1
  meas tran sample_at when v(open)=half fall=$&sample
  meas tran pulse_level_a find v(pulse_a) at=$&sample_at
  meas tran pulse_level_b find v(pulse_b) at=$&sample_at
  let late_pulses = late_pulses + (pulse_level_a gt half) + (pulse_level_b gt half)
  meas tran opened_at when v(open)=half rise=$&sample
  let settled_from = opened_at - 300e-9
  let settled_to = opened_at - 20e-9
  meas tran settled avg offset from=$&settled_from to=$&settled_to
  let sampled_at = sample_at - 10e-9
  meas tran swing find offset at=$&sampled_at
  let settled_uv = settled * 1e6
  let swing_mv = swing * 1e3
  echo decision $&sample: offset $&settled_uv uV before opening, OUT - INP $&swing_mv mV at the sample
  if sample eq 1
    let start_uv = settled_uv
  end
  if sample le pulses
    let wrong_decisions = wrong_decisions + (((settled_uv * correctable) le 0) and (abs(settled_uv) gt band_uv))
  else
    let wrong_decisions = wrong_decisions + (((settled_uv * correctable) ge 0) and (abs(settled_uv) gt band_uv))
  end
  let sample = sample + 1
end
let job_errors = job_errors + late_pulses + wrong_decisions

* Check the follower 10 us after CAL falls, and its offset
let window_start = step_at - 2e-6
let window_end = step_at - 0.2e-6
let settle_check = cal_fall + 10e-6
let step_window = stop_at - 1e-6
meas tran out_settled avg v(out) from=$&window_start to=$&window_end
meas tran out_10us find v(out) at=$&settle_check
let settle_error_mv = 1000 * abs(out_10us - out_settled)
meas tran offset_after avg offset from=$&window_start to=$&window_end
let offset_mv = 1000 * abs(offset_after)
let offset_signed_uv = 1e6 * offset_after
let offset_change_uv = abs(1e6 * offset_after - start_uv)
let job_errors = job_errors + (settle_error_mv gt 1)

* Check that INM closes the loop again, by a 50 mV input step
meas tran gate_error avg v(xmacro.gate) from=$&window_start to=$&window_end
let gate_error_mv = 1000 * abs(gate_error - out_settled)
meas tran step_error avg offset from=$&step_window to=$&stop_at
let step_error_mv = 1000 * abs(step_error - offset_after)
let job_errors = job_errors + (gate_error_mv gt 1) + (step_error_mv gt 1)

let pass_us = (cal_fall - cal_rise) * 1e6

* 3.3 V supply current while CAL is high, test mode off
meas tran idd_pass avg i(vsupply) from=$&cal_rise to=$&cal_fall
let idd_pass_ua = -1e6 * idd_pass
print idd_pass_ua
print charge_a_uv charge_b_uv pass_us pulse_ns settle_error_mv gate_error_mv step_error_mv overlap_time late_pulses wrong_decisions
print pulses decisions other_pulses offset_signed_uv offset_change_uv offset_mv job_errors
.endc
