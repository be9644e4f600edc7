cal_switch on-resistance, break before make, charge step and dip integral
.param vsig=0.9

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* Supplies
vsup vdd 0 {vdd}
vdig vddd 0 {vddd}

* Hold one switch closed (open low) and one open (open high)
vlow low_src 0 0
vhigh high_src 0 {vdd}
rclosed_open low_src closed_open 1k
rclosed_open_n high_src closed_open_n 1k
ropened_open high_src opened_open 1k
ropened_open_n low_src opened_open_n 1k

* Drive the conducting side from vsig, the other from mid-range
vsig sig_src 0 {vsig} ac 1
vmid mid_src 0 0.9
rclosed_inm sig_src closed_inm 1k
rclosed_inp mid_src closed_inp 1k
ropened_inp sig_src opened_inp 1k
ropened_inm mid_src opened_inm 1k
xclosed vdd 0 closed_open closed_open_n closed_inp closed_inm closed_gate cal_switch
xopened vdd 0 opened_open opened_open_n opened_inp opened_inm opened_gate cal_switch

* Load each gate as the input pair does, and pull a test current through the TG
xclosed_load closed_gate 0 cparasitic C=150f
xopened_load opened_gate 0 cparasitic C=150f
iclosed closed_gate 0 10u
iopened opened_gate 0 10u

* Switch open through a logic buffer and a real level_up
vopen open_src 0 pulse(0 {vddd} 20n 5n 5n 200n 400n)
rdrv_lo open_src drv_lo 1k
rdrv_mid open_src drv_mid 1k
rdrv_hi open_src drv_hi 1k
xbuf_lo a_lo drv_lo vddd 0 sg13g2_buf_1
xbuf_mid a_mid drv_mid vddd 0 sg13g2_buf_1
xbuf_hi a_hi drv_hi vddd 0 sg13g2_buf_1
xshift_lo vddd vdd 0 a_lo open_lo open_n_lo level_up
xshift_mid vddd vdd 0 a_mid open_mid open_n_mid level_up
xshift_hi vddd vdd 0 a_hi open_hi open_n_hi level_up

* Hold inp and inm at one level each, so any step on gate is injected charge
vlevel_lo level_lo 0 0.5
vlevel_mid level_mid 0 1.0
vlevel_hi level_hi 0 1.5
rinp_lo level_lo inp_lo 1k
rinm_lo level_lo inm_lo 1k
rinp_mid level_mid inp_mid 1k
rinm_mid level_mid inm_mid 1k
rinp_hi level_hi inp_hi 1k
rinm_hi level_hi inm_hi 1k
xsw_lo vdd 0 open_lo open_n_lo inp_lo inm_lo gate_lo cal_switch
xsw_mid vdd 0 open_mid open_n_mid inp_mid inm_mid gate_mid cal_switch
xsw_hi vdd 0 open_hi open_n_hi inp_hi inm_hi gate_hi cal_switch
xload_lo gate_lo 0 cparasitic C=150f
xload_mid gate_mid 0 cparasitic C=150f
xload_hi gate_hi 0 cparasitic C=150f

* Load each inp as the non-inverting gate of the pair does
xload_inp_lo inp_lo 0 cparasitic C=150f
xload_inp_mid inp_mid 0 cparasitic C=150f
xload_inp_hi inp_hi 0 cparasitic C=150f

.control
set num_threads=1
let itest = @iclosed[dc]
let cgate = 150e-15

* Sweep the conducting TG of each switch
echo "calswitch: on-resistance from 0.3 to 1.5 V"
save closed_inm closed_gate opened_inp opened_gate
dc vsig 0.3 1.52 0.02
let ron_inm = (v(closed_inm) - v(closed_gate)) / itest
let ron_inp = (v(opened_inp) - v(opened_gate)) / itest
meas dc ron_inm_03 find ron_inm at=0.3
meas dc ron_inp_03 find ron_inp at=0.3
meas dc ron_inm_09 find ron_inm at=0.9
meas dc ron_inp_09 find ron_inp at=0.9
meas dc ron_inm_15 find ron_inm at=1.5
meas dc ron_inp_15 find ron_inp at=1.5
meas dc ron_inm_max max ron_inm from=0.5 to=1.501
meas dc ron_inp_max max ron_inp from=0.5 to=1.501
let ron_max_ohm = max(ron_inm_max, ron_inp_max)
print ron_inm_max ron_inp_max ron_max_ohm

