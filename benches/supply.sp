Supply current in test mode
.include $ROOT/spice/trimbuf_amp.spice
.include $ROOT/spice/trimbuf.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param vcm=1.0 q0=1276 dq=725

* Supplies
vsupply vdd 0 {vdd}
vlogic vddd 0 {vddd}

* Test mode on, cell a selected, through kit logic cells
vtest test_drive 0 pwl(0 0 2u 0 2.005u {vddd})
xbuffer_test test_en test_drive vddd 0 sg13g2_buf_1
vsel_a sel_a_drive 0 pwl(0 0 2u 0 2.005u {vddd})
xbuffer_a sel_a sel_a_drive vddd 0 sg13g2_buf_1
vsel_b sel_b_drive 0 0
xbuffer_b sel_b sel_b_drive vddd 0 sg13g2_buf_1

* Recalibration idle
vidle idle_drive 0 0
xbuffer_cal cal idle_drive vddd 0 sg13g2_buf_1
xbuffer_open open idle_drive vddd 0 sg13g2_buf_1
xbuffer_pulse_a pulse_a idle_drive vddd 0 sg13g2_buf_1
xbuffer_pulse_b pulse_b idle_drive vddd 0 sg13g2_buf_1

* Follower at the common mode, trim at the top of cell a's window
vcm in 0 {vcm}
rsource in inp 1k
cload out 0 2p

* Tester thresholds and pin load
vth_hi vth_hi 0 1.3
vth_lo vth_lo 0 0.5
cpin rb_out 0 10p
rpin rb_out 0 10meg

xmacro vdd 0 vddd inp out out 0 rb_out vth_hi vth_lo tun_a tun_b test_en sel_a sel_b cmp_hi cmp_lo
+ cal open pulse_a pulse_b cmp_cal trimbuf
+ q0={q0} dq={dq}
ccmp_hi cmp_hi 0 5f
ccmp_lo cmp_lo 0 5f
ccmp_cal cmp_cal 0 5f
ctun_a tun_a 0 1p
ctun_b tun_b 0 1p

.control
set num_threads=1
tran 20n 60u
meas tran idd_average avg i(vsupply) from=40u to=60u
let idd_ua = -idd_average * 1e6
meas tran rb_out_v find v(rb_out) at=60u
meas tran cmp_lo_v find v(cmp_lo) at=60u
meas tran cmp_hi_v find v(cmp_hi) at=60u
print idd_ua
.endc
.end
