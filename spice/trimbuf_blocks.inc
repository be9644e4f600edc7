* Trimmed buffer macro, its blocks and their wiring

* Bias, always on
xbias vdd vss vdd vbp vbn bias_gen

* Trimmed amplifier
xswitch vdd vss open_hv open_n inp inm gate cal_switch
xcore vdd vss inp gate out1 fg_a fg_b cg vbp trim_core
xout vdd vss out1 out vbp amp_output

* Test-mode controls to VDD
xshift_en vddd vdd vss test_en en en_n level_up
xshift_a vddd vdd vss sel_a sel_a_hv sel_a_n level_up
xshift_b vddd vdd vss sel_b sel_b_hv sel_b_n level_up

* Recalibration controls to VDD
xshift_cal vddd vdd vss cal cal_hv cal_n level_up
xshift_open vddd vdd vss open open_hv open_n level_up
xshift_tun_a vddd vdd vss pulse_a tun_a tun_a_n level_up
xshift_tun_b vddd vdd vss pulse_b tun_b tun_b_n level_up

* Readback to the test pin
xreadback vdd vss en en_n sel_a_hv sel_a_n sel_b_hv sel_b_n fg_a fg_b rb_out vbp readback_buf

* Window comparators
xcmp_hi vdd vss vddd en vbp rb_out vth_hi cmp_hi window_cmp
xcmp_lo vdd vss vddd en vbp rb_out vth_lo cmp_lo window_cmp

* Recalibration comparator, high while OUT is below INP
* cmp_cal high asks for cell a to rise, which moves the offset up. Its small pair keeps the
* gate load on OUT low while it is off, and its trip error divides by the open-loop gain of
* the pass at the input.
xcmp_cal vdd vss vddd cal_hv vbp inp out cmp_cal window_cmp_cal
