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
.param t_off={t_sample_b + 2 * t_cycle}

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
xstore_a fg_a 0 0 fg_store q={fg_a_level * 1450}
xstore_b fg_b 0 0 fg_store q={fg_b_level * 1450}
xshunt_a 0 fg_a 0 0 sg13_hv_nmos w=1u l=4u ng=1
xrep_a 0 fg_a 0 0 sg13_hv_nmos w=1u l=4u ng=1
xshunt_b 0 fg_b 0 0 sg13_hv_nmos w=1u l=4u ng=1
xrep_b 0 fg_b 0 0 sg13_hv_nmos w=1u l=4u ng=1

* Load the buffer with the test pin
xrb vdd_rb 0 en en_n sel_a sel_a_n sel_b sel_b_n fg_a fg_b rb_out vbp readback_buf
cpin rb_out 0 10p
rpin rb_out 0 10meg

.control
set num_threads=1
save v(rb_out) v(fg_a) v(fg_b) i(vrb)
set error_worst = 0

* Run the three pairs of held levels, with sample times that follow t_on and the cycle above
foreach case 1 2 3
  alterparam cell_case = $case
  reset
  echo "readback: case $case of 3, tran to 22.8 us"
  tran 5n 22.8u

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
  meas tran back_a find v(fg_a) at=22.8u
  meas tran back_b find v(fg_b) at=22.8u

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
echo "error_mv = $error_worst"
echo "idd_on_ua = $&idd_on_ua"
echo "idd_off_pa = $&idd_off_pa"
.endc
.end
