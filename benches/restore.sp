Level restore of one cell, whole macro with the sequencer
.include $ROOT/spice/trimbuf_amp.spice
.include $ROOT/spice/trimbuf.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param q0=1276 dq=420
.param deficit=5m bound=160m
.param settle_a_cycles=128 settle_b_cycles=64

* Supplies
vsupply vdd 0 {vdd}
vlogic vddd 0 {vddd}

* Tester pins on VDDD, 5 ns edges through 1 kOhm
* The clock runs for the reset release and the selection, stops while the readback powers
* up and the tester reads the cell, and runs again for the restore. It reaches only the
* sequencer, so it enters the bridge without a logic cell.
vclk_setup clk_mid 0 pulse(0 {vddd} 0.5u 5n 5n 45n 100n 25)
vclk_restore clk_src clk_mid pulse(0 {vddd} 14.5u 5n 5n 45n 100n 615)
vrst rst_src 0 pwl(0 0 1u 0 1.005u {vddd})
vtest test_src 0 pwl(0 0 2u 0 2.005u {vddd} 76u {vddd} 76.005u 0)
vstart start_src 0 0
vcal_req cal_req_src 0 0
vlvl_req lvl_req_src 0 pwl(0 0 15u 0 15.005u {vddd} 18u {vddd} 18.005u 0)
* SEL_REQ 10 asks for cell b, the cell that the trim lowered
vreq1 req1_src 0 pwl(0 0 1.5u 0 1.505u {vddd})
vreq0 req0_src 0 0
rclk clk_src clk 1k
rrst rst_src rst_n 1k
rtest test_src test_en 1k
rstart start_src start 1k
rcal_req cal_req_src cal_req 1k
rlvl_req lvl_req_src lvl_req 1k
rreq1 req1_src sel_req1 1k
rreq0 req0_src sel_req0 1k

* Tester thresholds from the reading
* The tester reads RB_OUT with cell b selected and stores it. The cell stands 5 mV below
* its stored reading, so VTH_LO is that reading plus the deficit and VTH_HI sits the
* plausibility bound below VTH_LO. The sample and hold is the tester's, outside the macro.
erb_copy rb_copy 0 rb_out 0 1
sread rb_copy held read_gate 0 tester_switch
vread read_gate 0 pwl(0 0 13u 0 13.005u 1 14u 1 14.005u 0)
.model tester_switch sw vt=0.5 vh=0.1 ron=1k roff=1e15
chold held 0 10p
bvth_lo lo_src 0 v = v(held) + deficit
bvth_hi hi_src 0 v = v(held) + deficit - bound
rlo lo_src vth_lo 1k
rhi hi_src vth_hi 1k

* Input at 1.0 V
vin in_src 0 1.0
rin in_src inp 1k

* Macro as a follower into 2 pF, test pin into the tester, the tunnelling driver on TUN_A and TUN_B
xmacro vdd 0 vddd inp out out 0 rb_out vth_hi vth_lo tun_a tun_b test_en_int sel_a sel_b cmp_hi cmp_lo
+ cal open pulse_a pulse_b cmp_cal trimbuf q0={q0} dq={dq}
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

* Bench settings, read back in the control section as resistances
rsetting_settle setting_settle 0 {settle_b_cycles}
rsetting_wait setting_wait 0 {settle_a_cycles}

.control
set num_threads=1
save vsupply#branch vdd vddd test_en lvl_req rb_out vth_lo vth_hi held pulse_a pulse_b tun_a tun_b done pass
+ fail_a fail_b cal open xmacro.fg_a xmacro.fg_b xmacro.xstore_a.stored xmacro.xstore_b.stored
tran 10n 78u
let settle_cycles = @rsetting_settle[resistance]
let wait_cycles = @rsetting_wait[resistance]
let clock = 100n
let half = 0.5 * v(vddd)[0]
let half_hv = 0.5 * v(vdd)[0]
let job_errors = 0

* Check that the operating point left both gates on their stored voltages
let charge_a_uv = 1e6 * (v(xmacro.fg_a)[0] - v(xmacro.xstore_a.stored)[0])
let charge_b_uv = 1e6 * (v(xmacro.fg_b)[0] - v(xmacro.xstore_b.stored)[0])
let job_errors = job_errors + (abs(charge_a_uv) gt 10) + (abs(charge_b_uv) gt 10)

