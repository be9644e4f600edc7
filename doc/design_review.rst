Design review
=============

The plan of the macro was reviewed before any circuit was built, by reviewers who saw only the specification and the plan. Each finding below is a failing case that they could show, with the fix that went into the plan and the bench or run that now covers it. A bench named in the last column is a ``[[bench]]`` of ``signoff/trimbuf.toml``. Where that bench does not exist yet, the pending row that holds its place in ``signoff/pending`` is named instead.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 40 30 16

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - B1
     - high
     - A one-sided trim feeds up to 6 uA more into the tail. gm1 rises by 1.41 while the second pole stays, so the phase margin falls to about 59 deg and the trim reach shrinks.
     - Differential trim keeps the sum of the shunt currents, and so the tail, nearly constant. GBW is budgeted at the largest pair current.
     - loop bench, worst of baseline and both window ends (phase_margin)
   * - B2
     - high
     - A shunt with its FG at 1.5 V carries about 21 uA. The feedback then adds 43 uA (124 uA against 110), the margin falls to 57 deg and the shunt enters triode.
     - The trim window is V0 +/- 0.25 V on each cell. 0.3 to 1.5 V is the readback range only.
     - trim bench at the window ends, loop and supply benches at a window end
   * - B3
     - medium
     - A temperature-flat shunt gm at V0 does not make the trimmed increment flat. For 15 mV the increment falls to 0.82 of its 27 C value at 125 C against 0.98 for gm1, about 2.5 mV of residual.
     - V0 is set where the increment over gm1 is flattest over the whole excursion, with a differential trim.
     - residual bench (residual_offset and the stretch row)
   * - L1
     - high
     - The 128-cycle wait ran with no cell selected, so the readback loop was open and RB_OUT sat at VDD. At cold, recovery and slewing to 0.3 V took longer than the dwell.
     - One read device is always selected while the buffer is powered, cell a first, make before break. The dwell holds twice the worst cold settling. Slew rate at least 1 V/us.
     - readback bench at the sequencer's sample instants (readback_error), top bench (function)
   * - L2
     - medium
     - A one-sided trim drifts by -2.2 mV at 125 C and +2.5 mV at -40 C, which fails the 2 mV stretch row.
     - Differential trim about V0, so the square-law terms cancel and retention loss is common to both cells.
     - residual bench, both signs, tt, slow and fast
   * - L3
     - medium
     - At slow and 125 C a shunt with its FG at 1.5 V has -0.32 to +0.08 V of saturation margin. In triode on out1 the DC gain falls to 50 to 64 dB.
     - Trim window as in B2, and an NMOS load whose Vgs keeps 100 mV of saturation margin at the top of the window.
     - loop bench, dc_gain at every corner at the window ends
   * - O1
     - medium
     - The shunt on out1 at 1.5 V in triode halves the first-stage gain, and a loop bench that trims one cell only can miss the failing sign.
     - As L3. The loop bench puts each cell at the top of its window in turn and prints the worst.
     - loop bench (dc_gain)
   * - O2
     - medium
     - With both drain switches open the follower rails to about 3.3 V, and slewing back to 0.3 V takes 5.8 to 7.0 us against 6.2 us of dwell.
     - As L1.
     - readback bench, top bench
   * - O3
     - medium
     - fg_store held a voltage, not a charge, so leakage and the coupling of the drain switch into the FG could not show in any transistor bench.
     - The hold acts in the operating point only, so the FG floats in a transient. An age parameter removes the charge lost at temperature. Readback error is taken against the FG voltage held with test mode off, with 3 mV budgeted for coupling.
     - readback bench (readback_error), fgstore bench at age 10 years
   * - O4
     - medium
     - window_cmp had no bias input, so a resistor tail would move its current by about 50 % over the threshold range.
     - window_cmp takes vbp from bias_gen.
     - top and supply benches
   * - R1
     - high
     - The read devices' common source floats while the buffer is off, and each FG follows it through about 40 fF of gate. The trimmed offset moves by up to 2.3 mV with test-mode history, and a transient readback reads 22 to 26 mV high.
     - The read devices' n-well is at VDD, and while the buffer is off their drain switches are open and their common source is pulled to VSS.
     - readback bench (floating FG), top bench (offset before and after a test-mode visit within 0.2 mV)
   * - R2
     - medium
     - window_cmp's output is undefined while disabled, so the VDDD inverter's input floats and can reach the sequencer as unknown.
     - en clamps the comparator output low, and the VDDD output inverter is built of hv devices.
     - top bench with TEST_EN low
   * - R3
     - medium
     - With test mode on and no cell selected the readback draws 0.33 uA instead of 23.6 uA, so a supply bench that only raises TEST_EN reads low.
     - One read device is always selected while powered. The supply bench runs in that state.
     - supply bench
   * - R4
     - medium
     - One window checks both cells, and a trimmed part has its cells up to 0.5 V apart, so a window tight enough for one cell fails the other.
     - A single pass is a range check of the trim window. A cell's value is checked on RB_OUT through SEL_REQ, or by one pass for each cell with its own window.
     - top bench (both verdicts), logic bench (pending row trimbuf:spec:logic_bench)
   * - R5
     - medium
     - The residuals in a prototype were 0.5 to 1.3 mV, so a model that predicts no drift could pass a 0.5 mV agreement row.
     - The model bench also compares a one-sided trim with large drift and prints the worst error over all cases.
     - model bench (pending row trimbuf:spec:model_agreement)
   * - R6
     - low
     - The offset per volt of trim rises with the baseline shunt current. At 3 uA a 15 mV readback error moves the offset by 4.7 mV.
     - At most 60 mV/V of offset per volt of differential trim, which bounds I0.
     - trim bench prints sensitivity_mv_per_v

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 40 30 16

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - P1
     - high
     - Residual offset and slow-corner bandwidth are set on the extracted core, but a drawn core without its wire loads would be judged as a bare schematic (5.2 MHz printed where the extracted core gives 4.8 MHz).
     - Once drawn, trim_core's layout key goes into the models configuration too, so every bench simulates the extracted core. Until then a pending row says these rows are judged on the schematic with estimated wire loads.
     - pending row extracted_rows until trim_core is drawn
   * - P2
     - medium
     - No bench measured the comparators' trip error, so a cell 50 mV above its target passes a 30 mV window when the upper comparator trips 40 mV late.
     - Trip error within 10 mV from 0.3 to 1.5 V with mismatch. The mismatch readback bench counts wrong decisions at 0.3, 0.9 and 1.5 V.
     - cmptrip bench (project row comparator_trip), readback bench (project row window_decisions), 20 samples at every corner
   * - P3
     - medium
     - DONE had no defined clearing, so a second pass could return the first pass's verdict at once.
     - A rising START edge starts one pass and clears DONE, PASS, FAIL_A and FAIL_B on the accepting clock edge. Results hold until the next START, reset or TEST_EN low.
     - top bench (two passes with different verdicts), logic bench (pending)
   * - P4
     - medium
     - SEL_REQ had no code, and the two natural readings select opposite cells.
     - 10 selects cell b. 00, 01 and 11 select cell a.
     - logic bench, all four codes (pending)
   * - M1
     - high
     - With V0 = 0.82 V and an ideal constant 1 uA reference, the first-cut core leaves 4.3 mV of residual at slow against 4 mV. With a reference rising as T^1.5 the trend reverses.
     - V0 is chosen by a residual sweep on the whole amplifier with its own bias_gen at tt, slow and fast, and the shunt sized for 50 mV/V there.
     - residual bench at tt, slow and fast; the V0 sweep in the design notes
   * - V1
     - high
     - A V0 near the top of the swept range starves the second pole, because out1 sits at the load's Vgs. The phase margin falls from 67 deg at 0.82 V to 36 deg at 1.2 V.
     - The V0 sweep is bounded from above by the loop's phase margin at every corner with saturated shunts, about 0.9 V with the first cut's compensation.
     - loop bench at every corner at the window ends
   * - V2
     - medium
     - A window check reads RB_OUT, so it errs by the readback error plus the trip error, up to 25 mV.
     - The whole check is budgeted at 25 mV and given as the tester's guard band.
     - readback bench with thresholds 10 mV from RB_OUT and 25 mV from the held FG voltage (project row window_decisions)
   * - V3
     - medium
     - TEST_EN low cleared the results but did not end a pass, so a pass could sample a readback path just powered again.
     - TEST_EN low, once synchronised, ends any pass and returns the sequencer to idle with its results cleared.
     - logic bench, TEST_EN dropped during a pass (pending)
   * - V4
     - low
     - With 10 mV trip errors, a window crossed by less than 20 mV can report in window.
     - The crossed-window guarantee holds for crossings over 20 mV, and a forced fail uses a window at least 50 mV clear of the cell.
     - top bench, forced fail of cell b
   * - M2
     - high
     - The first-cut loop reached 4.1 to 4.7 MHz at slow against 5 MHz, with an ideal constant reference.
     - gm1/Cc is brought to 8 MHz at tt, and the slow-corner bandwidth is measured with the macro's own bias_gen.
     - loop bench, unity_gain_bandwidth at slow

