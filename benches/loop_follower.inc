* Follower loop around trimbuf_amp, shared by the loop decks of both configurations
* Each deck includes the netlists that it needs first.
* Follower into 2 pF, loop opened at the inverting input
* The probe source sits where the impedance ahead is cal_switch into a gate, so one voltage
* injection is exact.
vsupply vdd 0 {vdd}
vlogic vddd 0 {vddd}
xbias vdd 0 vdd vbp vbn bias_gen
vcm inp 0 {vcm}
vprobe inm out dc 0 ac 1
xamp vdd 0 inp inm out fg_a fg_b 0 vbp 0 vdd 0 0 trimbuf_amp q0={q0} dq={dq}
+ age={age} loss_ratio={loss_ratio} raise_a={raise_a}
cload out 0 2p

* Recalibration comparator on OUT, off as in operation
xcmp_cal vdd 0 vddd 0 vbp inp out cmp_cal window_cmp_cal
ccmp_cal cmp_cal 0 5f
.control
set num_threads=1

* Baseline, each cell at the top of its window, and the aged state
let states = vector(4)
let states[0] = 0
let states[1] = 725
let states[2] = -725
let states[3] = 417
let index = 0
while index < 4
  let dqv = states[index]
  alterparam dq = $&dqv

  * Age the -15 mV trim by 10 years at 125 C and raise cell a as recalibration did
  * The charge is the largest that the aged bench added at tt, slow and fast with the pass at
  * -40, 27 and 125 C (200 fC, slow, pass at -40 C).
  if index eq 3
    alterparam age = 10
    alterparam loss_ratio = 1.1
    alterparam raise_a = 200
  end
  reset
  ac dec 40 1 1e9
  let loopgain = -v(out)/v(inm)
  let mag = abs(loopgain)
  let phase = 180/pi*cph(loopgain)
  meas ac gain_state find vdb(loopgain) at=1
  meas ac ugbw_state when mag=1 fall=1
  meas ac phase_state find phase when mag=1 fall=1
  let pm_state = 180 + phase_state
  echo trim state dq $&dqv fC: gain $&gain_state dB, unity gain $&ugbw_state Hz, margin $&pm_state deg
  let index = index + 1
end

* Take the worst trim state
let gains = vector(4)
let gains[0] = ac1.gain_state
let gains[1] = ac2.gain_state
let gains[2] = ac3.gain_state
let gains[3] = ac4.gain_state
let ugbws = vector(4)
let ugbws[0] = ac1.ugbw_state
let ugbws[1] = ac2.ugbw_state
let ugbws[2] = ac3.ugbw_state
let ugbws[3] = ac4.ugbw_state
let pms = vector(4)
let pms[0] = ac1.pm_state
let pms[1] = ac2.pm_state
let pms[2] = ac3.pm_state
let pms[3] = ac4.pm_state
let gain_db = vecmin(gains)
let ugbw_mhz = vecmin(ugbws)/1e6
let pm_deg = vecmin(pms)
print gain_db ugbw_mhz pm_deg

* List the baseline loop gain for the datasheet's plot
setplot ac1
set width=200
set height=100000
let curve_db = vdb(loopgain)
let curve_deg = 180/pi*cph(loopgain)
print frequency curve_db curve_deg
.endc
