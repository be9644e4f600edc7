Trim reach
.include $ROOT/spice/trimbuf_amp.spice
.param vcm=1.0 q0=1276 dq=0

* Follower at the common mode
vsupply vdd 0 {vdd}
xbias vdd 0 vdd vbp vbn bias_gen
vcm in 0 {vcm}
rsource in inp 1k
xamp vdd 0 inp out out fg_a fg_b 0 vbp 0 vdd 0 0 trimbuf_amp q0={q0} dq={dq}
cload out 0 2p

.control
set num_threads=1

* Offset at baseline
op
let base = v(out) - v(in)

* Offset with cell a at the top of its window
alterparam dq = 725
reset
op
let up_end = v(out) - v(in)

* Offset with cell b at the top of its window
alterparam dq = -725
reset
op
let down_end = v(out) - v(in)

* The trim nulls an input offset of the opposite sign
let ends = vector(2)
let ends[0] = op2.up_end
let ends[1] = op3.down_end
let reach_up_mv = -vecmin(ends) * 1000
let reach_down_mv = vecmax(ends) * 1000
let sensitivity_mv_per_v = abs(op2.up_end - op3.down_end) * 1000 / 1.0
let base_mv = op1.base * 1000
print base_mv reach_up_mv reach_down_mv sensitivity_mv_per_v
.endc
.end