Charge-loss compensation
------------------------

The retention basis of fg_store was checked against the AFG dissertation (section 3.1, charge loss) at the review of the signed-off macro, and runs on the landed macro measured what the loss does (M3). The recalibration plan that answers it was then read by one more reviewer, who saw the specification, the plan and the built netlists and worked the cases by hand (C1 to C5). The plan was fixed after each. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 6 8 40 30 16

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - M3
     - high
     - fg_store lost 10 mV in 10 years at 125 C, but the dissertation's storage sizes give a cell of this size about 180 fC (125 mV). With both cells 190 fC down, a part trimmed for +15 mV moved to 6.2 mV at 27 C and 7.5 mV at -40 C, and a 100 kOhm degenerated shunt only brought 6.2 mV to 4.4 mV.
     - fg_store takes the t^0.55 loss law fitted to the dissertation's two sizes, with the loss differing by 10 % between the cells. A recalibration pass nulls the follower again in the field.
     - aged bench (aged_residual), recal bench (recal_offset, recal_function), loop bench in the aged state
   * - C1
     - high
     - Open-loop, the 1 ms dominant pole makes the amplifier an integrator over a pass, so a comparator that watches OUT stops 1 to 2 mV past the null.
     - Every decision closes the follower for 32 cycles, opens it for 64 and then samples, so OUT - INP is about 200 times the present offset and the comparator's 10 mV trip error maps to under 50 uV.
     - recal bench (recal_offset at every corner), logic bench (the analog model integrates the open phase)
   * - C2
     - high
     - Every pass adds at least one pulse, so a pass at every power-up walks a cell out of its trim window within a year or two at 27 C.
     - The host runs a pass on a schedule, once a month at most and every six months at least. The loop rows hold in the aged, recalibrated state.
     - loop bench (aged state); lifetime record on the model (make record-lifetime)
   * - C3
     - medium
     - The signed-off sequencer forced idle and cleared every result while TEST_EN was low, so a recalibration pass, which runs with TEST_EN low, would last one cycle.
     - TEST_EN low ends and clears only the test pass and DONE, PASS, FAIL_A and FAIL_B. CAL_DONE and CAL_FAIL clear only on an accepted CAL_REQ edge or a reset.
     - logic bench, a pass with TEST_EN low throughout, and an abort by TEST_EN followed by TEST_EN low
   * - C4
     - medium
     - A pulse carries tun_rate x 4 / f_clk, so at 2 MHz one pulse moves the offset by 0.34 mV and the pass can't end within 0.2 mV.
     - The pass runs at 10 MHz within 5 %, and the recal row also holds with the charge per pulse at 0.5 and 1.5 times nominal.
     - recal bench at tt with tun_rate at 2.5 and 7.5 fC/us (recal_offset_spread)
   * - C5
     - low
     - The recalibration comparator's gate on OUT, about 0.37 pF while it is off, costs about 3 deg of phase margin at fast, and the loop decks left it out.
     - The loop decks load OUT with the recalibration comparator and put cal_switch in the loop, and the comparator's input pair is narrowed for this instance.
     - loop bench (phase_margin at fast)

