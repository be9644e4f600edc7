fg_store retention and tunnelling check
.include $ROOT/build/spice/fg_store.spice
.include $ROOT/build/spice/level_up.spice

* Cell at V0, 10 years at 125 C, and one 400 ns tunnelling pulse through level_up
vsupply vdd 0 {vdd}
vlogic vddd 0 {vddd}
vpulse pulse_src 0 pwl(0 0 1u 0 1.005u {vddd} 1.4u {vddd} 1.405u 0)
rpulse pulse_src pulse 1k
xshift vddd vdd 0 pulse tun tun_n level_up
vcg cg 0 0
xcap fg cg cap_cmim w=30u l=30u
xfg fg cg 0 tun fg_store q=1276 age=10

.control
set num_threads=1
op
let fg_op = v(fg)
let lost_fc = (1276e-15 / 1.45e-12 - fg_op) * 1.45e-12 * 1e15
print fg_op lost_fc
tran 10n 3u
meas tran fg_before find v(fg) at=0.9u
meas tran fg_after find v(fg) at=2.5u
let pulse_mv = (fg_after - fg_before) * 1000
print pulse_mv
.endc
.end
