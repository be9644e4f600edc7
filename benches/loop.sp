Loop gain of the follower
.include $ROOT/spice/trimbuf_amp.spice
.param vcm=1.0 q0=1276 dq=0 age=0 loss_ratio=1 raise_a=0
.include $ROOT/benches/loop_follower.inc
.end