Review of the recalibration as built
------------------------------------

Building the pass changed the plan in six places: each pulse occupies closed cycles 1 to 4 instead of 0 to 3, CMP_CAL is high while OUT is below INP (a start sign of 1 sends the pulses to TUN_A), the recalibration comparator's pair units are 2.5u wide, cal_switch's transmission gates break before make through a NOR latch, fg_store's age is spent at a storage temperature, and the recal bench stands for the pair's mismatch by a current into the first stage's output and runs from a Python command bench. The changed plan was read by one more reviewer, who had no part in it and saw only the specification, the plan and the six changes, and worked the cases by hand. The fixes were built after the review. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 6 8 40 30 16

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - D1
     - high
     - The dead time of cal_switch leaves the inverting gate floating with its dip at every open transition, and the open-loop amplifier integrates it. At slow, 34 mV for 8.5 ns over a 6.2 us open phase is 47 uV, which with a 1.5x pulse step and the comparator's trip error puts the end of a pass over 0.2 mV. The recal bench then measured the decisions' zero 40 to 135 uV off at tt and slow (a decision at -135 uV still read positive at slow).
     - cal_switch cancels the charge of each turning-off gate with a 1.75u/0.45u dummy NMOS driven by the complementary edge, and its dead time is 0.7 to 2.0 ns. The integral of INP less the gate over the open transition is at most 24 mV ns (3.8 uV) at every corner. The reviewer's other proposal, make before break on the opening edge, was not needed.
     - calswitch bench (dip_integral_mv_ns at every corner), recal bench decision record (wrong_decisions in recal_function)
   * - D2
     - medium
     - The offset row can't see a pass that ends one or two pulses early or late, because the bench ages the cells to about 9.5 steps and any end from 7 to 12 pulses stays within 0.2 mV.
     - The recal bench records the settled offset before every decision and counts a job error when a decision before the last does not see the start sign or the last one does not see the other sign.
     - recal bench (recal_function at every corner)
   * - D3
     - medium
     - Nothing checked the pulse length, so a 3- or 5-cycle pulse would pass.
     - The recal bench counts the pulses by their edges and checks that the time TUN_A or TUN_B spends above 1.5 V is 400 ns a pulse within 5 %. The simulator runs at reltol 1e-4, and the decision record's steps agree to about 1 uV from pulse to pulse.
     - recal bench (recal_function), logic bench (pulse length)
   * - D4
     - medium
     - Every run pulsed the same cell, so a broken path to the other cell would pass at every corner.
     - The recal bench also runs from a -15 mV mismatch, with cell b losing 10 % more, which pulses cell a.
     - recal bench at tt and slow (recal_offset_negative, recal_function_negative)
   * - D5
     - medium
     - At 1.5 times the charge per pulse, monthly passes at 27 C, where the loss is only about 0.6 fC in 10 years, add a pulse each and could walk a cell out of its trim window within the 10 years.
     - The lifetime record on the model at 0.5 and 1.5 times the charge per pulse checks each cell against its window, and the datasheet gives the schedule.
     - lifetime record on the model (make record-lifetime)
   * - D6
     - low
     - A dead comparator reads CMP_CAL low and gives 255 TUN_B pulses, 0.35 to 0.53 V on one cell, beyond its window.
     - None in the logic. 255 pulses stays the limit, because the first pass after long storage needs up to 85 pulses (aged bench, 10 years at 125 C, slow), and a pass that ends with CAL_FAIL tells the host to stop and read both cells on RB_OUT before it tries again.
     - logic bench (the 255-pulse cases); datasheet (host action on CAL_FAIL); lifetime record on the model (make record-lifetime)

