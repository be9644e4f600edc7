readback follower loop gain
.include $ROOT/benches/rbloop.inc
.end
