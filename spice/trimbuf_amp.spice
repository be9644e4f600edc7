* Trimmed amplifier

* q0 is the baseline charge of both cells (fC, V0 = q0 / 1.45 pF), dq the differential trim:
* cell a is raised by dq/2 and cell b lowered by dq/2.
.subckt trimbuf_amp vdd vss inp inm out fg_a fg_b cg vbp q0=1189 dq=0 age=0
xcore vdd vss inp inm out1 fg_a fg_b cg vbp trim_core
xout vdd vss out1 out vbp amp_output
xstore_a fg_a cg vss fg_store q={q0+dq/2} age={age}
xstore_b fg_b cg vss fg_store q={q0-dq/2} age={age}
.ends
