Design notes
============

Each note is a design failure met while building the macro, with its cause and the fix. Figures name the run that gave them. Up to the drawn core, they come from schematics with estimated wire loads. From then on, the benches of the macro simulate trim_core's extraction, and from the drawn second stage, reference and readback buffer on, the extractions of all four drawn blocks.

Schematic netlisting stopped with status 10
-------------------------------------------
``make netlists`` stopped on trim_core and amp_output although xschem wrote both netlists. xschem 3.4.7 exits with status 10, and prints nothing, when a schematic pin's direction differs from its symbol's, and both schematics used iopin for pins that the symbols declare as inputs or outputs. The pins are now ipin, opin and iopin as the symbols say, and the build still fails on any non-zero status.

Charge hold released in a temperature sweep
-------------------------------------------
The first residual bench swept temperature with ``dc temp``, and from 20 C upward both floating gates read 0 V, so the trim vanished and the offset returned to the injected 15 mV. In a DC sweep ngspice hands the swept value to B-sources as ``time``, and fg_store holds its charge only while ``time <= 0``. The bench now takes a fresh operating point at each temperature (``option temp`` then ``op``), which leaves fg_store unchanged.

Bias start-up stayed at zero current
------------------------------------
The first start-up of bias_gen sensed vbp through a PMOS mirror against a weak pull-down. During the supply ramp the mirror's subthreshold leakage beat the pull-down, so the start-up latch settled as started while the loop was still off, at both ramps at tt. The start-up now senses a node that a small MIM capacitor and a leaking PMOS hold high, which only the conducting loop can pull low, so it has no second stable state (startup bench, settle_us 1.4 us at tt, 1.7 us at cold).

Bias current moved 9 % over the supply range
--------------------------------------------
With 2u/2u NMOS mirror devices in the beta multiplier the current changed 9 % from 3.0 to 3.6 V, because the loop amplifies the NMOS drain-voltage mismatch. 2u/8u NMOS units bring it to 2.4 %, and a separate branch into a 2u/2u diode keeps vbn right for 2u/2u consumers.

Level shifter slow at cold
--------------------------
With 1 um pull-downs level_up took 19 ns at the cold corner, because an hv NMOS with 1.08 V on its gate barely overcomes the cross-coupled PMOS. 4 um pull-downs against 0.5u/1u PMOS give 1.4 ns (levelup bench, cold).

A comparison read as a redirect
-------------------------------
In an ngspice ``.control`` block, ``let`` takes ``>`` as an output redirect, so the first settling test of the start-up bench silently compared nothing. The benches use ``gt`` and ``lt``.

Unity-gain bandwidth short at slow
----------------------------------
With a 10 uA tail and 30 uA in the output stage, the follower reached 4.78 MHz at slow against 5 MHz (loop bench with bias_gen, worst trim state), 5.9 MHz at tt. The input pair runs in weak inversion, so gm1 follows the tail current. The tail is now 12 uA and the output stage 36 uA, which keeps the second pole ahead of the higher bandwidth. The loop bench then gives 5.38 MHz at slow, 6.6 MHz at tt and a worst phase margin of 68.7 deg at fast, and the trim sensitivity falls from 58 to 53 mV/V at tt (trim bench).

Comparator trip lagged the ramp
-------------------------------
The first gain stage of window_cmp was two 4u/8u units, which put about 0.4 pF on the first-stage output. At 1.5 mV/us the 13 uS pair reached its trip point late, up to 8.8 mV at 1.5 V against a 10 mV budget. A single 2u/2u gain device with the load's W/L leaves about 100 fF there, and the trip error is now 1.1 to 1.4 mV at the corners and at most 3.3 mV over 20 mismatch samples at tt (cmptrip bench).

Every clock edge counted twice in d_cosim
-----------------------------------------
With ``in_low`` below ``in_high`` the adc_bridge hands the Verilog an x while the input lies between them, so a 0 to x to 1 edge clocked every flop twice. The synchronisers collapsed and a pass never finished. The bridges now have one threshold at half of VDDD.

Readback loop opened during a reset
-----------------------------------
The sequencer gated sel_a with RST_N, so with TEST_EN high and RST_N low the powered readback buffer had no cell selected and its loop was open. sel_a now follows TEST_EN alone while the sequencer is held in reset, and sel_b is still gated by both (seqcosim bench, which caught it with seq_errors = 1).

The whole-macro transient took a minute per ten microseconds
------------------------------------------------------------
With a free-running 10 MHz clock the top bench needed 40 s for every 10 us, because each edge through the kit's transistor-level logic cells costs the whole circuit matrix about 150 time steps. The tester clock now runs only for the reset release and the two passes, which brings the 135 us transient to about 6 minutes at tt.

Floating gates move with the supply
-----------------------------------
In the top bench the supplies ramp from zero while both floating gates keep their charge, and the gates settle 36 mV (cell a) and 28 mV (cell b) above q/C. Most of it couples through the read devices' gate to n-well capacitance, with the well at VDD. The shift is common to both cells, so the differential trim cancels most of it, but it raises the effective V0 and the trim sensitivity. With the cells at the ends of the trim window the follower's offset is 29.7 mV at tt against the 30 mV that the top bench allows. This is still open for the corners.

Trim sensitivity spread over the corners
----------------------------------------
With V0 = 0.82 V and 1u/4u shunts, the trim moved the offset by 41 mV per volt of differential trim at cold and 58 mV/V at fast (trim bench). The shunt runs at a small overdrive at V0, so its gm follows the process spread of the NMOS threshold much more than gm1 does. At cold the trim reach came to 15.04 mV in the worst of 20 mismatch samples, against 15 mV, and at fast the whole-macro transient saw a follower offset of 33.3 mV at the ends of the trim window, above the 30 mV that it allows. V0 is now 0.88 V with 1u/5.3u shunts and replicas, which narrows the spread to 42.9 mV/V at cold and 53.9 mV/V at fast (48.9 at tt), as the sweep below shows.

