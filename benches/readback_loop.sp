Loop gain of the readback follower around the drawn readback_buf
* readback_buf comes from its extraction; the cells around it from their schematics.
.include $ROOT/build/spice/bias_gen.spice
.include $ROOT/build/spice/fg_store.spice
.include $ROOT/benches/rbloop.inc
.end
