* Trimmed buffer macro, analog part

* The sequencer is hardened apart. It meets this level at test_en, sel_a, sel_b, cmp_hi and
* cmp_lo for the test pass, and at cal, open, pulse_a, pulse_b and cmp_cal for recalibration,
* all in the VDDD domain. tun_a and tun_b are the same pulses at VDD level, for the tunnelling
* driver outside the macro.

* The analog macro as drawn (layout/trimbuf_analog.tcl), whose FG nets are internal
.subckt trimbuf_analog vdd vss vddd inp inm out cg rb_out vth_hi vth_lo tun_a tun_b
+ test_en sel_a sel_b cmp_hi cmp_lo cal open pulse_a pulse_b cmp_cal
.include trimbuf_blocks.inc
.ends

* The macro with the charge on its two FG cells, for the benches
* q0 is the baseline charge of both cells (fC, V0 = q0 / 1.45 pF), dq the differential trim:
* cell a is raised by dq/2 and cell b lowered by dq/2. raise_a and raise_b are the charges that
* recalibration added to one cell. Both cells have lost charge for age years at age_temp, cell a
* loss_ratio times as much as cell b. The charge holds each FG at its voltage until time =
* release, so a bench that ramps the supplies can still start from the voltages that a tester
* programs with the macro powered.
.subckt trimbuf vdd vss vddd inp inm out cg rb_out vth_hi vth_lo tun_a tun_b
+ test_en sel_a sel_b cmp_hi cmp_lo cal open pulse_a pulse_b cmp_cal
+ q0=1276 dq=0 raise_a=0 raise_b=0 age=0 age_temp=125 loss_ratio=1 tun_rate=5 release=0
.include trimbuf_blocks.inc
xstore_a fg_a cg vss tun_a fg_store q={q0+dq/2+raise_a} age={age} age_temp={age_temp}
+ loss_ratio={loss_ratio} tun_rate={tun_rate} release={release}
xstore_b fg_b cg vss tun_b fg_store q={q0-dq/2+raise_b} age={age} age_temp={age_temp}
+ loss_ratio=1 tun_rate={tun_rate} release={release}
.ends