V0 sweep
~~~~~~~~
At each V0 the shunt and replica length was set for about 48 mV/V at tt, then the trim, residual and loop benches ran on a copy of the trim_core netlist with that length (``signoff sim`` with ``--at q0=...``, schematic, the macro's own bias_gen, no mismatch). Residual is the worst of both injection signs from -40 to 125 C. Phase margin and gain are the worst trim state.

.. list-table::
   :header-rows: 1

   * - V0 (V)
     - shunt l (um)
     - mV/V tt, cold, fast, slow
     - residual tt, slow, fast (mV)
     - phase margin fast (deg)
     - gain slow (dB)
   * - 0.70
     - 2.64
     - 48.2, 35.2, 52.6, 48.2
     - 2.63, 3.77, 1.70
     - 68.9
     - 89.3
   * - 0.76
     - 3.48
     - 47.8, 37.3, 52.0, 46.3
     - 1.66, 2.28, 0.89
     - 68.9
     - 89.6
   * - 0.82
     - 4.38
     - 48.2, 39.8, 52.7, 45.1
     - 0.87, 1.53, 0.55
     - 68.9
     - 89.8
   * - 0.88
     - 5.31
     - 48.9, 42.8, 53.9, 44.4
     - 0.61, 0.80, 1.14
     - 68.8
     - 90.0
   * - 0.94
     - 6.23
     - 49.8, 45.9, 55.3, 44.1
     - 1.18, 0.70, 1.60
     - 68.6
     - 90.0
   * - 1.00
     - 7.09
     - 51.0, 49.2, 57.1, 44.2
     - 1.62, 1.24, 1.95
     - 68.4
     - 90.0

0.88 V has the least worst residual (1.14 mV) and a sensitivity spread of 1.26 from cold to fast. The upper bound of review row V1 does not bind here, because the load keeps its 4u/2u size and the shunts stay saturated (the gain stays near 90 dB at slow).

Floating gates released during the supply ramp
----------------------------------------------
The whole-macro bench ramps its supplies from zero, and with the charge fixed from the start both floating gates settled about 30 mV above the window ends. A tester programs the cells with the macro powered and reads them back on RB_OUT, so the window is a voltage with the supply up. fg_store now takes a release time, holding its gate through 1 MOhm until then, and the top bench releases the cells at 20 us, after the ramp and before the first offset reading.

Offset sigma against a hand estimate
------------------------------------
The kit gives A_VT = 4.5 mV um for sg13_hv_pmos and 7 mV um for sg13_hv_nmos. Each side of the input pair is two 20u/1u units (40 um2), so the pair contributes 4.5 / sqrt(40) x sqrt(2) = 1.0 mV. The 4u/2u load devices give 3.5 mV of threshold difference, which reaches the input scaled by gm of the load over gm1 (about 51 uS against 180 uS, the pair being in weak inversion), so about 1.0 mV. The two 1u/5.3u shunts add 0.2 mV through the trim sensitivity of 49 mV/V. The estimate is 1.4 mV. The offset bench gives a sigma of 2.2 mV over 50 samples at tt, so the load's share is likely larger than estimated, since its gm/Id is higher in moderate inversion. Both lie well inside 5 mV.

Trim reach short in one cold sample
-----------------------------------
With 1u/5.3u shunts and 4u/2u load devices, one of the 20 mismatch samples at cold reached 14.68 mV upward against 15 mV (signoff run, trim bench). That sample carries +6.7 mV of offset before trim, and the nominal reach at cold was 21.4 mV. Two changes were made. The shunts and replicas are now 1u/5u, which raises the sensitivity to 52 mV/V at tt, 43 at cold and 58 at fast. The load devices are now 6u/3u at the same W/L, which brings the offset sigma from 2.2 to 1.7 mV (offset bench, 50 samples). The worst reach over 20 samples is then 16.9 mV at cold and 17.5 mV at slow. An 8u/4u load gave 1.5 mV of sigma but cost 5 deg of phase margin at fast through the mirror pole, so 6u/3u was kept (66.4 deg at fast).

Operating point lost to the transient fallback
----------------------------------------------
With the comparators added to the readback bench, two of the 20 samples at fast read 4 wrong window decisions, and their cells sat 30 to 38 mV above the levels that fg_store should hold. In those samples the operating point failed and ngspice fell back to its transient operating point, during which fg_store's hold, which acts only while time is not above zero, let go. The cause was window_cmp's common source, which floated while the comparator was off. An NMOS now pulls it, with the pair's well, to VSS while en is low, and the operating point converges directly again (cmptrip bench at fast, no fallback).

Crossings
---------
``make crossings`` runs each block's shortest bench at three crossings of the specification's ranges (``crossings/crossings.toml``, no mismatch). The table is from its last run, with trim_core extracted from its drawn layout and the other blocks from their schematics. The first run, on the schematic core, differed by at most 0.8 deg and 0.3 dB. Its rows are the locked limits where the specification has one, and the project's own design targets otherwise (at most 60 mV/V of trim sensitivity, at most 20 ns through a level shifter). The cold corner, slow devices at -40 C and 3.0 V, is one of the four corners of every CI run.

.. list-table::
   :header-rows: 1

   * - Figure
     - ff, 125 C, 3.0 V, bcs passives
     - ss, 125 C, 3.0 V, bcs passives
     - ff, -40 C, 3.6 V, wcs passives
   * - trim reach up / down (mV)
     - 26.1 / 26.1
     - 19.2 / 19.2
     - 33.6 / 33.6
   * - trim sensitivity (mV/V)
     - 52.2
     - 38.4
     - 67.2 (target 60)
   * - DC gain (dB)
     - 90.2
     - 91.0
     - 93.6
   * - unity-gain bandwidth (MHz)
     - 8.14
     - 7.92
     - 5.87
   * - phase margin (deg)
     - 69.0
     - 69.2
     - 70.7
   * - start-up (us)
     - 0.81
     - 0.36
     - 1.59
   * - readback phase margin (deg)
     - 70.4
     - 70.7
     - 72.9
   * - comparator trip error (mV)
     - 0.86
     - 0.88
     - 1.35
   * - level shifter delay (ns)
     - 1.44
     - 1.91
     - 0.79

Every block works at the three crossings. The trim sensitivity misses its 60 mV/V target with fast devices and slow passives. The input pair runs in weak inversion, so gm1 follows the bias current, and the beta multiplier's current falls as its rppd resistor rises, while the shunt's gm depends on its overdrive alone. The same mechanism lowers the sensitivity to 38 mV/V with slow devices and fast passives, where the nominal reach of 19.2 mV leaves little room for a 3-sigma offset of 5 mV. This case stays on the pending list.

cal_switch came later and was run at the same three crossings with its own bench (``signoff sim crossings/crossings.toml calswitch``, charge-cancelled switch). Its worst on-resistance from 0.5 to 1.5 V was 1.08, 1.50 and 0.38 kOhm, its dead time 1.51, 1.95 and 0.77 ns, and the integral of INP less the gate over the open transition 23.7, 21.8 and 24.1 mV ns (3.7, 3.4 and 3.8 uV of decision error), so it works at every crossing. The loop bench, with cal_switch in the loop, the recalibration comparator on OUT and the aged state among its trim states, then gave 90.2, 91.0 and 93.6 dB, 7.98, 7.82 and 5.73 MHz, and 68.2, 68.5 and 70.2 deg at the three crossings. The other benches were not rerun at the crossings.

Drawn core
----------
trim_core is drawn by ``layout/trim_core.tcl`` (``make layout``) with the kit's PCells, and its estimated wire loads are gone from the schematic. Each side of the input pair is two 20u/1u units in a 2 x 2 common-centroid array (A B over B A), each unit two 10 um fingers, with a dummy unit at both ends of each row. The mirror load is four 3u/3u units interdigitated d o o d between two dummies. The two trim cells are mirrored about the pair's axis, and their 30 x 30 um plates sit side by side below the shunt row, with each floating gate running from the plate's Metal6 through one TopVia1 and via4 to the gate line of its shunt and replica. signoff/trim_core.toml passes DRC and LVS, and the extracted core adds 142 fF of wiring capacitance.

The figures below were taken with ``signoff sim signoff/trimbuf.toml residual`` and ``loop``, once on the extraction and once with ``--schematic`` (the schematic has no wire loads now), each at one corner with no mismatch.

.. list-table::
   :header-rows: 1

   * - Figure
     - corner
     - schematic
     - extracted
   * - residual offset, positive injection (mV)
     - tt
     - 0.635
     - 0.629
   * - residual offset, negative injection (mV)
     - tt
     - -0.613
     - -0.620
   * - residual offset, positive injection (mV)
     - slow
     - 0.776
     - 0.778
   * - residual offset, negative injection (mV)
     - slow
     - -0.787
     - -0.785
   * - residual offset, positive injection (mV)
     - fast
     - 1.163
     - 1.155
   * - residual offset, negative injection (mV)
     - fast
     - -1.139
     - -1.147
   * - unity-gain bandwidth, worst trim state (MHz)
     - slow
     - 5.42
     - 5.41
   * - phase margin, worst trim state (deg)
     - slow
     - 75.7
     - 74.5

The wiring moves none of these by more than 0.01 mV or 0.02 MHz. The largest wire loads sit on nets that the loop does not see at speed: cg to VSS (19 fF) and each floating gate to VSS (8.5 fF, against the 5 fF estimate).

Trim sensitivity at the crossings of passives against devices
-------------------------------------------------------------
The crossings table gives 67.2 mV/V of trim sensitivity with ff devices and wcs passives, against the 60 mV/V target. Three changes were tried on a copy of the trim_core netlist with the trim bench (``signoff sim`` at tt, cold and the two crossings, schematic, no mismatch, V0 set by ``--at q0=...``). Each line gives the sensitivity at tt, cold, ff with wcs passives and ss with bcs passives, and the nominal reach at cold.

.. list-table::
   :header-rows: 1

   * - Attempt
     - mV/V tt, cold, ff + wcs, ss + bcs
     - reach at cold (mV)
     - outcome
   * - as built: 1u/5u shunts, V0 0.88 V
     - 51.7, 45.4, 67.2, 38.4
     - 22.7
     - target missed at ff + wcs
   * - 1u/5.7u shunts and replicas, V0 0.88 V
     - 45.7, 39.9, 59.7, 33.8
     - 20.0
     - target met, but the cold reach falls by 2.7 mV, and the worst of 20 mismatch samples at cold (19.4 mV as built on the extraction) would come near the 15 mV limit, with ss + bcs at 16.9 mV nominal
   * - 1u/7.09u shunts, V0 1.0 V
     - 51.0, 49.2, 66.9, 36.2
     - 24.6
     - no better: the spread follows the bias current, not the shunt's overdrive
   * - 1u/1u shunts with 100 kOhm in each source, V0 0.88 V
     - 49.7, 50.9, 56.8, 41.9
     - 25.5
     - target met with the reach kept; the resistor here was ideal

The spread comes from gm1, which in weak inversion follows the beta multiplier's current, and that current falls with a slow rppd and rises with fast devices. A degenerated shunt (gm near 1/R) tracks the bias resistor, so the ratio of shunt gm to gm1 holds much better, as the last attempt shows. It changes the trim cell and the drawn core, so it needs its own design review and a kit resistor (rhigh or rppd) with its temperature coefficient in the residual search, and it is not built yet. The row stays on the pending list with its best built figure, 67.2 mV/V.

Thick-oxide slivers on the guard rings
--------------------------------------
The first drawn core used the kit's thick-oxide tap types (hvnsc, hvpsc) for its three guard rings, and KLayout's deck reported TGO.f (ThickGateOx narrower than 0.86 um) along every ring, because a 0.3 um ring carries its own thin strip of the marker. The rings now use the thin-oxide taps, which need no marker, and the devices keep the marker that their PCells draw.

Two via3 cuts 0.07 um apart
---------------------------
Mtail's drains (2.38 um off the axis) and the pair's sources (2.65 um off it) both dropped a via3 onto the tail bus, 0.27 um apart, which broke V3.b. The two Metal4 stubs are now bridged on Metal4 and share one via3.

Magic drew over its own last result
-----------------------------------
Run a second time in the same folder, the script's ``load trim_core`` read the cell saved by the first run, whose generated subcells no longer existed, and Magic wrote a broken GDS with only an I/O error in its log. ``make layout`` now empties build/layout first, the script saves no .mag, and the build fails on any error in Magic's log.

Model: shunt law short of the drift
-----------------------------------
The first fit of the Verilog-A model's shunt law, with a constant slope factor and mobility reduction, left up to 4 % error in the differential shunt current over temperature, which put the model's residual 0.5 mV away from the transistors'. Temperature terms on the slope factor and the mobility reduction, a quadratic threshold term and a quadratic slope factor for the pair bring the difference to 0.20 mV at tt (model bench). The fitted pair slope factor, 2.75, shows that the pair runs in moderate rather than weak inversion at 6.5 uA a side.

Model: a one-sided trim could not reach 15 mV downward
-------------------------------------------------------
The model bench also compares a one-sided trim, where only one cell moves. Lowering cell a alone turns its shunt off after about 8 mV, so the one-sided case now raises whichever cell must rise. On the transistors the one-sided residual is larger than the differential one (1.59 mV against 0.63 mV at tt, model bench), which is why the tester programs the trim differentially.

Model: a ten-year transient held to second-long steps
-----------------------------------------------------
A real-time transient over ten years took 1.2 million points for every 3e6 s, because the follower's time constants hold the step to seconds. The model's instance parameter ``aging`` speeds the leakage up, so the retention record runs one simulated second for each year.

Recalibration: the cell that moves the offset down
--------------------------------------------------
The first sequencing of the recalibration pass sent the pulses of a positive offset to cell a. The residual bench's trim shows the opposite: +15 mV is nulled by dq = -418 fC (tt), that is with cell a lowered, and at the trimmed, aged state +20 fC on cell a moved the offset by +0.13 mV and on cell b by -0.78 mV (aged bench, tt). The recalibration comparator now has INP on its positive input and OUT on the other, so CMP_CAL is high while OUT is below INP, and a start sign of 1 sends the pulses to TUN_A. The aged bench fails when a raise moves the offset away from zero.

Recalibration: a mismatch in series with INP is invisible to the pass
---------------------------------------------------------------------
The residual bench injects its offset by a source in series with INP, outside the macro. The pass nulls OUT against the INP pin, so such a source can't be nulled, and a bench built that way would have had to walk the cells by the whole 15 mV. The recal bench stands for the pair's mismatch by a bench current into the first stage's output (xamp.out1), scaled for +15 mV at 27 C, which both the follower and the open-loop decisions see.

Recalibration: the sequencer died after the first operating point
-----------------------------------------------------------------
The first recalibration deck searched the trim and the age in its own control section with ``alterparam``, ``reset`` and ``op`` on the whole macro. After the first operating point every ``reset`` reloaded the d_cosim instance, and Icarus refused to start again ("This VVP simulation has already run and can not be reused"), so the transient ran with a dead sequencer and CAL never rose. The searches now run in small follower decks from a Python command bench (benches/recal.py), which then runs the whole macro once.

Recalibration: pulses on the sample edge
----------------------------------------
The first RTL raised a pulse on the clock edge that took the sample and dropped OPEN. OPEN and the pulses cross to VDD through separate level shifters, and the first recal run at tt counted 0.3 ns of overlap between TUN_B and OPEN at VDD level. The pulse now occupies closed cycles 1 to 4, one cycle after the sample, and the logic bench checks that placement.

Recalibration transient five times slower through the clock buffer
-------------------------------------------------------------------
The first recal transient, with the tester clock through a transistor-level logic cell as in the top bench, took about 15 minutes for 1,374 cycles at tt. The clock reaches only the sequencer, so it now enters the bridge through its 1 kOhm alone. The same 230-cycle test deck took 45 s instead of 3 min 36 s, and a whole pass at tt about 4 minutes.

Recalibration: the switch's dead time biased every decision
-----------------------------------------------------------
The first recal run at tt ended at -150 uV, more than its 112 uV pulse step, because the decision at -38 uV still read positive (decision record of the recal bench). At each open transition cal_switch's INM gate turns off first and leaves the inverting gate floating for the dead time, during which its channel charge holds the gate 34 to 60 mV low. The open-loop amplifier integrates that dip, which moves the decision's zero by the integral of the dip over the 6.4 us open phase. With OUT - INP at the sample fitted against the settled offset of the last decisions, the zero lay 81 uV off at tt and 122 uV off at slow. cal_switch now cancels the charge with a dummy NMOS on the gate and has a dead time of 0.7 to 2.0 ns, which brings the integral to at most 24 mV ns at every corner (calswitch bench). The same fit then puts the zero 7 uV off at tt, and the pass ends at -38 uV at tt and -46 uV at slow (recal bench, nominal charge per pulse).

cal_switch: dead time of 1.5 ns at fast
---------------------------------------
In the first cal_switch the long pull-up of each NOR gate alone could not hold the other side off, because it conducts as soon as the other drive falls below VDD less its threshold. A 2u/2u MOS capacitor on each NOR output gave 3.4 ns at fast and 8.5 ns at slow in the first cut (calswitch bench). That long dead time turned out to bias the recalibration decisions, so the capacitors went again with the charge-cancelled switch below.

cal_switch: 10.8 fC left on the gate
------------------------------------
With a 0.45 um pull-down, the NMOS of the closing transmission gate turned off last and fast, and put its channel charge on the floating gate (76 mV at 0.5 V). A 4 um long pull-down slows that edge, so most of the charge leaves through the driven side (6.3 fC at tt).

fg_store: loss taken at the bench's temperature
-----------------------------------------------
The signed-off fg_store subtracted the leakage of its age at the temperature of the simulation, so an aged cell held a different charge at each point of a temperature sweep. The loss is history, not a function of the present temperature. fg_store now takes the years spent at a storage temperature (age_temp, 125 C by default) with the t^0.55 law, and the charge it holds is the same at every temperature of a sweep.

cal_switch: dead time lost with a short make delay
--------------------------------------------------
A 0.45 um feedback pull-up in the NOR latch without its MOS capacitor cut the dip's integral to about 50 mV ns, but the dead time fell to 0.1 ns at tt, because the NOR releases as soon as the falling drive crosses its NMOS threshold, above the 10 % line. A 4 um pull-up with a faster falling drive (1 um pull-down) gives 0.74 ns at fast, and adding the dummy's inverter, whose load had made the dead time negative, needed the same pair.

cal_switch: a half-size dummy overcorrects
------------------------------------------
A dummy of exactly half the switch's width left -42 mV ns at 1.5 V at slow, because its overlap capacitance swings the whole VDD while the switch's swings only from the signal plus a threshold after cut-off. A 1.5 um dummy undercorrected at 0.5 V at fast (+37 mV ns), and 1.75 um splits the error (calswitch bench, all four corners).

Logic bench: two recalibration cases that could not fail
--------------------------------------------------------
Two of the first recalibration cases passed on sequencers that were wrong on purpose (scratch copies, logic bench). The case with CAL_REQ raised in test mode read CAL_DONE and CAL_FAIL only after they had already moved, so it missed a sequencer that accepts CAL_REQ in test mode. It now watches both flags from the moment CAL_REQ rises. A sequencer that does not block START during a pass went unnoticed because that matters only in the cycle where TEST_EN aborts a pass, so one abort now raises START with TEST_EN and checks that no test pass starts.

Mismatch samples moved with the new cells
-----------------------------------------
With cal_switch in trimbuf_amp and the recalibration comparator in the netlists, the fixed-seed mismatch draws fall on other devices, so the samples of the offset and trim benches are new ones. In the CI run after the recalibration landed the offset sigma over 50 samples was 1.77 mV (1.54 before), and the worst trim reach over 20 samples 20.1 mV up and 19.4 mV down at cold (19.4 and 18.8 before). The circuits of the pair and the load did not change.

Operating point off at one temperature of a sweep
-------------------------------------------------
With INP fed through 1 kOhm, the model bench's agreement at slow rose from 0.25 to 0.35 mV. Its transistor sweep of the -15 mV trim reads -0.119 mV at 65 C between +0.087 mV at 50 C and +0.109 mV at 80 C. At that point ngspice's gmin stepping fails and source stepping finds the operating point, with both floating gates 3 to 4 mV low (fg_a 1.0347 V against 1.0388 V at the neighbours), which fg_store's 1 GOhm hold can't resist against a few pA. With a tighter reltol of 1e-6 the point stays the same, so it is not a tolerance. The residual figures are worst at -40 C and do not move.

Both gates came out low by the same 0.398 % of their voltage (4.1 mV of 1.0388 V and 2.87 mV of 0.7212 V), which is what a conductance of about 4 pS to ground does against the 1 nS hold. Such a conductance is not in the circuit. It is left by the homotopy, since the same point found by gmin stepping holds both gates within 1.3 uV. A .nodeset on each gate from its charge lets that point converge by gmin stepping (65 C, 0.1087 mV, in line with its neighbours), but another point of the model's probe, at 65 C with the test current, still went through source stepping and put fg_a 3.50 mV low. A stiffer hold would pin the gate in AC.

fg_store now integrates the gate's distance from its stored voltage into its hold (1 mA/V into 1 F, frozen for time > 0). The integrator's DC gain of 1e6 holds the gate within nanovolts of its stored voltage whatever conductance a homotopy leaves, and it crosses unity near 0.2 mHz, so the hold is the plain 1 GOhm in every AC, noise and loop bench. The stored voltage is a node of fg_store, and the .nodeset stays so that each operating point starts from it. After every op the residual, aged, model and recal benches compare each gate with that node and fail beyond 10 uV. In ``signoff sim`` runs the largest distance was 0 at tt, slow and fast in the residual and model benches. model.error_mv reads 0.2437 mV at slow with the nodeset alone and 0.245 mV with the integrator (0.1997 tt, 0.2368 fast), the residual 0.6284, 0.7848 and 1.1551 mV at tt, slow and fast, and the loop bench 70.5 deg and 93.0 dB at tt and 65.1 deg at fast, as before. A first integrator without a leak left its node with no conductance of its own in DC, so every operating point began with a singular-matrix warning. A 1 nS leak on the integrator's node, which sets its DC gain, removed the warning.

Recalibration: passes alternating between hot and cold pumped both cells up
---------------------------------------------------------------------------
Each pass nulls the offset at the temperature it runs at, and the first pass raised whichever cell its first decision pointed to. Passes alternating between 125 and -40 C then raise the two cells in turn. On a fresh part trimmed for +15 mV, eight such passes raised cell a by 316 fC and cell b by 176 fC at fast, moved the common level by 170 mV and left 3.21 mV from -40 to 125 C, and the raise of each pass grew with every pair (cell b 13, 21, 26 and 28 fC). At tt they moved the common level by 106 mV and left 2.18 mV, and at slow 30 mV and 0.50 mV (alternating_either bench, which raises either cell). A common loss moves the offset back towards the untrimmed mismatch, so the cell that the production trim raised is the only one that a pass needs. The pass now raises only the cell that the host names on SEL_REQ, and a first decision that this cell can't correct ends the pass with CAL_DONE and no pulse. With the named cell only the part settles after its first pass with pulses: 14, 16 and 26 fC on the named cell (9.7, 11.0 and 17.9 mV), and 0.78, 0.90 and 1.81 mV from -40 to 125 C at tt, slow and fast (alternating bench). At slow the settled residual is higher than the pumped one, because the fresh part already sits at -0.007 mV at 125 C and only the cold pass raises the cell.

Recalibration: the pass temperature sets the aged drift
-------------------------------------------------------
The aged row took its pass at 27 C only, but a pass in the field runs at whatever temperature the part is at. After 10 years at 125 C a pass at 125 C leaves 3.03 mV from -40 to 125 C at slow, and one at -40 C leaves 2.71 mV, against 1.56 mV for a pass at 27 C (aged bench with pass_temp). The pass nulls the offset at its own temperature and leaves the whole span of the aged curve at the other end, and the aged curve is steeper than the fresh one because the cells' common level has fallen. Scratch runs of the aged bench's follower split the 3.03 mV at slow with the pass at 125 C: the fresh part gives 0.78 mV, a common loss of 180 fC alone 2.85 to 2.95 mV, and the loss mismatch alone 0.52 to 1.00 mV. The common level's loss sets the margin. The mismatch adds about 0.18 mV where it falls on the cell that is not named and nothing where it falls on the named cell, which the pass raises back. The aged rows now take the pass at -40, 27 and 125 C.

Recalibration: a pulse count that came out just below an integer
----------------------------------------------------------------
The recal deck counted the pulses as mean(rising) x length(rising), a float. With 13 pulses it came to 12.999999999999998, so the decision loop stopped one decision short, took the 13th decision for the last one and counted it as a wrong decision, and never checked the real last one. The deck now rounds the pulse count and counts the decisions by the falling edges of OPEN, and a pass whose decisions are not exactly one more than its pulses counts as a job error. No other count in the decks is taken this way.

Recalibration: a pulse shorter than the driver
----------------------------------------------
The sequencer pulsed for a fixed 4 cycles inside a 32-cycle closed phase. A tunnelling driver like the AFG dissertation's silicon needs pulses of about 5 ms (sections 3.4 and 3.5), so with it the next decision would come 9.6 us after the pulse started, while the cell still tunnels, and 255 decisions would end the pass in CAL_FAIL before the first pulse was over. PULSE_CYCLES is now a parameter of fg_check_seq, and a later decision's closed phase is one cycle, the pulse and 27 settling cycles whatever its length. The flow hardens 50,000 cycles and the co-simulation wrapper sets 4. The logic bench runs at both settings and counted a pulse of 4 and 50,000 cycles, 27 settling cycles after it and 64 open cycles every time. A planted closed phase that ends at its old 32 cycles passes at 4 cycles and fails 1,594 checks at 50,000.

Two faults of the logic bench itself showed up on the way. After a pass that named cell b, SEL_REQ was still 10 when the bench returned to test mode, so cell b stayed selected and the next test pass failed. The bench now returns SEL_REQ to 00, as a tester would. At 50,000 cycles a wrong sequencer could run 255 pulses in every case, about 1.3 s of simulated time each, and the bench would reach signoff's time-out instead of failing. A pass that runs two decisions past its expected end is now aborted, and the output monitors count each fault once.

Model: cells drained by another law than fg_store's
---------------------------------------------------
The Verilog-A model drained both cells by an Arrhenius leakage of about 10 mV in 10 years at 125 C, while fg_store, which the transistor benches use, loses 180 fC x (age / 10 years)^0.55, about 125 mV. The model's records therefore showed a part that hardly aged, and the model bench had no aged case to compare. The model now takes fg_store's law: an Arrhenius-weighted age (12,765 K, referred to 125 C) raised to 0.55, cell a losing loss_ratio times as much as cell b, and tunnelling inputs that add charge at tun_rate while they are above 1.5 V. The age is the instance parameter ``age`` at ``age_temp`` plus the integral of the Arrhenius factor over the simulated time (``aging`` seconds a second), so both an operating point and a ten-year transient see the same law. The power law's slope is infinite at age zero, so the model adds 1e-15 to the age ratio, which is 1e-6 fC of loss. The retention record checks the transient's loss against the law at every age in its table.

The model bench now also runs the aged bench's four cases (10 years at 125 C, loss 10 % apart either way, a pass at 27 C on the named cell, both signs) on the model and on the transistors. The model takes one or two pulses fewer than the transistors: 68 against 69, 66/67, 58/59 and 76/77 at tt, and 60/62 to 49/51 at fast. After the pass the model's curve lies within 0.2345 mV of the transistors' at tt, 0.3228 mV at slow and 0.1525 mV at fast, so model.error_mv, now the worst of the fresh and the aged cases, reads 0.2345, 0.3228 and 0.2368 mV (fresh 0.1997, 0.2450 and 0.2368 mV; model bench by ``signoff sim`` at each corner, trim_core extracted).

Lifetime record: a pass that never ended
----------------------------------------
The first lifetime record ran each decision of a pass as a transient from the charge that the pass started with. Every decision after a pulse then began again from the unpulsed cell, so the sign never changed: the first pass at 125 C ran 255 pulses into CAL_FAIL and raised cell b by 510 fC, the record read -29.9 mV of residual, and the named cell stood 328 mV above its trimmed voltage. The cells hold their charge between decisions, so each decision must start from all that the pulses before it added. The pass now carries each pulse's measured charge into the next decision, and the first pass at 125 C ends after 13 pulses.

Lifetime record: pulses read 1.4 % short
----------------------------------------
At half the charge per pulse the record stopped with "a pulse on cell b added 0.9860 fC, not 1.0000". The decision deck echoed each cell's voltage before and after the pulse, and echo keeps six digits, 10 uV on a cell near 1 V, which is 1.5 % of a 1 fC pulse (0.69 mV). The deck now echoes each cell's change, so a pulse reads to a few parts in a million, and the record still fails any pulse more than 1 % off its nominal charge.

Lifetime record: the lowered cell leaves its window at 125 C
------------------------------------------------------------
With a 15 mV trim the production trim lowers one cell by about 146 mV to 0.734 V, 104 mV above the bottom of its window (V0 - 0.25 V = 0.63 V). Ten years at 125 C take 124 mV from a cell, 137 mV from one that loses 10 % more. A pass raises only the named cell, the one that the trim raised (design review, row E5), and tunnelling cannot lower a cell, so nothing brings the lowered cell back. It leaves the window after 6.2 years when it is the cell that loses more (0.5975 V at 10 years, 32.5 mV below) and after 7.3 years when the named cell does (0.6101 V, 20 mV below), with passes every month or every six months at any charge per pulse (``make record-lifetime``, model at tt). At slow the same trim takes more charge, the lowered cell starts at 0.718 V and leaves after 4.6 and 5.4 years (0.5817 V at 10 years); at fast it leaves after 7.4 and 8.9 years. Both cells stay within their window at 27 C, and no profile lets a residual pass 2.3 mV or the named cell rise more than 3.5 mV above its trimmed voltage. The lowered cell's shunt then runs further into weak inversion. That costs nothing that the pass needs, since the pass moves the offset with the named cell only, but it is outside the range in which the trim window was designed.

From the record's figures, both cells stay within the window for 10 years at 125 C up to a trim of about 10.5 mV at slow, 11.7 mV at tt and 12.7 mV at fast when the lowered cell loses 10 % more, and 11.7 mV at slow and 12.9 mV at tt when it does not. The offset sigma before trim is 1.77 mV (offset bench, CI run), so the least of these is 5.9 sigma. The level restore now raises each cell back to its production reading before every pass, and with it every life with passes keeps both cells in their window at tt, slow and fast, the lowest at 0.692 V at slow (lifetime record with the restore, ``make record-lifetime``).

Drawn second stage, reference and readback buffer
-------------------------------------------------
amp_output, bias_gen and readback_buf are drawn by their own scripts in layout/ (``make layout``), which share the helpers of layout/draw.tcl with trim_core.tcl, and their schematics have lost their estimated wire loads. Each has its own configuration, which checks DRC and LVS and one row on the block's extraction, and a planted layout fault that LVS catches. In signoff/trimbuf.toml every bench now simulates all four drawn blocks from their extractions.

.. list-table::
   :header-rows: 1

   * - Block
     - Size (um)
     - Area (um2)
     - Wiring (fF)
     - Row of its own configuration
   * - amp_output
     - 66.2 x 37.7
     - 2496
     - 84
     - follower phase margin at fast, 66.2 deg (min 60), the other blocks as schematics
   * - bias_gen
     - 69.7 x 36.6
     - 2551
     - 160
     - start-up at cold over both ramps, 1.89 us (max 50)
   * - readback_buf
     - 91.4 x 49.9
     - 4558
     - 194
     - readback follower phase margin at fast, 68.8 deg (min 60)

Each figure below is the worst trim state (loop) or the worst FG level (rbloop) that the bench prints in the ``signoff run signoff/trimbuf.toml`` of a ``.ci/run`` on a clean clone. "Wire loads" is the run before the three blocks were drawn, with every block but trim_core from its schematic and the estimated loads, and "extracted" the run with all four drawn blocks extracted. The rbloop figures at slow come from ``signoff sim signoff/trimbuf.toml rbloop --corner slow`` on the same netlists, after the repair of its operating point (below).

.. list-table::
   :header-rows: 1

   * - Figure (wire loads / extracted)
     - tt
     - slow
     - fast
     - cold
   * - loop: DC gain (dB)
     - 93.04 / 93.04
     - 91.61 / 91.6
     - 93.51 / 93.51
     - 94.35 / 94.35
   * - loop: unity-gain bandwidth (MHz)
     - 6.628 / 6.64
     - 5.352 / 5.38
     - 8.301 / 8.291
     - 5.308 / 5.322
   * - loop: phase margin (deg)
     - 70.51 / 70.31
     - 73.85 / 73.76
     - 65.12 / 64.8
     - 70.55 / 70.4
   * - rbloop: DC gain (dB)
     - 79.32 / 79.22
     - 77.33 / 77.26
     - 81.05 / 80.94
     - 77.84 / 77.76
   * - rbloop: unity-gain bandwidth (MHz)
     - 0.922 / 0.911
     - 0.754 / 0.749
     - 1.125 / 1.108
     - 0.761 / 0.754
   * - rbloop: phase margin (deg)
     - 72.1 / 71.72
     - 74.15 / 73.82
     - 69.22 / 68.78
     - 72.74 / 72.38
   * - readback: worst error, 20 samples (mV)
     - 8.04 / 8.42
     - 7.89 / 8.31
     - 8.35 / 8.72
     - 7.26 / 7.84
   * - startup: settling (us)
     - 1.37 / 1.413
     - 1.624 / 1.716
     - 1.172 / 1.306
     - 1.744 / 1.891
   * - startup: bias current (uA)
     - 0.99276 / 0.99227
     - 1.1695 / 1.1741
     - 0.91785 / 0.91328
     - 0.67975 / 0.67979

The extracted second stage puts 19 fF on OUT against the 20 fF estimate, 10 fF on out1 and 6 fF on zc, so the loop moves by at most 0.33 deg and 0.03 MHz. The reference's wiring adds 159.6 fF, which lengthens the start-up by 0.04 to 0.15 us, and the ten-bar Rref moves the bias current by -0.05 % at tt. The readback buffer carries 38.9 fF on RB_OUT, 34.5 fF on pb and 26.1 fF on out1. Its phase margin falls by 0.3 to 0.4 deg. fg_a and fg_b carry 2.3 fF each inside the block, against the 5 fF estimate.

The C-only extraction leaves each rppd body as a net of its own (3 fF a bar in amp_output, 7.5 fF in readback_buf), which signoff ties off. The kit's rppd model already holds the body's area and perimeter capacitance to its bulk terminal, so nothing is lost on the resistor's ends.

The other rows of the same two runs moved by little. The residual offset reads 0.6509, 0.771 and 1.1779 mV at tt, slow and fast (0.6284, 0.7848 and 1.1551 mV before), the aged residual with the pass at 125 C 3.0232 mV at slow (3.0338 mV), the recalibration offset 0.042 to 0.049 mV (0.038 to 0.046 mV), the model agreement 0.234, 0.3218 and 0.239 mV, and the supply current 83.29 uA (83.34 uA). The alternating bench's plus side at tt took one pulse more, so the named cell rose 11.03 mV instead of 9.65 mV and the residual reads 0.8923 mV (0.7779 mV).

The rows with mismatch samples moved more than the wiring explains: the worst trim reach up at cold from 20.1 to 18.0 mV, the offset sigma from 1.77 to 1.60 mV, the worst readback error by 0.4 to 0.6 mV and the comparator trip error from 3.7 to 3.5 mV, while the means over the 20 samples move by at most 0.41 mV. As when cal_switch entered the netlists, the fixed-seed draws now fall on other devices, because the extracted netlists hold the devices in another order and with new names, so each sample is a new part. The circuits of the pair, the load and the comparators did not change.

rppd drawn as no device
-----------------------
The first extraction of amp_output left zc unmatched, because the resistor "has no EXTBlock, so it is no device", while DRC passed. Magic writes rppd without the EXTBlock layer (111/0) that the kit's deck and the extraction need, and its technology file has no layer that writes it. Each block script now adds the rectangles to its GDS after ``gds write`` (``gds_add_boxes`` in layout/draw.tcl), 0.18 um outside the resistors' poly as the kit's PCell draws it.

Miller plates larger than the PCell
-----------------------------------
Magic's cap_cmim PCell stops at 30 um a side, and amp_output's Cc is 36.5 um and readback_buf's 31.6 um. amp_output raises the PCell's limits for its one plate, since the kit's rules allow a single MIM of up to 5625 um2. readback_buf draws Cc as four 15.8 um plates in a 2 x 2 array, the same area, and its schematic carries the four units, so their extra perimeter is simulated.

Short devices below the metal minimums
--------------------------------------
The PCells of the 0.5 um hv devices in the start-up logic and the readback switches put Metal2 pads under the 0.144 um2 minimum area (40 errors in bias_gen), and 0.3 um stripes under Metal1's. A shared 0.3 um via patch at a 0.5 um gate pad also came within 0.19 um of the stripes. Both blocks draw the pads' Metal2 further out and put the via on the extension, and bias_gen uses thinner stacks on such stripes. At 0.3 um the kit's NMOS places its gate contact 0.177 um from the stripes' Metal1 (rule 0.18), so that one device (Minv_n) has its poly contact moved 0.03 um out. Metal3 spacing near two gate tracks and a 1.46 um TopMetal1 notch under readback_buf's plates (rule 1.64 um) were fixed by moving the rows and the strap.

Start-up bench lost its probes on the extraction
------------------------------------------------
The startup deck judged the start-up circuit by the currents of Mkick and Msense (``@n.xfast.xmkick...[ids]``). An extraction renumbers the devices, so those measures failed, and with them the line that prints settle_us. The deck now reads the start-up nodes y and stg instead, both near 0 V once the kick is off (``startup_v``, 1.9 nV to 0.11 mV on the extraction), and its other figures are unchanged. No other deck of the macro probes a device inside a drawn block.

Rref on the PCell's grid
------------------------
A straight 172 um bar makes bias_gen twice as tall as its mirrors, so Rref is now ten bars in series joined on Metal3, with a dummy bar at each end. The nine extra joints add their heads, so the bars were shortened to 169.6 squares in all. The PCell snaps a length to 10 nm, and the first bar length of 16.955 um was drawn as 16.96 um, so the schematic now gives 16.96 um too. The bias current at tt moved from 0.99276 to 0.99227 uA.

Readback loop ended on a false operating point
----------------------------------------------
With all four blocks extracted, the rbloop deck at slow found no unity-gain crossing at fg_a = 0.9 V, and printed a DC gain of -48 dB. Its operating point had converged, after gmin stepping, to a state with out1 at 244 V and zc at 2e14 V, which ngspice reported as a solution. The extractions hold each resistor body as a net of its own tied off through 1e15 Ohm, and without those nets the same operating point converged to RB_OUT at 0.8998 V. The deck now gives ngspice a nodeset of RB_OUT at the FG level, the follower's own output, and every level at every corner converges to the expected point (pm_deg 71.72, 73.82, 68.78 and 72.38 deg at tt, slow, fast and cold). The readback_buf configuration's deck shares the fix.

The top bench took 11 minutes a corner
--------------------------------------
With all four drawn blocks extracted, the top bench took 11 minutes at tt (``signoff sim signoff/trimbuf.toml top --corner tt``), about a third of the time of a whole CI run on 8 cores. Its 530 clock edges still entered the sequencer's bridge through a transistor-level sg13g2_buf_1, whose 50 ps edges each cost the whole macro about 150 time steps. The recal bench had already dropped that cell. The clock now drives the bridge through its 1 kOhm alone, as in the recal bench, and the same transient takes 2 min 14 s at tt with every figure unchanged to the printed digit (readback_mv 2.564, offset_before 25.88 mV, job_errors 0). A 50 ns step limit instead of 10 ns saved only a fifth of the unclocked part, so the step limit stays.

Searches fell back to a transient operating point over mismatch
---------------------------------------------------------------
The fixed-seed draw of CI (seeds 1 to 20) gave no transient fallback in the follower's operating points at any corner, but two other draws at slow (``signoff sim signoff/trimbuf.toml oppoints_bare --corner slow --samples 20 --seed 2``, and ``--seed 3``) each had one sample, 20008 and 30003, whose six operating points at 27 C all failed Newton, gmin and source stepping. The transient fallback left the floating gates 2.6 to 3.5 mV off their stored voltages, and the trim search landed 210 to 225 uV off at 125 C. Raising gmin to 1e-10 for each op left the same six fallbacks with the gates still 0.8 mV off. A 1e12 Ohm shunt on every node (``option rshunt``) lets the same points converge directly with the gates within 3.5 nV. The shunt can't be taken off again once set, and in a transient it drains a floating gate by 46 uV in 20 us, so trimsearch sets it only in decks whose control holds no other analysis than op. The oppoints bench counts fallbacks over 20 samples at every corner, 0 with the aid, and moves the nominal follower's offset by at most 0.05 uV at V0 and 0.18 uV trimmed (the trim search landing within its tolerance). Note that the CI draw passes with or without the aid, so the row guards a change of the searches rather than this draw.

A SEL_REQ race the logic bench first missed
-------------------------------------------
The first restore cases of the logic bench raised LVL_REQ one cycle before, with and one cycle after a SEL_REQ change. A sequencer that accepted LVL_REQ without waiting for SEL_REQ to stand for two cycles passed all three, because the wrong cell is accepted only when a passing code for cell a sits in the synchroniser on the first cycle that could accept. The bench now also moves SEL_REQ from 01 to 10 through 11 over the two cycles after LVL_REQ, which fails that sequencer.

Restores walked the named cell up in the lifetime record's test model
---------------------------------------------------------------------
The stand-in model of the lifetime record's tests tied its loss of trim gain to the age alone, so with a restore before every pass its named cell climbed 123 mV and left its window, which the fitted model does not do. Its fade now follows each cell's net charge below its trimmed level, as the model's shunts do.

Restore margin at fast with the pass at 125 C
---------------------------------------------
With a restore of both cells and then a pass at 125 C, the aged bench at fast leaves 1.65 mV from -40 to 125 C against the 2 mV row, where the same pass without the restore leaves 0.45 mV. The restore brings back the fresh part's drift (1.18 mV at fast after the 27 C trim), and a pass at 125 C nulls the offset at the hot end, so the cold end keeps the whole span of the fresh curve. Each restore also reads its cell with the comparator 10 mV early, so the cells stop 9.65 mV below their readings. The precision revision, which flattens the fresh curve, is the lever for this margin.

CI time with the level restore
------------------------------
A ``.ci/run`` on a clean clone with an empty HOME took 22 min 18 s on 8 cores with the restore, recal other-sign, aged restore and oppoints rows added, against 26.9 min for the landed build before them and 29.7 min in the review's run. The sign-off of trimbuf.toml took 19.4 min for its rows and 2.3 min for its planted faults. The longest single runs were the recal bench at half the charge per pulse (6.6 min, tt), the recal bench at cold, fast, slow and tt (5.0, 4.7, 4.1 and 4.1 min), the top bench (2.0 to 2.5 min a corner, from 11 min at tt before its clock left the logic cell) and the restore bench (1.6 to 1.9 min a corner). Summed over corners and samples, recal and readback take about 38 core-minutes each, cmptrip 18, aged 15.5, top 8.7, oppoints 8.1 and restore 6.9.

Comparator trip error grew with its extraction
----------------------------------------------
Drawn, window_cmp carries more wiring than its schematic's estimates: 37 fF on dl, 46 fF on the tail, 20 fF on o1 and 16 fF on o2, against 10, 10, 10 and 5 fF. On the cmptrip bench's slow ramp each comparator decides later, so the spread between the rising and the falling trip at slow grew from 1.1 to 2.0 mV to 1.8 to 2.7 mV at the 10 um pair and from 1.4 to 2.1 mV to 2.3 to 3.0 mV at the 2.5 um pair, while the spread of the offset over mismatch stayed at about 1.2 and 2.3 mV. The recalibration comparator's worst trip at slow over 20 samples is now 9.18 mV against the 10 mV row of its configuration (window_cmp.toml in the CI run, with the bench's 10 fF output load below), and the window's comparators, judged in trimbuf.toml, moved from 3.5 to 5.0 mV. Shorter o1 and dl runs, with the gain stage and Mpd_o1 beside the load row, would win the margin back. A wider recalibration pair would too, but it loads OUT. No more wiring should land on o1 or dl without that repair.