* Find the pole of each TG into 0.15 pF at 1.5 V, where it is slowest
echo "calswitch: pole into the gate load at 1.5 V"
alter vsig dc = 1.5
save closed_inm closed_gate opened_inp opened_gate sig_src
ac dec 40 10meg 100g
let gain_inm = db(v(closed_gate) / v(closed_inm))
let gain_inp = db(v(opened_gate) / v(opened_inp))
meas ac pole_inm when gain_inm=-3
meas ac pole_inp when gain_inp=-3
let pole_mhz = 1e-6 * min(pole_inm, pole_inp)

* Take the capacitance that the closed switch adds on inm and gate at 10 MHz
let y_inm = (v(sig_src) - v(closed_inm)) / 1000 / v(closed_inm)
let c_inm = imag(y_inm) / (2 * pi * frequency)
meas ac c_inm_total find c_inm at=10meg
let c_switch_ff = 1e15 * (c_inm_total - cgate)
print pole_mhz c_switch_ff

* Switch open up at 20 ns and down at 220 ns
echo "calswitch: break before make, open through level_up"
save a_lo a_mid a_hi gate_lo gate_mid gate_hi inp_lo inp_mid inp_hi vdd vddd
save xsw_lo.en_inm xsw_lo.en_inm_b xsw_lo.en_inp xsw_lo.en_inp_b
save xsw_mid.en_inm xsw_mid.en_inm_b xsw_mid.en_inp xsw_mid.en_inp_b
save xsw_hi.en_inm xsw_hi.en_inm_b xsw_hi.en_inp xsw_hi.en_inp_b
tran 0.02n 420n

