readback error at the sequencer's sample instants
.param fg_low=0.3 fg_mid=0.9 fg_high=1.5
.param low_level={fg_low} mid_level={fg_mid} high_level={fg_high}
.param cell_case=1
.param fg_a_level={cell_case == 1 ? low_level : cell_case == 2 ? high_level : mid_level}
.param fg_b_level={cell_case == 1 ? high_level : cell_case == 2 ? low_level : mid_level}

* Sequencer timing at 10 MHz
.param t_on=3u t_cycle=100n t_edge=5n
.param t_swap={t_on + 128 * t_cycle}
.param t_break={t_swap + t_cycle}
.param t_sample_b={t_swap + 64 * t_cycle}
.param t_checks={t_sample_b + 6u}
.param t_off={t_checks + 2 * t_cycle}
.param t_end={t_off + 600n}

* Bias from the macro's reference
vsup vdd 0 {vdd}
xbias vdd 0 vdd vbp vbn bias_gen

* Supply the buffer alone, so its current can be read
vrb vdd_rb 0 {vdd}

* Drive the level-shifter outputs through 1 kOhm with 5 ns edges
ven en_src 0 pwl(0 0 {t_on} 0 {t_on + t_edge} {vdd} {t_off} {vdd} {t_off + t_edge} 0)
ven_n en_n_src 0 pwl(0 {vdd} {t_on} {vdd} {t_on + t_edge} 0 {t_off} 0 {t_off + t_edge} {vdd})
vsel_a sel_a_src 0 pwl(0 0 {t_on} 0 {t_on + t_edge} {vdd} {t_break} {vdd} {t_break + t_edge} 0)
vsel_a_n sel_a_n_src 0 pwl(0 {vdd} {t_on} {vdd} {t_on + t_edge} 0 {t_break} 0 {t_break + t_edge} {vdd})
vsel_b sel_b_src 0 pwl(0 0 {t_swap} 0 {t_swap + t_edge} {vdd} {t_off} {vdd} {t_off + t_edge} 0)
vsel_b_n sel_b_n_src 0 pwl(0 {vdd} {t_swap} {vdd} {t_swap + t_edge} 0 {t_off} 0 {t_off + t_edge} {vdd})
ren en_src en 1k
ren_n en_n_src en_n 1k
rsel_a sel_a_src sel_a 1k
rsel_a_n sel_a_n_src sel_a_n 1k
rsel_b sel_b_src sel_b 1k
rsel_b_n sel_b_n_src sel_b_n 1k

* Load each FG net as in the macro
xcap_a fg_a 0 cap_cmim w=30u l=30u
xcap_b fg_b 0 cap_cmim w=30u l=30u
xstore_a fg_a 0 0 0 fg_store q={fg_a_level * 1450}
xstore_b fg_b 0 0 0 fg_store q={fg_b_level * 1450}
xshunt_a 0 fg_a 0 0 sg13_hv_nmos w=1u l=5u ng=1
xrep_a 0 fg_a 0 0 sg13_hv_nmos w=1u l=5u ng=1
xshunt_b 0 fg_b 0 0 sg13_hv_nmos w=1u l=5u ng=1
xrep_b 0 fg_b 0 0 sg13_hv_nmos w=1u l=5u ng=1

* Load the buffer with the test pin and both window comparators
xrb vdd_rb 0 en en_n sel_a sel_a_n sel_b sel_b_n fg_a fg_b rb_out vbp readback_buf
cpin rb_out 0 10p
rpin rb_out 0 10meg
vlogic vddd 0 {vddd}
xcmp_hi vdd 0 vddd en vbp rb_out vth_hi cmp_hi window_cmp
xcmp_lo vdd 0 vddd en vbp rb_out vth_lo cmp_lo window_cmp
ccmp_hi cmp_hi 0 5f
ccmp_lo cmp_lo 0 5f

* Tester thresholds in four 2 us phases on each cell: 10 mV about RB_OUT, the whole
* window 10 mV above it, the whole window 10 mV below it, and 25 mV about the held FG voltage.
* follow is 1 where the thresholds track RB_OUT through the bench source, 0 where they are fixed.
.param held_first={fg_a_level} held_second={fg_b_level}
.param p1={t_on + 3u} p2={t_on + 5u} p3={t_on + 7u} p4={t_on + 9u}
.param q1={t_sample_b} q2={t_sample_b + 2u} q3={t_sample_b + 4u}
vfollow follow 0 pwl(0 0 {p1} 0 {p1 + 1n} 1 {p4} 1 {p4 + 1n} 0 {q1} 0 {q1 + 1n} 1)
vhi_offset hi_offset 0 pwl(0 {held_first + 25m} {p1} {held_first + 25m} {p1 + 1n} 10m
+ {p2} 10m {p2 + 1n} 30m {p3} 30m {p3 + 1n} -10m {p4} -10m {p4 + 1n} {held_first + 25m}
+ {t_swap} {held_first + 25m} {t_swap + 1n} {held_second + 25m} {q1} {held_second + 25m} {q1 + 1n} 10m
+ {q2} 10m {q2 + 1n} 30m {q3} 30m {q3 + 1n} -10m)
vlo_offset lo_offset 0 pwl(0 {held_first - 25m} {p1} {held_first - 25m} {p1 + 1n} -10m
+ {p2} -10m {p2 + 1n} 10m {p3} 10m {p3 + 1n} -30m {p4} -30m {p4 + 1n} {held_first - 25m}
+ {t_swap} {held_first - 25m} {t_swap + 1n} {held_second - 25m} {q1} {held_second - 25m} {q1 + 1n} -10m
+ {q2} -10m {q2 + 1n} 10m {q3} 10m {q3 + 1n} -30m)
bth_hi th_hi_src 0 v = v(follow) * v(rb_out) + v(hi_offset)
bth_lo th_lo_src 0 v = v(follow) * v(rb_out) + v(lo_offset)
rth_hi th_hi_src vth_hi 1k
rth_lo th_lo_src vth_lo 1k