The recalibration comparator is a drawn cell of its own
-------------------------------------------------------
An extraction holds one drawing with fixed sizes, so window_cmp's pair_width parameter can't reach the recalibration comparator once window_cmp is drawn. The build now makes window_cmp_cal's netlist from window_cmp's, renamed and with the 2.5 um pair as its default, and layout/window_cmp_cal.tcl draws it with window_cmp's script at that width. The circuit is unchanged, and every deck that placed window_cmp with pair_width=2.5u now places window_cmp_cal.

Level shifter: the kit's narrow lv NMOS breaks M2.b
---------------------------------------------------
With gate vias on, the PCell of a 0.5 um sg13_lv_nmos puts its Metal2 gate pads 0.12 um from the stripes' Metal2, which the kit's DRC refuses. level_up places Mi_n with ``viagate 0`` and reaches its gate through a via1 on an extended Metal1 pad.

Level shifter: its bench load missed the tunnelling outputs
-----------------------------------------------------------
The levelup bench loaded y and yb with 50 fF each, but the macro's benches hang 1 pF on TUN_A and TUN_B for the tunnelling driver, which xshift_tun_a and xshift_tun_b drive from y. With y into 1 pF, the slowest edge is hot, 7.61 ns at slow, against 5.79 ns at cold (the row's corner), and both are well within the 20 ns row. The bench now loads y with 1 pF and yb with 50 fF.