* Name the four TG gate drives of each switch
let en_inm_lo = v(xsw_lo.en_inm)
let en_inm_b_lo = v(xsw_lo.en_inm_b)
let en_inp_lo = v(xsw_lo.en_inp)
let en_inp_b_lo = v(xsw_lo.en_inp_b)
let en_inm_mid = v(xsw_mid.en_inm)
let en_inm_b_mid = v(xsw_mid.en_inm_b)
let en_inp_mid = v(xsw_mid.en_inp)
let en_inp_b_mid = v(xsw_mid.en_inp_b)
let en_inm_hi = v(xsw_hi.en_inm)
let en_inm_b_hi = v(xsw_hi.en_inm_b)
let en_inp_hi = v(xsw_hi.en_inp)
let en_inp_b_hi = v(xsw_hi.en_inp_b)
let thr_low = 0.1 * v(vdd)
let thr_high = 0.9 * v(vdd)
let thr_logic = 0.5 * v(vddd)
let gap_ns = 1e3
let step_fc = 0
let glitch_mv = 0
let dip_integral_mv_ns = 0
let dip_settle_ns = 0
foreach k lo mid hi
  * Time the last turn-off and the first turn-on on each edge
  meas tran inm_off_n_$k when en_inm_$k=thr_low fall=1
  meas tran inm_off_p_$k when en_inm_b_$k=thr_high rise=1
  meas tran inp_on_n_$k when en_inp_$k=thr_low rise=1
  meas tran inp_on_p_$k when en_inp_b_$k=thr_high fall=1
  meas tran inp_off_n_$k when en_inp_$k=thr_low fall=1
  meas tran inp_off_p_$k when en_inp_b_$k=thr_high rise=1
  meas tran inm_on_n_$k when en_inm_$k=thr_low rise=1 td=100n
  meas tran inm_on_p_$k when en_inm_b_$k=thr_high fall=1 td=100n
  let gap_open_ns_$k = 1e9 * (min(inp_on_n_$k, inp_on_p_$k) - max(inm_off_n_$k, inm_off_p_$k))
  let gap_close_ns_$k = 1e9 * (min(inm_on_n_$k, inm_on_p_$k) - max(inp_off_n_$k, inp_off_p_$k))
  let gap_ns = min(gap_ns, min(gap_open_ns_$k, gap_close_ns_$k))

  * Take the charge that the break leaves on gate, at the first device of the make
  meas tran before_open_$k find v(gate_$k) at=15n
  meas tran before_close_$k find v(gate_$k) at=215n
  meas tran make_open_n_$k find v(gate_$k) when en_inp_$k=thr_low rise=1
  meas tran make_open_p_$k find v(gate_$k) when en_inp_b_$k=thr_high fall=1
  meas tran make_close_n_$k find v(gate_$k) when en_inm_$k=thr_low rise=1 td=100n
  meas tran make_close_p_$k find v(gate_$k) when en_inm_b_$k=thr_high fall=1 td=100n
  let first_open_n = inp_on_n_$k lt inp_on_p_$k
  let first_close_n = inm_on_n_$k lt inm_on_p_$k
  let make_open_$k = first_open_n * make_open_n_$k + (1 - first_open_n) * make_open_p_$k
  let make_close_$k = first_close_n * make_close_n_$k + (1 - first_close_n) * make_close_p_$k
  let step_open_fc_$k = 1e15 * cgate * (make_open_$k - before_open_$k)
  let step_close_fc_$k = 1e15 * cgate * (make_close_$k - before_close_$k)
  let step_fc = max(step_fc, max(abs(step_open_fc_$k), abs(step_close_fc_$k)))

  * Take the largest excursion on gate after each edge
  meas tran low_open_$k min v(gate_$k) from=15n to=120n
  meas tran high_open_$k max v(gate_$k) from=15n to=120n
  meas tran low_close_$k min v(gate_$k) from=215n to=320n
  meas tran high_close_$k max v(gate_$k) from=215n to=320n
  let glitch_open_mv_$k = 1000 * max(before_open_$k - low_open_$k, high_open_$k - before_open_$k)
  let glitch_close_mv_$k = 1000 * max(before_close_$k - low_close_$k, high_close_$k - before_close_$k)
  let glitch_mv = max(glitch_mv, max(glitch_open_mv_$k, glitch_close_mv_$k))

  * Check that gate settles back to its level
  meas tran settled_open_$k find v(gate_$k) at=180n
  meas tran settled_close_$k find v(gate_$k) at=400n
  let settle_uv_$k = 1e6 * max(abs(settled_open_$k - before_open_$k), abs(settled_close_$k - before_close_$k))
  * Integrate inp less gate from the edge of open until gate is back within 1 mV
  let dip_$k = v(inp_$k) - v(gate_$k)
  let dip_abs_$k = abs(dip_$k)
  meas tran edge_$k when v(a_$k)=thr_logic rise=1
  meas tran back_$k when dip_abs_$k=1m cross=last from=15n to=180n
  let dip_from = edge_$k
  let dip_to = back_$k
  meas tran area_$k integ dip_$k from=$&dip_from to=$&dip_to
  let dip_mv_ns_$k = 1e12 * area_$k
  let dip_ns_$k = 1e9 * (back_$k - edge_$k)
  let dip_integral_mv_ns = max(dip_integral_mv_ns, abs(dip_mv_ns_$k))
  let dip_settle_ns = max(dip_settle_ns, dip_ns_$k)
  print gap_open_ns_$k gap_close_ns_$k step_open_fc_$k step_close_fc_$k glitch_open_mv_$k glitch_close_mv_$k settle_uv_$k dip_mv_ns_$k dip_ns_$k
end

* Turn the worst integral into the offset of a decision after 6.4 us open
let dip_offset_uv = dip_integral_mv_ns / 6.4
print gap_ns step_fc glitch_mv dip_integral_mv_ns dip_settle_ns dip_offset_uv
.endc
.end
