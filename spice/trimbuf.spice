* Trimmed buffer macro, analog part

* The sequencer is hardened apart, so it meets this level at test_en, sel_a, sel_b,
* cmp_hi and cmp_lo, all in the VDDD domain.
.subckt trimbuf vdd vss vddd inp inm out cg rb_out vth_hi vth_lo test_en sel_a sel_b cmp_hi cmp_lo
+ q0=1276 dq=0 age=0 release=0

* Bias, always on
xbias vdd vss vdd vbp vbn bias_gen

* Trimmed amplifier
xamp vdd vss inp inm out fg_a fg_b cg vbp trimbuf_amp q0={q0} dq={dq} age={age} release={release}

* Test-mode controls to VDD
xshift_en vddd vdd vss test_en en en_n level_up
xshift_a vddd vdd vss sel_a sel_a_hv sel_a_n level_up
xshift_b vddd vdd vss sel_b sel_b_hv sel_b_n level_up

* Readback to the test pin
xreadback vdd vss en en_n sel_a_hv sel_a_n sel_b_hv sel_b_n fg_a fg_b rb_out vbp readback_buf

* Window comparators
xcmp_hi vdd vss vddd en vbp rb_out vth_hi cmp_hi window_cmp
xcmp_lo vdd vss vddd en vbp rb_out vth_lo cmp_lo window_cmp
.ends