* Read the tester's thresholds
meas tran reading find v(held) at=15u
meas tran target find v(vth_lo) at=15u
let reading_v = reading

* Check the verdict before TEST_EN falls
meas tran done_end find v(done) at=75.5u
meas tran pass_end find v(pass) at=75.5u
meas tran fail_a_end find v(fail_a) at=75.5u
meas tran fail_b_end find v(fail_b) at=75.5u
let job_errors = job_errors + (done_end lt half) + (pass_end lt half) + (fail_a_end gt half) + (fail_b_end gt half)

* Check that recalibration stays idle
meas tran cal_max max v(cal) from=0 to=78u
meas tran open_max max v(open) from=0 to=78u
let job_errors = job_errors + (cal_max gt half) + (open_max gt half)

* Count the pulses by their rising edges, and check that cell b alone is pulsed
let high_a = v(pulse_a) gt half
let high_b = v(pulse_b) gt half
let points = length(high_a)
let rising_a = (high_a[1,points-1] - high_a[0,points-2]) gt 0.5
let rising_b = (high_b[1,points-1] - high_b[0,points-2]) gt 0.5
let other_pulses = floor(mean(rising_a) * length(rising_a) + 0.5)
let pulses = floor(mean(rising_b) * length(rising_b) + 0.5)
meas tran tun_a_max max v(tun_a) from=0 to=78u
let job_errors = job_errors + (other_pulses gt 0) + (tun_a_max gt half_hv) + (pulses lt 1)

* Check that no pulse reaches the cell while TEST_EN is low
meas tran tun_b_before max v(tun_b) from=0 to=2u
meas tran tun_b_after max v(tun_b) from=76.1u to=78u
let job_errors = job_errors + (tun_b_before gt half_hv) + (tun_b_after gt half_hv)

* Check the pulse length where the junction sees it, above 1.5 V at TUN_B
let tunnelling = v(tun_b) gt 1.5
meas tran time_high integ tunnelling from=0 to=78u
let pulse_ns = 1e9 * time_high / (pulses + (pulses lt 1))
let job_errors = job_errors + (abs(pulse_ns / 400 - 1) gt 0.05)

* Check the waits around every pulse
* A decision samples the comparators only after the full wait, so no pulse may start
* less than the wait after LVL_REQ or the previous pulse, and DONE may rise only the
* settling time after the last pulse.
meas tran request_at when v(lvl_req)=half rise=1
meas tran done_at when v(done)=half rise=1
let first_wait_us = 0
let least_settle_us = 1e6
let late_pulses = 0
let sample = 1
let fall_before = request_at
while sample le pulses
  meas tran rise_at when v(pulse_b)=half rise=$&sample
  meas tran fall_at when v(pulse_b)=half fall=$&sample
  let gap = rise_at - fall_before
  if sample eq 1
    let first_wait_us = 1e6 * gap
    let late_pulses = late_pulses + (gap lt wait_cycles * clock)
  else
    let least_settle_us = (1e6 * gap lt least_settle_us) * 1e6 * gap + (1e6 * gap ge least_settle_us) * least_settle_us
    let late_pulses = late_pulses + (gap lt (settle_cycles - 0.5) * clock)
  end
  let fall_before = fall_at
  let sample = sample + 1
end
let last_settle_us = 1e6 * (done_at - fall_before)
let late_pulses = late_pulses + ((done_at - fall_before) lt (settle_cycles - 0.5) * clock)
let job_errors = job_errors + late_pulses

* Take RB_OUT against VTH_LO at the end
meas tran rb_end avg v(rb_out) from=74u to=75.5u
meas tran lo_end avg v(vth_lo) from=74u to=75.5u
let end_mv = 1000 * (rb_end - lo_end)

* 3.3 V supply current during the restore, test mode on
meas tran idd_restore avg i(vsupply) from=request_at to=done_at
let idd_restore_ua = -1e6 * idd_restore
let restore_us = 1e6 * (done_at - request_at)

print charge_a_uv charge_b_uv reading_v pulse_ns first_wait_us least_settle_us last_settle_us restore_us idd_restore_ua
print pulses other_pulses late_pulses end_mv job_errors
.endc
.end