.control
set num_threads=1
save v(rb_out) v(fg_a) v(fg_b) i(vrb) v(cmp_hi) v(cmp_lo) v(vddd)
set wrong_total = 0
set error_worst = 0

* Run the three pairs of held levels, with sample times that follow t_on and the cycle above
foreach case 1 2 3
  alterparam cell_case = $case
  reset
  echo "readback: case $case of 3, tran to 29 us"

  * Allow 20 ns steps between the 5 ns edges; 5 ns steps throughout took twice the time
  * for the same figures to 0.2 uV
  tran 5n 29u 0 20n

  * Read the held values with test mode off
  meas tran held_a find v(fg_a) at=2.5u
  meas tran held_b find v(fg_b) at=2.5u
  meas tran idd_off avg i(vrb) from=1u to=2.5u

  * Sample RB_OUT at the end of each dwell
  meas tran sample_a find v(rb_out) at=15.8u
  meas tran sample_b find v(rb_out) at=22.2u
  meas tran during_a find v(fg_a) at=15.8u
  meas tran during_b find v(fg_b) at=22.2u
  meas tran idd_on avg i(vrb) from=14.8u to=15.8u

  * Read the FG nets again once test mode is off
  meas tran back_a find v(fg_a) at=29u
  meas tran back_b find v(fg_b) at=29u

  * Report this case
  let error_a = (sample_a - held_a) * 1000
  let error_b = (sample_b - held_b) * 1000
  let coupling_a = (during_a - held_a) * 1000
  let coupling_b = (during_b - held_b) * 1000
  let return_a = (back_a - held_a) * 1000
  let return_b = (back_b - held_b) * 1000
  let idd_on_ua = -idd_on * 1e6
  let idd_off_pa = -idd_off * 1e12
  echo "case $case held $&held_a and $&held_b V, buffer $&idd_on_ua uA on and $&idd_off_pa pA off"
  echo "error_a_mv_case$case = $&error_a"
  echo "error_b_mv_case$case = $&error_b"
  echo "coupling_a_mv_case$case = $&coupling_a"
  echo "coupling_b_mv_case$case = $&coupling_b"
  echo "fg_return_a_mv_case$case = $&return_a"
  echo "fg_return_b_mv_case$case = $&return_b"

  * Count wrong window decisions, 50 ns before the end of each threshold phase
  meas tran logic_supply find v(vddd) at=2u
  let half = 0.5 * logic_supply
  let wrong = 0
  foreach instant 7.95u 15.75u 22.15u 24.15u
    meas tran lo_level find v(cmp_lo) at=$instant
    meas tran hi_level find v(cmp_hi) at=$instant
    let wrong = wrong + (lo_level lt half) + (hi_level gt half)
  end
  foreach instant 9.95u 26.15u
    meas tran lo_level find v(cmp_lo) at=$instant
    meas tran hi_level find v(cmp_hi) at=$instant
    let wrong = wrong + (lo_level gt half) + (hi_level gt half)
  end
  foreach instant 11.95u 28.15u
    meas tran lo_level find v(cmp_lo) at=$instant
    meas tran hi_level find v(cmp_hi) at=$instant
    let wrong = wrong + (lo_level lt half) + (hi_level lt half)
  end
  echo "wrong_decisions_case$case = $&wrong"
  let wrong_sum = $wrong_total + wrong
  set wrong_total = "$&wrong_sum"

  * Time the swing and the settling to 1 mV after a change of cell across the range
  if $case < 3
    let swing_20 = v(rb_out) - (held_a + 0.2 * (held_b - held_a))
    let swing_80 = v(rb_out) - (held_a + 0.8 * (held_b - held_a))
    meas tran t_20 when swing_20=0 cross=1 from=15.8u to=22.2u
    meas tran t_80 when swing_80=0 cross=1 from=15.8u to=22.2u
    let slew = 0.6 * abs(held_b - held_a) / (t_80 - t_20) / 1e6
    let settle_error = abs(v(rb_out) - sample_b)
    meas tran settle_end when settle_error=1m cross=last from=15.8u to=22.2u
    let settle_us = (settle_end - 15.8u) * 1e6
    echo "slew_vus_case$case = $&slew"
    echo "settle_us_case$case = $&settle_us"
  end

  * Keep the worst pin error
  let size_a = abs(error_a)
  let size_b = abs(error_b)
  if size_a > $error_worst
    set error_worst = "$&size_a"
  end
  if size_b > $error_worst
    set error_worst = "$&size_b"
  end
end

* Report the worst pin error and the buffer current
let wrong_decisions = $wrong_total
echo "error_mv = $error_worst"
print wrong_decisions
echo "idd_on_ua = $&idd_on_ua"
echo "idd_off_pa = $&idd_off_pa"
.endc
.end
