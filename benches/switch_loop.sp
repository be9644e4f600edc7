Loop gain of the follower through the drawn cal_switch
* cal_switch comes from its extraction; the cells around it from their schematics.
.include $ROOT/spice/trimbuf_amp.spice
.include $ROOT/build/spice/trim_core.spice
.include $ROOT/build/spice/amp_output.spice
.include $ROOT/build/spice/fg_store.spice
.include $ROOT/build/spice/bias_gen.spice
.include $ROOT/build/spice/window_cmp_cal.spice
.param vcm=1.0 q0=1276 dq=0 age=0 loss_ratio=1 raise_a=0
.include $ROOT/benches/loop_follower.inc
.end