Review of the landed recalibration pass
---------------------------------------

The landed pass was read as built (the sequencer's RTL, cal_switch, fg_store and the recal deck), and the aged and recal benches were rerun outside CI at other pass temperatures, at the crossings and from a large aged offset. At the crossings every pass ended within 60 uV with no wrong decision. The five faults below lie around the pass. The plan was fixed after them, and the fixes were built as the plan states them, with SEL_REQ as the host's naming of the cell and fg_store's hold made integrating in DC. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 6 8 40 30 16

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - E1
     - medium
     - The pulse lasted a fixed 4 cycles inside a 32-cycle closed phase, but the reference's silicon tunnels with pulses of 5 ms and sets their width by a signal of its own (AFG dissertation, sections 3.4 and 3.5). With such a driver the next decision comes 9.6 us after the pulse starts, while the cell still tunnels, and 255 decisions end the pass in CAL_FAIL before the first pulse is over.
     - PULSE_CYCLES is a parameter of fg_check_seq (1 to 100,000, 17-bit phase counter). A later decision's closed phase is one cycle, the pulse and 27 settling cycles, whatever the length. The flow hardens 50,000 cycles (5 ms at 10 MHz), and the co-simulation wrapper sets 4 for the transistor benches.
     - logic bench at 4 and 50,000 cycles, with the pulse, the settling after it and the open phase counted; planted fault seq_closed_phase_32; flow (slack and routing rows); recal bench (pulse length at 4 cycles)
   * - E2
     - medium
     - fg_store held an FG through 1 GOhm in an operating point, so a homotopy that leaves a few pS on the gate moves it by millivolts. At slow and 65 C a point of the model bench needed source stepping and came out with both FGs 0.4 % low and the offset 0.23 mV off its neighbours, so model.error_mv read 0.35 instead of about 0.25 mV.
     - fg_store integrates the gate's distance from its stored voltage into its hold, which holds the gate within nanovolts in DC and crosses unity near 0.2 mHz, so the hold stays 1 GOhm in every small-signal bench. A .nodeset starts each gate at its stored voltage. After every op the benches compare each gate with fg_store's stored-voltage node and fail beyond 10 uV, and the recal transient checks both gates at time zero.
     - residual, aged, alternating, model and recal benches at every corner (the checks in trimsearch.Ngspice, tested by pytest); model_agreement at slow
   * - E3
     - medium
     - A pass in the field runs at whatever temperature the part is at, but the aged row took its pass at 27 C only. After 10 years at 125 C a pass at 125 C left 3.03 mV from -40 to 125 C at slow and one at -40 C 2.71 mV, against 1.56 mV for a pass at 27 C, because the cells' lower common level steepens the drift that the pass does not correct.
     - The aged bench takes the pass temperature from ``--at pass_temp``, and the aged rows take the pass at -40, 27 and 125 C. The datasheet gives the residual against the pass temperature, and the design notes split the slow-corner margin into its terms.
     - aged bench at tt, slow and fast with the pass at -40, 27 and 125 C (aged_residual, aged_residual_pass_temp)
   * - E4
     - medium
     - The recal deck counted pulses as mean(rising) x length(rising), a float. With 13 pulses it came to 12.999999999999998, so the decision loop stopped one decision short, took the 13th decision for the last one (a false wrong decision) and never checked the real last one.
     - The deck rounds the pulse count, counts the decisions by the edges that end the open phases, and counts a job error unless the decisions are exactly one more than the pulses. No other count in the decks is taken this way.
     - recal bench at every corner (recal_function, its decisions figure)
   * - E5
     - high
     - Each pass raised whichever cell its first decision pointed to, so passes alternating between 125 and -40 C pumped both cells up. On a fresh part trimmed for +15 mV, eight such passes raised cell a by 316 fC and cell b by 176 fC at fast, moved the common level by 170 mV and left 3.21 mV from -40 to 125 C, growing with every pair (alternating_either bench).
     - The pass raises only the cell that the host names with SEL_REQ at the CAL_REQ edge (10 names cell b, the other codes cell a), the one that the production trim raised. A first decision that this cell can't correct ends the pass with CAL_DONE and no pulse. Alternating passes then settle after the first pass with pulses. The loss mismatch on a part with a small trim, which the named cell can't correct, is left to the lifetime record on the model.
     - logic bench (a pass of the other sign for each named cell); aged bench (aged_repeat_pass, a second pass right after the first ends with no pulse); alternating bench at tt, slow and fast (alternating_residual, alternating_raise); recal bench (no pulse on the cell that is not named); lifetime record on the model (make record-lifetime)

Level restore
-------------

A pass restores the difference between the cells, not their level, and tunnelling only raises a cell. After years at 125 C both cells sit well below their programmed voltages, so the cell that the trim lowered leaves its window and the drift over temperature is no longer the fresh part's. The plan answered this with a level restore: the host raises each cell back to the reading that the production test stored, through the readback path and the window comparator, and then runs the one-cell pass. The restore mode was read by one reviewer, who had no part in it and saw the specification, the plan, the earlier reviews and the built netlists and RTL, and worked the cases by hand from the measured figures (LR1 to LR4). The plan was fixed after each, and the restore was built as the plan states it. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 6 8 40 30 16

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - LR1
     - high
     - A restore followed by a pass free to raise either cell ratchets both cells up when passes alternate between hot and cold, and the restore can't lower them. At fast a summer pass at 125 C raises cell b by about 21 fC and a winter pass at -40 C then cell a by about 85 fC, about 35 mV of common level a pair.
     - The pass raises only the host's named cell (E5), and the restore stops at each cell's own reading.
     - lifetime record on the model with the restore before every pass and passes alternating between 125 and -40 C (make record-lifetime); alternating bench
   * - LR2
     - high
     - A SEL_REQ change reaches the select on the 5th clock edge, but an LVL_REQ edge detector like START's accepts on the 3rd. A host that raises LVL_REQ with SEL_REQ restores the old cell against the other cell's reading: at tt cell a, aged to 0.60 V, never trips a VTH_LO of 1.02 V, and 255 pulses raise it by 352 mV. A grounded RB_OUT does the same to both cells.
     - LVL_REQ is accepted only once SEL_REQ has stood two cycles, its decode agrees and that cell is selected alone, and the cell is latched for the restore, so SEL_REQ needs no setup time before LVL_REQ. VTH_HI sits 160 mV below the reading as a plausibility bound: cmp_hi low at the first decision ends the restore with DONE, the cell's FAIL flag and no pulse.
     - logic bench (LVL_REQ one cycle before, with, one cycle after and skewed across a SEL_REQ change; a first decision below the bound; 255 pulses); planted fault seq_restore_no_bound
   * - LR3
     - low
     - Gating the restore's pulses by the sequencer's own state would leave TUN high for up to 300 ns after TEST_EN falls, through the two-flop synchroniser, with the readback already powered down (about 1.5 fC in the benches).
     - The pulses are gated on the pins: TUN = RST_N and ((TEST_EN and a restore pulse) or (not TEST_EN and a recalibration pulse)).
     - logic bench (TEST_EN falling and a reset during a restore's pulse)
   * - LR4
     - low
     - A whole-macro restore from 15 mV low at every corner, about 950 cycles with the readback and two comparators active, would add about 7 minutes to CI.
     - The whole-macro restore starts 5 mV below the reading (4 or 5 pulses), and the long cases run in the logic bench.
     - restore bench at every corner (restore_function, restore_end_level); CI time in the design notes

Review of the repairs, the lifetime record and three drawn blocks
-----------------------------------------------------------------

The recalibration repairs, the model's loss law with its lifetime record, and the drawn amp_output, bias_gen and readback_buf were read as landed, and a clean clone was run through ``.ci/run``. The recal bench was also rerun outside CI at three crossings with mismatch, from a large aged offset and with the offset set on the side that the named cell can't correct. The faults below were fixed and built as stated. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 6 8 40 30 16

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - F1
     - high
     - CI took 29.7 minutes on a clean clone on 8 cores, at its 30-minute aim, 22 of them in the sign-off of trimbuf.toml, where the whole-macro top bench took about 11 minutes a corner. The restore bench and more rows would push it over.
     - The top bench's clock drives the sequencer's bridge without a logic cell, whose edges each cost the whole macro about 150 time steps. The same transient takes 2 min 14 s at tt with the same figures. The new whole-macro transients stay short.
     - CI time and its longest benches in the design notes
   * - F2
     - high
     - The lifetime record failed at every corner: in a 15 mV trim stored at 125 C the cell that the trim lowered left V0 - 0.25 V after 4.6 years at slow, 6.2 at tt and 7.4 at fast. The common loss also left 3.02 mV at slow after a pass at 125 C (0.98 mV of margin).
     - The level restore raises each cell back to its production reading before the pass.
     - lifetime record with the restore before every pass (make record-lifetime, model at tt, slow and fast); aged bench with a restore (aged_restore_residual)
   * - F3
     - medium
     - No transistor run showed a pass whose first decision has the sign that the named cell can't correct, the case that a loss mismatch leaves on a part with a small trim.
     - A whole-macro case at tt and slow: the offset set about five steps to that side after the aging, one decision, CAL_DONE, no pulse, offset unchanged.
     - recal bench with other_sign (recal_other_sign_function, recal_other_sign_offset)
   * - F4
     - medium
     - At slow, one mismatch seed of the recal bench failed the follower's operating point at 27 C in Newton, gmin and source stepping, and ngspice's transient fallback left both FGs 2.4 and 2.6 mV off their stored voltages, so the 10 uV check rightly stopped the bench. No CI row ran the searches with mismatch.
     - The searches' operating points run with gmin at 1e-10, set back to the default after each op so that no transient or AC analysis sees it, and the 10 uV check stays on every FG. A bench runs the follower's operating points over 20 mismatch samples at every corner and counts transient fallbacks.
     - oppoints bench (search_fallbacks, 20 samples, every corner); oppoints_bare, the same without the aid, by hand
   * - F5
     - low
     - fg_store's release hold pulled the gate to the stored voltage plus the integrator's frozen output. After a homotopy that leaves picoamperes on the gate that output would be millivolts, and the release phase would hold the gate that far off.
     - The release term pulls the gate to the stored voltage alone.
     - top bench at every corner (function)
   * - F6
     - low
     - The committed lifetime, retention and injection records predated the drawn amp_output, bias_gen and readback_buf, and their text said that only trim_core was extracted, because the record script wrote that sentence as a constant.
     - The records take the drawn state from the sign-off configuration, and every record was regenerated on the build with all four drawn blocks.
     - make record-retention, record-injection and record-lifetime; tests/test_records.py
   * - F7
     - high
     - The datasheet's PSRR would come from an untrimmed follower, but every part ships trimmed, and a trimmed part's offset follows the supply through the tail current (68 dB at tt by operating points against 115 dB untrimmed).
     - Not built yet: PSRR rows on trimmed parts at both ends of the trim range, and the residual with the trim at 3.3 V and the sweep at 3.0 and 3.6 V.
     - pending buffer_datasheet_rows
