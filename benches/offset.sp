Offset before trim
.include $ROOT/spice/trimbuf_amp.spice
.param vcm=1.0 q0=1276

* Follower at the common mode, cells at V0
vsupply vdd 0 {vdd}
xbias vdd 0 vdd vbp vbn bias_gen
vcm in 0 {vcm}
rsource in inp 1k
xamp vdd 0 inp out out fg_a fg_b 0 vbp 0 vdd 0 0 trimbuf_amp q0={q0} dq=0
cload out 0 2p

.control
set num_threads=1
op
let offset_mv = (v(out) - v(in)) * 1000
print offset_mv
.endc
.end
