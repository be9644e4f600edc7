window_cmp trip point
.param ref_lo=0.3 ref_mid=0.9 ref_hi=1.5
.param span=0.02

.include $ROOT/build/spice/bias_gen.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* Supplies, one sense source per comparator
vsup vdd 0 {vdd}
vdig vddd 0 {vddd}
vsense_lo vdd vdd_lo 0
vsense_mid vdd vdd_mid 0
vsense_hi vdd vdd_hi 0

* Bias from the macro's own reference, always on
xbias vdd 0 vdd vbp vbn bias_gen

* Enable from the tester, low to 4 us and again after 172 us
ven en_src 0 pwl(0 0 4u 0 4.005u {vdd} 172u {vdd} 172.005u 0)
ren en_src en 1k

* Slow ramps across each threshold, down from 10 us and back up from 90 us
vin_lo in_src_lo 0 pwl(0 {ref_lo+span} 10u {ref_lo+span} 90u {ref_lo-span} 170u {ref_lo+span}) ac 1
vin_mid in_src_mid 0 pwl(0 {ref_mid+span} 10u {ref_mid+span} 90u {ref_mid-span} 170u {ref_mid+span}) ac 1
vin_hi in_src_hi 0 pwl(0 {ref_hi+span} 10u {ref_hi+span} 90u {ref_hi-span} 170u {ref_hi+span}) ac 1
rin_lo in_src_lo in_lo 1k
rin_mid in_src_mid in_mid 1k
rin_hi in_src_hi in_hi 1k

* Thresholds
vref_lo ref_src_lo 0 {ref_lo}
vref_mid ref_src_mid 0 {ref_mid}
vref_hi ref_src_hi 0 {ref_hi}
rref_lo ref_src_lo ref_lo 1k
rref_mid ref_src_mid ref_mid 1k
rref_hi ref_src_hi ref_hi 1k

* Comparators, each loaded by a logic input on vddd and 10 fF of wire
* The macro's run from each comparator to its pin is about 3 fF, and the route to the
* sequencer adds more.
xcmp_lo vdd_lo 0 vddd en vbp in_lo ref_lo cmp_lo window_cmp
xcmp_mid vdd_mid 0 vddd en vbp in_mid ref_mid cmp_mid window_cmp
xcmp_hi vdd_hi 0 vddd en vbp in_hi ref_hi cmp_hi window_cmp
xload_lo q_lo cmp_lo vddd 0 sg13g2_buf_1
xload_mid q_mid cmp_mid vddd 0 sg13g2_buf_1
xload_hi q_hi cmp_hi vddd 0 sg13g2_buf_1
cwire_lo cmp_lo 0 10f
cwire_mid cmp_mid 0 10f
cwire_hi cmp_hi 0 10f

* Recalibration comparators at their narrower pair, on their own ramps and thresholds
vcal_in_lo cal_in_src_lo 0 pwl(0 {ref_lo+span} 10u {ref_lo+span} 90u {ref_lo-span} 170u {ref_lo+span}) ac 1
vcal_in_mid cal_in_src_mid 0 pwl(0 {ref_mid+span} 10u {ref_mid+span} 90u {ref_mid-span} 170u {ref_mid+span}) ac 1
vcal_in_hi cal_in_src_hi 0 pwl(0 {ref_hi+span} 10u {ref_hi+span} 90u {ref_hi-span} 170u {ref_hi+span}) ac 1
rcal_in_lo cal_in_src_lo cal_in_lo 1k
rcal_in_mid cal_in_src_mid cal_in_mid 1k
rcal_in_hi cal_in_src_hi cal_in_hi 1k
rcal_ref_lo ref_src_lo cal_ref_lo 1k
rcal_ref_mid ref_src_mid cal_ref_mid 1k
rcal_ref_hi ref_src_hi cal_ref_hi 1k
xcal_lo vdd 0 vddd en vbp cal_in_lo cal_ref_lo cal_cmp_lo window_cmp_cal
xcal_mid vdd 0 vddd en vbp cal_in_mid cal_ref_mid cal_cmp_mid window_cmp_cal
xcal_hi vdd 0 vddd en vbp cal_in_hi cal_ref_hi cal_cmp_hi window_cmp_cal
xcal_load_lo cal_q_lo cal_cmp_lo vddd 0 sg13g2_buf_1
xcal_load_mid cal_q_mid cal_cmp_mid vddd 0 sg13g2_buf_1
xcal_load_hi cal_q_hi cal_cmp_hi vddd 0 sg13g2_buf_1
cwire_cal_lo cal_cmp_lo 0 10f
cwire_cal_mid cal_cmp_mid 0 10f
cwire_cal_hi cal_cmp_hi 0 10f

.control
set num_threads=1

