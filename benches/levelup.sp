Level shifter delay and static current

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* Feed vddd and a separately sensed vdd
vsupd vddd 0 {vddd}
vsup vdd 0 {vdd}

* Drive a through a logic buffer on vddd
vin in 0 pulse(0 {vddd} 20n 5n 5n 500n 2u)
rin in ina 1k
xdrv a ina vddd 0 sg13g2_buf_1

* Load each output as its worst instance in the macro sees it. y drives the 1 pF that the
* macro's benches put on TUN_A and TUN_B for the tunnelling driver (xshift_tun_a, xshift_tun_b).
* yb drives 50 fF, which covers en_n of xshift_en with its five gates in readback_buf (about
* 10 fF) and their wiring.
xshift vddd vdd 0 a y yb level_up
xly y 0 cparasitic C=1p
xlyb yb 0 cparasitic C=50f

.control
set num_threads=1
save v(a) v(y) v(yb) v(vdd) v(vddd) i(vsup)
echo "levelup: one pulse on a, 1 us transient"
tran 0.05n 1u 0 0.2n

* Time each edge between half-supply crossings
let half_a = v(vddd)[0] / 2
let half_y = v(vdd)[0] / 2
meas tran rise_y trig v(a) val=$&half_a rise=1 targ v(y) val=$&half_y rise=1
meas tran fall_y trig v(a) val=$&half_a fall=1 targ v(y) val=$&half_y fall=1
meas tran fall_yb trig v(a) val=$&half_a rise=1 targ v(yb) val=$&half_y fall=1
meas tran rise_yb trig v(a) val=$&half_a fall=1 targ v(yb) val=$&half_y rise=1

* Average the vdd current well after each edge
meas tran idd_high avg i(vsup) from=300n to=500n
meas tran idd_low avg i(vsup) from=800n to=1u

let tpd_rise_ns = 1e9 * (rise_y + fall_yb + abs(rise_y - fall_yb)) / 2
let tpd_fall_ns = 1e9 * (fall_y + rise_yb + abs(fall_y - rise_yb)) / 2
let tpd_ns = (tpd_rise_ns + tpd_fall_ns + abs(tpd_rise_ns - tpd_fall_ns)) / 2
let istatic_high_na = 1e9 * abs(idd_high)
let istatic_low_na = 1e9 * abs(idd_low)
let istatic_na = (istatic_high_na + istatic_low_na + abs(istatic_high_na - istatic_low_na)) / 2
print tpd_rise_ns tpd_fall_ns tpd_ns istatic_high_na istatic_low_na istatic_na
.endc
.end