Calibration switch: Metal2 and Metal3 under minimum area
--------------------------------------------------------
On the 0.45 um gates and the 0.5 um devices of cal_switch, the PCell's pads and stripes are under the kit's 0.144 um2 minimum metal area, and the 0.3 um patches of layout/draw.tcl break the 0.21 um spacing beside them. The cell places a via directly on the pad or stripe, uses a 0.72 um Metal3 patch and Metal2 tabs on the pads, and widens those stripes outwards. In a first draft the Metal2 tabs of the two switch NMOS met across the axis and shorted en_inm to en_inp, which LVS found as 16 nets against 17. A shorter, wider tab and 0.2 um more room at the axis fixed it. The second inverter's 1 um NMOS has a wider stripe pitch than its PMOS, so the two drains' via3 landed 0.275 um apart; the NMOS is shifted to line them up.

Calibration switch: the latch carries more wiring than estimated
----------------------------------------------------------------
Drawn, en carries 17 fF against 3 fF estimated, en_b 9.6 against 3, nor 8.5 against 2 and gate 8.6 against 5. At tt the break-before-make gap grows from 1.2 to 1.9 ns and a dip on gate takes 6.0 ns to recover instead of 3.8 ns (calswitch designer bench), while the dip's integral stays at 20.5 mV ns and the recal bench's figures do not move. The schematic's notes on the gap and the dip still give the schematic's figures. Most of en's load is its track across the cell, which a layout with the crossings beside the inverter columns would cut.

