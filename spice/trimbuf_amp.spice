* Trimmed amplifier

* q0 is the baseline charge of both cells (fC, V0 = q0 / 1.45 pF), dq the differential trim:
* cell a is raised by dq/2 and cell b lowered by dq/2. raise_a and raise_b are the charges that
* recalibration added to one cell. Both cells have lost charge for age years at age_temp, cell a
* loss_ratio times as much as cell b. The charge holds each FG at its voltage until time =
* release, so a bench that ramps the supplies can still start from the voltages that a tester
* programs with the macro powered.
.subckt trimbuf_amp vdd vss inp inm out fg_a fg_b cg vbp open open_n tun_a tun_b
+ q0=1276 dq=0 raise_a=0 raise_b=0 age=0 age_temp=125 loss_ratio=1 tun_rate=5 release=0
xswitch vdd vss open open_n inp inm gate cal_switch
xcore vdd vss inp gate out1 fg_a fg_b cg vbp trim_core
xout vdd vss out1 out vbp amp_output
xstore_a fg_a cg vss tun_a fg_store q={q0+dq/2+raise_a} age={age} age_temp={age_temp}
+ loss_ratio={loss_ratio} tun_rate={tun_rate} release={release}
xstore_b fg_b cg vss tun_b fg_store q={q0-dq/2+raise_b} age={age} age_temp={age_temp}
+ loss_ratio=1 tun_rate={tun_rate} release={release}
.ends