* Take the input capacitance of each comparator while off, en low at time zero
echo "cmptrip: input capacitance with en low"
save in_src_lo in_src_mid in_src_hi in_lo in_mid in_hi
save cal_in_src_lo cal_in_src_mid cal_in_src_hi cal_in_lo cal_in_mid cal_in_hi
ac lin 1 1meg 1meg
let cin_max = 0
let cal_cin_max = 0
foreach k lo mid hi
  let cin_$k = imag((v(in_src_$k) - v(in_$k)) / 1000 / v(in_$k)) / (2 * pi * frequency)
  let cal_cin_$k = imag((v(cal_in_src_$k) - v(cal_in_$k)) / 1000 / v(cal_in_$k)) / (2 * pi * frequency)
  let cin_max = max(cin_max, cin_$k)
  let cal_cin_max = max(cal_cin_max, cal_cin_$k)
end
let cin_off_ff = 1e15 * cin_max
let cal_cin_off_ff = 1e15 * cal_cin_max
print cin_off_ff cal_cin_off_ff

save in_lo in_mid in_hi ref_lo ref_mid ref_hi cmp_lo cmp_mid cmp_hi vddd vsense_lo#branch vsense_mid#branch vsense_hi#branch
save cal_in_lo cal_in_mid cal_in_hi cal_ref_lo cal_ref_mid cal_ref_hi cal_cmp_lo cal_cmp_mid cal_cmp_hi
echo "cmptrip: ramping in across 0.3, 0.9 and 1.5 V"

* Tighten the charge tolerance: with the default, a few mismatch samples stopped on a too
* small step while a comparator's output switched
option chgtol=1e-15

* Allow 200 ns steps on the 0.5 mV/us ramps; 50 ns steps took half as long again for
* trip points within 20 uV
tran 50n 180u 0 200n

* Take each trip as in less ref where cmp crosses half vddd
let half = v(vddd)/2
foreach k lo mid hi
  let diff_$k = v(in_$k)-v(ref_$k)
  let out_$k = v(cmp_$k)-half
  meas tran fall_$k find diff_$k when out_$k=0 fall=1 td=10u
  meas tran rise_$k find diff_$k when out_$k=0 rise=1 td=10u
  meas tran idd_$k avg i(vsense_$k) from=7u to=10u
  meas tran off_start_$k max v(cmp_$k) from=1u to=4u
  meas tran off_end_$k max v(cmp_$k) from=174u to=180u
  meas tran idd_off_$k avg i(vsense_$k) from=175u to=180u
end

* Report each trip and the worst
let trip_rise_lo_mv = 1000*rise_lo
let trip_fall_lo_mv = 1000*fall_lo
let trip_rise_mid_mv = 1000*rise_mid
let trip_fall_mid_mv = 1000*fall_mid
let trip_rise_hi_mv = 1000*rise_hi
let trip_fall_hi_mv = 1000*fall_hi
print trip_rise_lo_mv trip_fall_lo_mv trip_rise_mid_mv trip_fall_mid_mv trip_rise_hi_mv trip_fall_hi_mv
let trips = abs(vector(6))
let trips[0] = abs(trip_rise_lo_mv)
let trips[1] = abs(trip_fall_lo_mv)
let trips[2] = abs(trip_rise_mid_mv)
let trips[3] = abs(trip_fall_mid_mv)
let trips[4] = abs(trip_rise_hi_mv)
let trips[5] = abs(trip_fall_hi_mv)
let trip_error_mv = vecmax(trips)
print trip_error_mv

* Report the trips of the recalibration comparators
foreach k lo mid hi
  let cal_diff_$k = v(cal_in_$k)-v(cal_ref_$k)
  let cal_out_$k = v(cal_cmp_$k)-half
  meas tran cal_fall_$k find cal_diff_$k when cal_out_$k=0 fall=1 td=10u
  meas tran cal_rise_$k find cal_diff_$k when cal_out_$k=0 rise=1 td=10u
end
let cal_trip_error_mv = 1000*max(max(max(abs(cal_rise_lo), abs(cal_fall_lo)), max(abs(cal_rise_mid), abs(cal_fall_mid))), max(abs(cal_rise_hi), abs(cal_fall_hi)))
print cal_trip_error_mv

* Report the worst of both widths
let worst_trip_error_mv = max(trip_error_mv, cal_trip_error_mv)
print worst_trip_error_mv

* Report supply current on and off, and cmp with en low
let idd_ua = 1e6*max(idd_lo, max(idd_mid, idd_hi))
let idd_off_na = 1e9*max(idd_off_lo, max(idd_off_mid, idd_off_hi))
let off_start = max(off_start_lo, max(off_start_mid, off_start_hi))
let off_end = max(off_end_lo, max(off_end_mid, off_end_hi))
let cmp_off_mv = 1000*max(off_start, off_end)
print idd_ua idd_off_na cmp_off_mv
.endc
.end