Macro assembly
--------------
layout/trimbuf_analog.tcl reads each drawn block's GDS as it is (``gds readonly true``, which keeps the EXTBlock layer that Magic does not know), places the blocks by their origins and wires them with Metal3 and Metal4 runs. The first pass over the assembly failed DRC at two places: two via3 of sel_b 0.36 um apart, where the shifter's output and the readback buffer's pin both met the sel_b trunk, and a Metal3 notch where the readback buffer's vdd tap met the shifters' vdd run on the vdd trunk. The shifter column moved 1 um down and the shifters' supply runs 0.5 um apart to clear them. An early assembly with copies of level_up and cal_switch taken while they were still being drawn left ports of theirs open (vdd, vddd, inp, inm, a); with the finished cells the assembly matched.

Comparator bench stopped on a too small step
--------------------------------------------
With window_cmp extracted, two of the 80 cmptrip runs of a full sign-off (cold sample 8 and fast sample 20) stopped with "timestep too small" while a comparator's output switched on the rising ramp, and a later draw stopped fast sample 3 the same way. In the extraction o2 couples 4.5 fF into cmp, and on 1.08 V of VDDD both hv devices of the output inverter are nearly off while o2 passes through the middle, so cmp is barely driven for a moment. ngspice's default charge tolerance of 1e-14 C let the step shrink to nothing there. The deck now sets chgtol to 1e-15, which lets all three finish, moving the worst trip error of the samples that did finish by at most 5 uV. The bench also loads each output with 10 fF for its wire to the pin and the route to the sequencer, which the schematic's estimate carried before the block was drawn and which alone cured two of the three.

