* Trimmed buffer macro, analog part

* The sequencer is hardened apart. It meets this level at test_en, sel_a, sel_b, cmp_hi and
* cmp_lo for the test pass, and at cal, open, pulse_a, pulse_b and cmp_cal for recalibration,
* all in the VDDD domain. tun_a and tun_b are the same pulses at VDD level, for the tunnelling
* driver outside the macro.
.subckt trimbuf vdd vss vddd inp inm out cg rb_out vth_hi vth_lo tun_a tun_b
+ test_en sel_a sel_b cmp_hi cmp_lo cal open pulse_a pulse_b cmp_cal
+ q0=1276 dq=0 raise_a=0 raise_b=0 age=0 age_temp=125 loss_ratio=1 tun_rate=5 release=0

* Bias, always on
xbias vdd vss vdd vbp vbn bias_gen

* Trimmed amplifier
xamp vdd vss inp inm out fg_a fg_b cg vbp open_hv open_n tun_a tun_b trimbuf_amp
+ q0={q0} dq={dq} raise_a={raise_a} raise_b={raise_b} age={age} age_temp={age_temp}
+ loss_ratio={loss_ratio} tun_rate={tun_rate} release={release}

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
.ends
