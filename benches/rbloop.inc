* Readback follower loop into the test pin, shared by the loop decks of both configurations
* Each deck includes the netlists that it needs first.
.param fg_level=0.9

* Bias from the macro's reference
vsup vdd 0 {vdd}
xbias vdd 0 vdd vbp vbn bias_gen

* Hold test mode on with cell a selected
ven en_src 0 {vdd}
ven_n en_n_src 0 0
vsel_a sel_a_src 0 {vdd}
vsel_a_n sel_a_n_src 0 0
vsel_b sel_b_src 0 0
vsel_b_n sel_b_n_src 0 {vdd}
ren en_src en 1k
ren_n en_n_src en_n 1k
rsel_a sel_a_src sel_a 1k
rsel_a_n sel_a_n_src sel_a_n 1k
rsel_b sel_b_src sel_b 1k
rsel_b_n sel_b_n_src sel_b_n 1k

* Load each FG net as in the macro
vcg_a cg_a 0 dc 0 ac 1
vcg_b cg_b 0 dc 0
xcap_a fg_a cg_a cap_cmim w=30u l=30u
xcap_b fg_b cg_b cap_cmim w=30u l=30u
xstore_a fg_a cg_a 0 0 fg_store q={fg_level*1450}
xstore_b fg_b cg_b 0 0 fg_store q={0.9*1450}
xshunt_a 0 fg_a 0 0 sg13_hv_nmos w=1u l=4u ng=1
xrep_a 0 fg_a 0 0 sg13_hv_nmos w=1u l=4u ng=1
xshunt_b 0 fg_b 0 0 sg13_hv_nmos w=1u l=4u ng=1
xrep_b 0 fg_b 0 0 sg13_hv_nmos w=1u l=4u ng=1

* Load the buffer with the test pin
xrb vdd 0 en en_n sel_a sel_a_n sel_b sel_b_n fg_a fg_b rb_out vbp readback_buf
cpin rb_out 0 10p
rpin rb_out 0 10meg

* Start each operating point from the follower's own output. With the extracted
* blocks, Newton from zero once ended on a false solution hundreds of volts off.
.nodeset v(rb_out)={fg_level}

.control
set num_threads=1
echo "rbloop: loop gain at fg_a = 0.3, 0.9 and 1.5 V"

* Sweep the three FG levels and keep the worst
set pm_worst = 1000
set gain_worst = 1000
set ugbw_worst = 1000
foreach level 0.3 0.9 1.5
  alterparam fg_level = $level
  reset
  ac dec 20 10 100meg

  * Take the loop gain from the closed-loop response H from fg_a as H / (1 - H).
  * The feedback gate is tied to rb_out inside the cell, so no probe can break the loop.
  let h = v(rb_out) / v(fg_a)
  let loop = h / (1 - h)
  let loop_db = db(loop)
  let loop_ph = 180 / pi * cph(loop)
  meas ac ugbw_hz when loop_db=0 fall=1
  meas ac phase_ugbw find loop_ph at=ugbw_hz
  meas ac gain_low find loop_db at=100
  let pm_now = 180 + phase_ugbw
  let ugbw_now = ugbw_hz / 1e6
  echo "fg_a at $level V: pm $&pm_now deg, ugbw $&ugbw_now MHz, gain $&gain_low dB"
  if pm_now < $pm_worst
    set pm_worst = "$&pm_now"
  end
  if gain_low < $gain_worst
    set gain_worst = "$&gain_low"
  end
  if ugbw_now < $ugbw_worst
    set ugbw_worst = "$&ugbw_now"
  end
end

* Report the worst of the three levels
echo "pm_deg = $pm_worst"
echo "gain_db = $gain_worst"
echo "ugbw_mhz = $ugbw_worst"
.endc