Level restore voided by a time reversal
---------------------------------------
With level_up and cal_switch extracted, the restore bench at slow printed the Icarus shim's "Error: time reversal (2.104 us -> 2.1034 us)", which signoff takes, as any error of a plain deck, to void the run. The reversal is the logic running 0.55 ns ahead of a step that ngspice rejected, harmless against the 100 ns clock. The restore now runs as a command (benches/restore.py) that runs the same deck, fails on any other error, and bounds the reversals at 5 ns as the recal bench does; it prints their count and size. The slow run then gives 5 pulses and 1.394 mV, as before.

CI time with every block extracted
----------------------------------
With window_cmp, level_up and cal_switch extracted, the rows of trimbuf.toml took 26.3 min on 8 cores (with two block configurations run beside it), against 21.5 min before. The readback bench grew from 41 to 65 core-minutes and cmptrip from 19 to 29. Both decks ran at their print step as the largest time step: readback at 5 ns over three 29 us transients and cmptrip at 50 ns over 180 us. readback now allows 20 ns between its 5 ns edges, which halves its time with every figure within 0.2 uV, and cmptrip 200 ns on its 0.5 mV/us ramps, a third less time with trip points within 20 uV. ``.ci/run`` also runs trimbuf.toml in the background while the blocks' configurations run, so that they use the cores that its last recal runs leave idle. The next ``.ci/run`` on a clean clone with an empty HOME took 23 min 14 s, with 20.5 min for the rows of trimbuf.toml and 2.6 min for its planted faults, and the other eight configurations finished beside it. Summed over corners and samples, recal took 45 core-minutes, readback 28, cmptrip 24 (its 20 slow samples run once more in window_cmp.toml), aged 17, top 10, oppoints 8 and restore 8. The longest single runs were recal at half the charge per pulse (7.6 min), recal at cold and fast (6.0 and 5.7 min), top at cold (3.0 min) and restore at cold (2.3 min).
