* Trimmed amplifier

* q0 is the baseline charge of both cells (fC, V0 = q0 / 1.45 pF), dq the differential trim:
* cell a is raised by dq/2 and cell b lowered by dq/2. The charge holds each FG at its
* voltage until time = release, so a bench that ramps the supplies can still start from
* the voltages that a tester programs with the macro powered.
.subckt trimbuf_amp vdd vss inp inm out fg_a fg_b cg vbp q0=1276 dq=0 age=0 release=0
xcore vdd vss inp inm out1 fg_a fg_b cg vbp trim_core
xout vdd vss out1 out vbp amp_output
xstore_a fg_a cg vss fg_store q={q0+dq/2} age={age} release={release}
xstore_b fg_b cg vss fg_store q={q0-dq/2} age={age} release={release}
.ends
