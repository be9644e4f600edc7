Trimmed buffer macro
====================

The trimmed buffer is a 3.3 V precision buffer amplifier for IHP SG13G2, built from sg13_hv devices. Its input offset is trimmed by charge stored on two analog floating gates (FG), which your tester programs and reads back. A ±15 mV offset at the input, trimmed at 27 C, leaves a residual within ±4 mV from -40 to 125 C. In test mode a readback buffer brings each FG voltage to a test pin, and a window comparator with a small sequencer checks both cells and reports pass or fail.

Block diagram
-------------

::

            VDD 3.0-3.6 V                                      VDDD 1.08-1.32 V
  +----------+    vbp       +------------------------------+      +---------------+
  | bias_gen |------------->| trim_core       amp_output   |      | fg_check_seq  |
  | beta mult|              | P pair, N load  N CS stage   |      | (RTL)         |
  | +startup |              | FG shunt a/b    Miller Cc,Rz |-OUT  |               |
  +----------+              | replica -> tail              |      +---------------+
        |                   +-----fg_a----fg_b-------------+        ^   |  ^
        |                          |       |                        |   |  | cmp_hi/lo
        |                   +------v-------v------+  RB_OUT   +-----+---v--+--+
        +------------------>| readback_buf        |---------->| window_cmp x2 |<- VTH_HI, VTH_LO
                            | FG-gated inputs,    |  test pin | level_up x3   |
                            | TG mux in drains    |           +---------------+
                            +---------------------+

A constant-gm beta multiplier biases a two-stage Miller amplifier with a PMOS input pair and an NMOS mirror load. Each FG cell is an NMOS shunt on one drain of the input pair, whose gate is the FG. A replica of each shunt's current is mirrored back into the tail, so the pair current holds as the trim moves. The trim is differential: cell a is raised and cell b lowered by the same charge about the baseline V0 of 0.88 V, and the offset moves by about 50 mV per volt of differential FG voltage.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Domain
     - Function
   * - VDD, VSS
     - supply
     - 3.3 V
     - analog supply and ground
   * - VDDD
     - supply
     - 1.2 V
     - logic supply of the sequencer and the level shifters' inputs
   * - INP, INM
     - input
     - VDD
     - amplifier inputs; INM is tied to OUT for the buffer
   * - OUT
     - output
     - VDD
     - amplifier output, up to 2 pF
   * - CG
     - input
     - VDD
     - control gate of both FG cells (bottom plate of each cap_cmim), held at VSS in operation
   * - RB_OUT
     - output
     - VDD
     - test pin: the selected FG voltage in test mode, up to 10 pF and 10 MOhm
   * - VTH_HI, VTH_LO
     - input
     - VDD
     - window thresholds from the tester
   * - CLK
     - input
     - VDDD
     - sequencer clock, up to 10 MHz
   * - RST_N
     - input
     - VDDD
     - asynchronous reset, released synchronously
   * - TEST_EN
     - input
     - VDDD
     - powers the readback buffer and the comparators; low ends a test pass or a level restore, high aborts a recalibration pass
   * - START
     - input
     - VDDD
     - a rising edge in test mode runs one pass
   * - SEL_REQ[1:0]
     - input
     - VDDD
     - selects the cell on RB_OUT while the sequencer is idle, names the cell that a level restore raises, and names the cell that a recalibration pass may raise
   * - LVL_REQ
     - input
     - VDDD
     - a rising edge in test mode while idle runs a level restore of the selected cell
   * - DONE, PASS, FAIL_A, FAIL_B
     - output
     - VDDD
     - results of the last test pass or level restore
   * - CAL_REQ
     - input
     - VDDD
     - a rising edge with TEST_EN low runs one recalibration pass
   * - CAL_DONE, CAL_FAIL
     - output
     - VDDD
     - the last recalibration pass ended on a change of sign or on a first decision that the named cell can't correct (CAL_DONE), or after 255 pulses or an abort (CAL_FAIL)
   * - TUN_A, TUN_B
     - output
     - VDD
     - tunnelling pulses for the driver outside the macro, PULSE_CYCLES clock cycles each, on the named cell in a recalibration pass and on the selected cell in a level restore

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Max
     - Unit
   * - VDD
     - 3.0
     - 3.6
     - V
   * - VDDD
     - 1.08
     - 1.32
     - V
   * - Junction temperature
     - -40
     - 125
     - C
   * - Input common mode for the offset figures
     - 1.0
     - 1.0
     - V
   * - FG voltage read on RB_OUT
     - 0.3
     - 1.5
     - V
   * - CLK frequency
     -
     - 10
     - MHz

Electrical characteristics
--------------------------

The figures come from the ``signoff run signoff/trimbuf.toml`` of one ``.ci/run`` on a clean clone. Every block but fg_store, the bench model of the FG cells, is simulated from its own extracted layout (Magic, wiring capacitance), and the wiring between the blocks is judged on the assembled macro (section Layout). The corners are tt (3.3 V, 27 C), slow (ss, 3.0 V, 125 C, wcs passives), fast (ff, 3.6 V, -40 C, bcs passives) and cold (ss, 3.0 V, -40 C, wcs passives). Rows with samples draw mismatch with fixed seeds, and the worst sample is given.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Limit
     - Typical (tt)
     - Worst (corner)
     - Unit
     - Bench
   * - Residual offset after trim, -40 to 125 C, ±15 mV injected
     - 4 max
     - 0.65
     - 1.18 (fast)
     - mV
     - residual
   * - Residual offset, stretch goal
     - 2 max
     - 0.65
     - 1.18 (fast)
     - mV
     - residual
   * - Offset sigma before trim, 50 samples
     - 5 max
     - 1.60
     -
     - mV
     - offset
   * - Trim reach up, 20 samples a corner
     - 15 min
     - 21.0
     - 18.0 (cold)
     - mV
     - trim
   * - Trim reach down, 20 samples a corner
     - 15 min
     - 23.0
     - 19.7 (cold)
     - mV
     - trim
   * - DC gain into 2 pF, worst trim state
     - 70 min
     - 93.0
     - 91.6 (slow)
     - dB
     - loop
   * - Unity-gain bandwidth into 2 pF
     - 5 min at slow
     - 6.63
     - 5.37 (slow)
     - MHz
     - loop
   * - Phase margin as a follower, worst trim state
     - 60 min
     - 70.2
     - 64.7 (fast)
     - deg
     - loop
   * - Readback buffer phase margin into the test pin
     - 60 min
     - 71.7
     - 68.8 (fast)
     - deg
     - rbloop
   * - Readback error, 0.3 to 1.5 V, 20 samples a corner
     - 15 max
     - 8.4
     - 8.7 (fast)
     - mV
     - readback
   * - Comparator trip error, 0.3 to 1.5 V, 20 samples a corner
     - 10 max
     - 4.8
     - 5.0 (slow)
     - mV
     - cmptrip
   * - Wrong window decisions, 20 samples a corner
     - 0
     - 0
     - 0
     -
     - readback
   * - VDD current, test mode on, trim at a window end
     - 110 max
     - 83.3
     -
     - uA
     - supply
   * - Bias start-up after a 2 us or 200 us ramp
     - 50 max
     - 1.41
     - 1.89 (cold)
     - us
     - startup
   * - Failed checks of the whole-macro transient
     - 0
     - 0
     - 0 (every corner)
     -
     - top

The Verilog-A model (model/trimbuf.va) is fitted at each corner to block runs of the transistors, then trimmed and swept like them. It loses charge by fg_store's law and its TUN inputs add charge as fg_store's do. Its residual offset from -40 to 125 C lies within 0.234 mV of the transistors' at tt, 0.3218 mV at slow and 0.239 mV at fast (model bench, against the 0.5 mV limit), over both signs of a differential trim and a one-sided trim, fresh, and over the aged bench's four cases: 10 years at 125 C with the loss 10 % apart either way and a pass at 27 C, after which the model and the transistors differ by one or two pulses. The fresh cases alone give 0.1994, 0.2445 and 0.239 mV.

The loop rows take the worst of four trim states: both cells at V0, each cell at the top of its window, and a -15 mV trim aged by 10 years at 125 C and raised by 200 fC, the largest charge that a recalibration added in the aged bench (slow, pass at -40 C). In every loop run cal_switch is in the follower's loop and the recalibration comparator, switched off, hangs on OUT.

Charge loss and its recalibration are judged by the project's own rows in the same run (transistors, drawn blocks extracted):

.. list-table::
   :header-rows: 1

   * - Parameter
     - Limit
     - Typical (tt)
     - Worst (corner)
     - Unit
     - Bench
   * - Residual offset from -40 to 125 C after 10 years at 125 C and a recalibration at 27 C, ±15 mV, loss 10 % apart either way
     - 4 max
     - 1.08
     - 1.55 (slow)
     - mV
     - aged
   * - Same, recalibration at -40 C
     - 4 max
     - 1.59
     - 2.68 (slow)
     - mV
     - aged
   * - Same, recalibration at 125 C
     - 4 max
     - 1.79
     - 3.02 (slow)
     - mV
     - aged
   * - Pulses of a second pass right after the first, at -40, 27 and 125 C
     - 0
     - 0
     - 0 (every corner)
     -
     - aged
   * - Residual offset from -40 to 125 C after eight passes alternating between 125 and -40 C, fresh part, ±15 mV
     - 4 max
     - 0.89
     - 1.83 (fast)
     - mV
     - alternating
   * - Rise of the named cell above its trimmed voltage after the same eight passes
     - 30 max
     - 11.0
     - 17.9 (fast)
     - mV
     - alternating
   * - Offset at 27 C after 10 years at 125 C without recalibration (no row)
     -
     - 6.57
     - 7.18 (slow)
     - mV
     - aged
   * - Follower offset after a recalibration pass
     - 0.2 max
     - 0.042
     - 0.049 (slow)
     - mV
     - recal
   * - Same, with 0.5 and 1.5 times the charge per pulse
     - 0.2 max
     - 0.014, 0.099
     -
     - mV
     - recal
   * - Same, from a -15 mV mismatch
     - 0.2 max
     - 0.042
     - 0.048 (slow)
     - mV
     - recal
   * - Failed checks of the pass, either sign
     - 0
     - 0
     - 0 (every corner)
     -
     - recal
   * - Offset moved by a pass that starts about five steps on the side that the named cell can't correct (one decision, no pulse)
     - 20 max
     - 0.006
     - 0.023 (slow)
     - uV
     - recal
   * - Failed checks of that pass, tt and slow
     - 0
     - 0
     - 0
     -
     - recal
   * - Residual offset from -40 to 125 C after 10 years at 125 C, a level restore of both cells and a recalibration at -40, 27 and 125 C
     - 2 max
     - 0.70
     - 1.65 (fast, pass at 125 C)
     - mV
     - aged
   * - Failed checks of a level restore of cell b from 5 mV below its reading
     - 0
     - 0
     - 0 (every corner)
     -
     - restore
   * - RB_OUT less VTH_LO at the end of that restore
     - 0 to 5
     - 0.64
     - 0.64 to 1.42 (tt, cold)
     - mV
     - restore
   * - Operating points of the searches found only by the transient fallback, 20 mismatch samples
     - 0
     - 0
     - 0 (every corner)
     -
     - oppoints

A pass took 9 to 11 pulses at the four corners, 19 at half and 7 at one and a half times the charge per pulse, and 0.08 to 0.2 ms at 10 MHz with the benches' 4-cycle pulses, and every pulse went to the named cell. The transistor rows above (drawn blocks extracted) run the pass and its aged states at 4-cycle pulses. The section on recalibration below gives its interface and timing for the chip team. A level restore took 4 pulses at tt and fast and 5 at slow and cold (restore bench, 4-cycle pulses), and the section on the level restore gives its interface.

The offset sigma and the supply current are specified at tt alone, and the unity-gain bandwidth at slow alone. The comparator trip error and the window decisions are the project's own rows, which carry the review's 10 mV trip budget.

The sequencer's figures come from the same run: its self-checking Icarus bench and reset test on the RTL (no corner), and the kit's stock OpenROAD flow with slow and fast corners and a 5% derate, timed one corner at a time on the routed design.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Limit
     - Figure
     - Source
   * - Failed checks of the logic bench
     - 0
     - 0
     - logic bench, RTL
   * - Outputs unknown after reset
     - 0
     - 0
     - logic bench, RTL
   * - Worst setup or hold slack, slow corner
     - 0 min
     - 0.26 ns
     - flow
   * - Worst setup or hold slack, fast corner
     - 0 min
     - 0.11 ns
     - flow
   * - Violations after detailed routing
     - 0
     - 0
     - flow

Typical curves
--------------

Residual offset after trim against temperature, both injection signs, at tt, slow and fast (residual bench, drawn blocks extracted), with the model's curves dotted (model bench):

.. image:: residual_offset.png

Loop gain and phase of the follower into 2 pF with both cells at V0 (loop bench, drawn blocks extracted):

.. image:: loop_gain.png

Readback error at 0.3, 0.9 and 1.5 V for both cells over 20 mismatch samples at each corner (readback bench, drawn blocks extracted). The points of each corner are drawn slightly apart along the axis:

.. image:: readback_error.png

``make plots`` draws these from the folders that the last ``signoff run`` leaves in build/signoff/trimbuf/spec.

Charge retention
----------------

A cell loses about 180 fC (125 mV) in 10 years at 125 C after the AFG dissertation (section 3.1, AFG correction and charge loss): 180 fC x (age / 10 years)^0.55 at 125 C, with an Arrhenius factor of 12,765 K, which is about 13 fC in the first month at 125 C and 0.57 fC in 10 years at 27 C. The transistor benches take this law in fg_store and the Verilog-A model takes it too. The loss common to both cells does not cancel: it lowers the shunt currents, and the offset drifts back towards the untrimmed mismatch. With no recalibration, the offset at 125 C of a part trimmed for +15 mV moves from 0.43 mV to 1.53 mV after one year at 125 C, 3.18 mV after five and 4.53 mV after ten, and after ten years the worst residual from -40 to 125 C is 6.88 mV, at -40 C (model at tt, both cells losing alike, ``make record-retention``, doc/records). For injected offsets from -20 to +20 mV the fresh worst residual stays within 0.56 mV at tt (model, ``make record-injection``). The recalibration pass below corrects the drift.

Test mode
---------

TEST_EN powers the readback buffer and both comparators. While the sequencer is idle, SEL_REQ selects the cell on RB_OUT, which your tester uses for its programming loop:

.. list-table::
   :header-rows: 1

   * - SEL_REQ[1:0]
     - Cell on RB_OUT
   * - 00, 01, 11
     - a
   * - 10
     - b

A rising edge of START in test mode runs one pass. The clock edge that accepts START clears DONE, PASS, FAIL_A and FAIL_B. The sequencer selects cell a, waits 128 clock cycles for the readback path to settle, samples both comparators (in window means above VTH_LO and below VTH_HI), selects cell b, waits 64 cycles, samples again and raises DONE with the verdicts. At 10 MHz a pass takes about 20 us. The results hold until the next START edge, a reset or TEST_EN low. A START held high, or an edge during a pass, starts nothing more, and TEST_EN low ends a pass and clears the results. A change of cell closes the new cell's switch before the old one opens, so the readback loop is never open.

The comparators read RB_OUT, so a window check errs by the readback error plus the trip error, 25 mV at most. Make the tester's window 25 mV wider on each side than the tolerance that it checks a cell to. A window crossed by more than 20 mV (VTH_LO above VTH_HI) fails both cells. To check one cell to a tighter tolerance, read its voltage on RB_OUT through SEL_REQ.

Trimming
--------

Measure the buffer's offset at 27 C with both cells at V0, then program the differential charge that nulls it: cell a up and cell b down by the same charge for a positive correction. At tt a 15 mV offset takes a differential charge of about 418 fC, so each cell moves by 209 fC, about 0.14 V. The window of the trim is V0 ± 0.25 V on each cell, which nulls at least 15 mV of offset either way at every corner.

Recalibration
-------------

The cells lose charge over the years, and the common part of that loss moves the offset back towards the untrimmed mismatch. A recalibration pass raises the cell that the production trim raised until the follower's offset changes sign. Record that cell with the trim: for a positive correction cell a was raised, for a negative one cell b. Tunnelling only adds charge, so the other cell is never pulsed.

To run a pass, hold TEST_EN low, set SEL_REQ to name the cell (10 for cell b, 00, 01 or 11 for cell a) at least 3 clock cycles before CAL_REQ rises, and raise CAL_REQ at least 5 cycles after RST_N. SEL_REQ may change again as soon as CAL_REQ has risen, because the sequencer latches the named cell on the edge that accepts CAL_REQ. CAL rises about 3 cycles after CAL_REQ and powers the recalibration comparator. OUT is not valid until CAL falls, and during each open phase the INM pin is disconnected from the amplifier.

Each decision closes the follower, so that OUT settles at INP plus the present offset, then opens it by tying the inverting gate to INP, and samples the comparator at the end of the open phase:

.. list-table::
   :header-rows: 1

   * - Decision
     - Closed (OPEN low)
     - Open (OPEN high)
   * - first
     - 32 cycles, no pulse
     - 64 cycles, then the sample
   * - each later one
     - 1 cycle, TUN_A or TUN_B for PULSE_CYCLES, 27 cycles of settling
     - 64 cycles, then the sample

If the first decision shows an offset that the named cell can't correct, the pass ends with CAL_DONE and no pulse. Otherwise each later decision follows a pulse on the named cell, and the pass ends with CAL_DONE at the first decision of the other sign, or with CAL_FAIL after 255 pulses. TEST_EN high aborts a pass with CAL_FAIL, and a reset clears it. CAL_DONE and CAL_FAIL clear only on the next accepted CAL_REQ edge or a reset.

CAL_FAIL after a pass that TEST_EN did not abort means that 255 pulses did not change the sign. A pass whose driver works took at most 30 pulses in the lifetime record below (the first monthly pass at 125 C at fast, at half the charge per pulse), so CAL_FAIL points at the driver or the pulse: no tunnelling voltage, a clock far from 10 MHz, or a PULSE_CYCLES that the driver can't use. Tunnelling only adds charge, so the host should not repeat the pass blindly. It should read both cells on RB_OUT in test mode (SEL_REQ), compare them with the production readings, and repair the driver if the named cell has not moved. 255 pulses of 1 fC, half the nominal charge, raise a cell by 0.18 V: a named cell that rose by that much shows a working driver and an offset beyond the pass's reach, and the part should be flagged. A CAL_FAIL from a TEST_EN abort needs only a new pass.

PULSE_CYCLES is a parameter of the sequencer's RTL. The hardened sequencer has 50,000 cycles, 5 ms at 10 MHz, for a tunnelling driver that needs pulses as long as the AFG dissertation's silicon (sections 3.4 and 3.5). The transistor benches run the RTL with 4 cycles, so that a pass fits a transient. A pass of n pulses keeps CAL high for 96 + n (PULSE_CYCLES + 92) cycles:

.. list-table::
   :header-rows: 1

   * - PULSE_CYCLES
     - 0 pulses
     - 10 pulses
     - 255 pulses
   * - 50,000 (hardened)
     - 9.6 us
     - 50.1 ms
     - 1.28 s
   * - 4 (benches)
     - 9.6 us
     - 106 us
     - 2.46 ms

TUN_A and TUN_B are outputs at VDD level (3.3 V) for the tunnelling driver outside the macro, one for each cell; the benches load each with 1 pF. Only the named cell's pin pulses. It rises one clock cycle after a later decision's closed phase begins, stays high for PULSE_CYCLES cycles and falls 27 cycles before OPEN rises, and neither pin is high while OPEN is high or at a sample. The driver must tunnel while its pin is high and deliver about 2 fC a pulse (1.4 mV of FG, about 0.07 mV of offset at tt). The pass holds its 0.2 mV row with the charge per pulse from half to one and a half times nominal (recal bench at 4 cycles, transistors), and the lifetime record below ends every pass on a change of sign at those charges with the hardened 50,000 cycles (model). A pulse's charge is its length times the tunnelling rate, so the pass needs the clock at 10 MHz within 5 % for the PULSE_CYCLES that the flow hardened.

During a pass, with test mode off, the macro draws on average from VDD, from CAL's rise to its fall and with the recalibration comparator, 56.9 uA at tt, 67.4 uA at slow (68.4 uA from a -15 mV mismatch), 52.3 uA at fast and 38.8 uA at cold (recal bench with 4-cycle pulses, CI run, transistors with the drawn blocks extracted). The tunnelling driver's own current is outside the macro.

Run a pass on a schedule, no more than once a month and at least every six months. Every pass whose first decision has the sign that the named cell corrects ends one pulse past the null, so passes that come more often than the drift needs only add such steps: at 27 C, where a cell loses 0.57 fC in 10 years, 120 monthly passes added a single pulse in 10 years (lifetime record). A first decision of the other sign ends a pass with no pulse, which stops the walk. The loss is fastest at first, since it grows as the age to the power 0.55: at 125 C a cell loses 35 fC in the first six months, and the residual just before the first six-monthly pass reaches 1.55 mV. Without passes a part trimmed for 15 mV is over the 4 mV row by 3 or 4 years at 125 C.

A pass nulls the offset at the temperature it runs at. After 10 years at 125 C the residual from -40 to 125 C depends on the pass temperature:

.. list-table::
   :header-rows: 1

   * - Pass at
     - tt
     - slow
     - fast
   * - -40 C
     - 1.59
     - 2.68
     - 0.68
   * - 27 C
     - 1.08
     - 1.55
     - 0.55
   * - 125 C
     - 1.79
     - 3.02
     - 0.45

The figures are in mV, the worst of both signs and of a loss 10 % apart either way (aged bench, transistors with the drawn blocks extracted, CI run). The pass nulls the offset at its own temperature and leaves the span of the aged curve at the other end, which the cells' lower common level makes steeper than the fresh one. At slow with the pass at 125 C that term sets the margin: the common loss alone gave 2.85 to 2.95 mV of the 3.0 mV.

Passes that alternate between hot and cold raise the named cell once and then settle. Eight passes alternating between 125 and -40 C on a freshly trimmed part raised the named cell by 16, 16 and 26 fC (11.0, 11.0 and 17.9 mV) at tt, slow and fast, all in the first pass with pulses, and left 0.89, 0.89 and 1.83 mV from -40 to 125 C (alternating bench, CI run). A pass free to raise either cell would have pumped both cells up, by 316 and 176 fC at fast after the same eight passes.

Level restore
-------------

A pass corrects the difference between the cells but not their level. The loss lowers both cells, tunnelling can only raise a cell, and a pass raises only the named one, so after some years at 125 C the cell that the trim lowered would leave its window and the drift over temperature would no longer be the fresh part's. The level restore raises each cell back to the voltage that your production test read on RB_OUT. Run it for cell a and for cell b before every recalibration pass.

Store both readings with the trim. Your production test reads each trimmed cell on RB_OUT with the tester's meter (TEST_EN high, SEL_REQ selecting the cell), and your host keeps the two readings in its own non-volatile memory, since the macro stores nothing. The readback buffer's offset and the drain switch's coupling into the FG are the same at the production reading and in the field, so they cancel.

To restore one cell:

1. Raise TEST_EN, which powers the readback buffer and both comparators.
2. Select the cell with SEL_REQ (10 for cell b, 00, 01 or 11 for cell a). SEL_REQ may change as late as the clock cycle in which LVL_REQ rises, because the sequencer accepts LVL_REQ only once SEL_REQ has stood for two cycles and that cell alone is selected, and then latches the cell.
3. Drive VTH_LO to the cell's stored reading (the target) and VTH_HI to 160 mV below it (the plausibility bound).
4. Raise LVL_REQ. The accepting edge clears DONE, PASS and that cell's FAIL flag, about 4 cycles after LVL_REQ rises.
5. Wait for DONE, then read PASS and the cell's FAIL flag.

The sequencer waits 128 cycles for the readback to settle and then decides on the comparators. RB_OUT above VTH_LO ends the restore with DONE and PASS. At the first decision only, RB_OUT below VTH_HI ends it with DONE and the cell's FAIL flag and no pulse. Otherwise the selected cell's TUN pin pulses for PULSE_CYCLES, the readback settles for 64 cycles, and the next decision follows. 255 pulses with RB_OUT still below VTH_LO end the restore with DONE and the FAIL flag. START, CAL_REQ and changes of SEL_REQ are ignored during a restore, and TEST_EN low or a reset ends it at once, TUN included, and clears the results. The other cell's FAIL flag is left as it was.

.. list-table::
   :header-rows: 1

   * - PULSE_CYCLES
     - DONE after acceptance, n pulses
     - 4 pulses
     - 255 pulses
   * - 50,000 (hardened)
     - 128 + 50,064 n cycles
     - 20.0 ms
     - 1.28 s
   * - 4 (benches)
     - 128 + 68 n cycles
     - 40.0 us
     - 1.75 ms

The times are at 10 MHz. A cell above its reading at the first decision takes no pulse, since tunnelling can't lower it, and the recalibration pass that follows corrects the difference. Each pulse raises the cell by about 1.4 mV at the nominal 2 fC, so a restore ends within one step above the target plus the comparator's trip error (within 10 mV, 5.0 mV worst in the cmptrip bench). In the lifetime record below a restore before a six-monthly pass at 125 C took at most 12 pulses (24 at half the charge per pulse), about 60 ms at the hardened setting.

DONE with the FAIL flag after about 130 cycles means that the first decision found RB_OUT more than 160 mV below the target: a wrong target, the wrong cell, a grounded or loaded RB_OUT, or a cell that has lost far more than the 10-year loss at 125 C (about 125 mV). No charge was added. Check the thresholds, SEL_REQ and the pin's load, read the cell on RB_OUT and compare it with the stored reading before you try again. DONE with the FAIL flag after 255 pulses (1.28 s at the hardened setting) means that the driver did not move the cell, and the host should act as on a CAL_FAIL of the recalibration pass: read the cell, repair the driver, and do not repeat the restore blindly.

Keep RB_OUT free of loads beyond 10 pF and 10 MOhm in the field, the load at which the readback's phase margin and error are specified, because the restore compares RB_OUT with the reading that your tester took. During a restore the macro draws the test-mode current, 82.3 uA at tt, 97.4 uA at slow, 76.3 uA at fast and 55.8 uA at cold (restore bench, CI run, transistors with the drawn blocks extracted).

The restore bench runs the whole macro with the sequencer at every corner, with the readback buffer and the comparators as transistors and cell b 5 mV below the reading that the tester takes on RB_OUT:

.. list-table::
   :header-rows: 1

   * - Corner
     - Pulses
     - RB_OUT less VTH_LO at the end (mV)
     - Failed checks
   * - tt
     - 4
     - 0.64
     - 0
   * - slow
     - 5
     - 1.39
     - 0
   * - fast
     - 4
     - 1.27
     - 0
   * - cold
     - 5
     - 1.42
     - 0

Each restore ended with DONE and PASS, pulsed only cell b, with no pulse while TEST_EN was low and none within the 128 and 64 cycles before a decision, and each pulse lasted 400 ns at the junction.

After 10 years at 125 C, a restore of both cells followed by a pass leaves the residual from -40 to 125 C below, in mV, the worst of both signs and of a loss 10 % apart either way (aged bench with the restore, transistors with the drawn blocks extracted). Each restore reads its cell with the comparator 10 mV early, which leaves the cell up to 10 mV low:

.. list-table::
   :header-rows: 1

   * - Pass at
     - tt
     - slow
     - fast
   * - -40 C
     - 0.34
     - 1.01
     - 1.28
   * - 27 C
     - 0.53
     - 0.76
     - 1.10
   * - 125 C
     - 0.70
     - 0.87
     - 1.65

Against the pass alone (Recalibration above) the restore cuts the worst case from 3.02 to 0.87 mV at slow, where the cells' lower common level had steepened the drift. At fast a pass at 125 C leaves more after a restore (1.65 against 0.45 mV), because the restore brings back the fresh part's curve, which spans 1.18 mV at fast, and a pass at 125 C nulls its hot end. Each restore took 74 to 92 pulses on its cell after the 10 years, and the pass after it 2 to 16. The figures are from the CI run of ``signoff run signoff/trimbuf.toml`` (aged bench with ``restore = 1``, project row at most 2 mV).

Lifetime record
~~~~~~~~~~~~~~~

``make record-lifetime`` stores a trimmed part for 10 years on the Verilog-A model and runs, before every pass, the level restore of cell a and then cell b, and then the pass, each as the sequencer does, decision by decision, at the hardened 50,000-cycle pulse and 2 fC a pulse (doc/records). The restore takes the comparator's trip error as 10 mV on the side that leaves the cell low. Each row gives the worst residual from -40 to 125 C, taken just before each restore and just after each pass, over the 10 years, the pulses of all passes and of all restores, and the lowest cell. In every part cell a loses 10 % more than cell b. Passes run at the record's temperature, or alternate between 125 and -40 C with the part stored at 125 C. The model is fitted at tt:

.. list-table::
   :header-rows: 1

   * - Profile
     - +15 mV trim, cell b named
     - -15 mV trim, cell a named
     - +2 mV trim
   * - 125 C, no pass
     - 6.83 mV, lowest cell 0.598 V
     - 7.54 mV, lowest cell 0.610 V
     - 0.67 mV
   * - 125 C, a pass every six months
     - 1.54 mV, 81 + 103 pulses, lowest cell 0.708 V
     - 1.75 mV, 89 + 95 pulses, lowest cell 0.710 V
     - 0.12 mV, 35 + 142 pulses
   * - 125 C, a pass every month
     - 0.77 mV, 92 + 92 pulses, lowest cell 0.720 V
     - 0.86 mV, 101 + 83 pulses, lowest cell 0.721 V
     - 0.13 mV, 82 + 95 pulses
   * - 125 C, six-monthly passes alternately at 125 and -40 C
     - 1.54 mV, 81 + 103 pulses
     - 1.75 mV, 89 + 95 pulses
     - 0.12 mV, 35 + 142 pulses
   * - 27 C, a pass every six months or every month
     - 0.45 mV, 1 pulse
     - 0.45 mV, 1 pulse
     - 0.058 mV, 0 pulses

The pulses are those of the passes plus those of the restores. At 27 C no restore takes a pulse. At half and one and a half times the charge per pulse the passes and restores take about twice and two thirds the pulses, and the worst residual is unchanged to 0.01 mV. The named cell rises at most 4.8 mV above its trimmed voltage at tt.

The record also runs on the model fitted at slow and at fast. The worst residual over the 10 years and the charges per pulse, and the lowest cell:

.. list-table::
   :header-rows: 1

   * - Profile
     - slow, +15 mV / -15 mV
     - fast, +15 mV / -15 mV
   * - 125 C, no pass
     - 7.91 / 8.54 mV, 0.582 V
     - 5.62 / 6.46 mV, 0.610 V
   * - 125 C, a pass every six months
     - 2.23 / 2.42 mV, 0.692 V
     - 1.57 / 1.80 mV, 0.720 V
   * - 125 C, a pass every month
     - 1.49 / 1.50 mV, 0.704 V
     - 1.45 / 1.44 mV, 0.732 V
   * - 125 C, six-monthly passes alternately at 125 and -40 C
     - 2.23 / 2.42 mV, 0.692 V
     - 1.57 / 1.80 mV, 0.720 V
   * - 27 C, a pass every six months or every month
     - 0.82 / 0.82 mV
     - 1.01 / 1.01 mV

Every life with passes keeps both cells within V0 ± 0.25 V (0.63 to 1.13 V) for 10 years at every corner, the lowest at 0.692 V at slow, and the record meets every row. Without a restore the cell that a 15 mV trim lowered left its window after 4.6 years at slow, 6.2 at tt and 7.4 at fast. The comparator's trip error leaves that cell about 10 mV below its reading for the whole life, and the pass then holds the named cell above its trimmed voltage by at most 4.8 mV at tt, 13.0 mV at fast and 11.6 mV at slow (alternating passes), within the 30 mV row. The +2 mV part, whose loss mismatch moves the offset the way that the named cell can't correct, stays within 0.26 mV at every corner.

Residual against years at 125 C for the +15 mV part, with no pass and with a restore and a pass every six months and every month, and the cells before each restore and after each pass (model at tt, ``make record-lifetime``):

.. image:: lifetime.png

Layout
------

Every block of the analog macro is drawn, each by its own Magic script in layout/ with the kit's PCells, and ``make layout`` writes build/layout/NAME.gds. The scripts share the helpers of layout/draw.tcl. In every block the PCells' terminals are on Metal2, each terminal drops a Metal4 stub to a Metal3 bus in the channel beside its row, and the buses of one net meet on a Metal4 trunk. Metal3 runs only horizontally and Metal4 only vertically, so stubs and buses cross without a router. Magic writes rppd without its EXTBlock layer, so each script adds it to the GDS after writing. Each block passes the kit's DRC and matches its schematic in its own configuration (``signoff run signoff/NAME.toml``), which also judges one row on its extraction. The recalibration comparator is window_cmp at its 2.5 um pair, drawn by the same script as a cell of its own, window_cmp_cal.

.. list-table::
   :header-rows: 1

   * - Block
     - Size (um)
     - Area (um2)
     - Wiring (fF)
     - Own row on the extraction (CI run)
   * - trim_core
     - 64 x 100
     - 6418
     - 142
     - follower unity-gain bandwidth at slow, 5.38 MHz (min 5)
   * - amp_output
     - 66.2 x 37.7
     - 2496
     - 84
     - follower phase margin at fast, 66.2 deg (min 60)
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
   * - window_cmp
     - 66.5 x 35.3
     - 2346
     - 146
     - trip error at slow over 20 samples, worst of both cells, 9.18 mV (max 10)
   * - window_cmp_cal
     - 66.5 x 31.5
     - 2097
     - 131
     - (the row above)
   * - level_up
     - 15.6 x 13.0
     - 203
     - 26
     - propagation delay at cold, y into 1 pF, 5.79 ns (max 20)
   * - cal_switch
     - 24.5 x 32.8
     - 804
     - 78
     - follower phase margin at fast with the switch in its loop, 66.7 deg (min 60)

fg_store is a bench model of the charge and the tunnelling junction, with no layout. The sequencer is hardened apart by the kit's stock OpenROAD flow (``flow/``) and meets the macro at its VDDD pins.

Floor plan
~~~~~~~~~~

layout/trimbuf_analog.tcl reads the drawn blocks' GDS as they are and places them in two columns, with a channel of vertical Metal4 trunks between them, one for each net (VDD and VSS 1 um wide). The right column holds trim_core, readback_buf under trim_core's plates and the two window comparators, and cal_switch stands at trim_core's right edge, on its inverting input. The left column holds the recalibration comparator, bias_gen, amp_output and the seven level shifters, each mirrored so that its pins face the trunks. Every block pin reaches its trunk by a straight Metal3 run. Each FG net leaves its top plate on TopMetal1 and runs straight down to readback_buf's gate pin, so it touches no diffusion, and no switching net runs beside or under it (sel_b_n goes round readback_buf's right side). CG leaves the plates on Metal5. The FG nets are labelled fg_a and fg_b on TopMetal1, where a bench attaches fg_store. ``make layout`` writes the macro's GDS and its LEF, build/layout/trimbuf_analog.gds and build/layout/trimbuf_analog.lef.

The macro is 216 x 257 um (55,512 um2, 1.61 pF of extracted wiring). Its configuration, signoff/trimbuf_analog.toml, checks DRC on the whole GDS, LVS against trimbuf_analog of spice/trimbuf.spice, which is trimbuf without the two fg_store instances, and the LEF against the layout, and judges one row on the whole extraction, with fg_store added on the FG nets: the follower's unity-gain frequency into 2 pF at slow, 5.37 MHz (min 5), with 91.6 dB of gain and 73.4 deg of margin at slow, worst of four trim states (CI run).

.. image:: trimbuf_analog_layout.png

Pins, from the LEF, in um from the macro's lower-left corner:

.. list-table::
   :header-rows: 1

   * - Edge
     - Layer
     - Pins (position along the edge)
   * - top
     - Metal4
     - VDD 104.5 (1 um wide), VSS 102.5 (1 um wide), INP 100.0
   * - left
     - Metal3
     - CMP_CAL 239.07, OUT 146.27, TEST_EN 120.06, SEL_A 104.06, SEL_B 88.06, CAL 72.06, OPEN 56.06, PULSE_A 40.06, PULSE_B 24.06, VDDD 2.25
   * - right
     - Metal3
     - INM 220.79, RB_OUT 84.25, CMP_HI 71.55, CMP_LO 33.27
   * - right
     - Metal5
     - CG 144.75
   * - bottom
     - Metal4
     - VTH_HI 97.0, VTH_LO 96.0, TUN_A 86.0, TUN_B 85.0

The LEF marks VDD and VDDD as power, VSS as ground, INP, INM, OUT, CG, RB_OUT, VTH_HI and VTH_LO as analog. The digital pins are those of the analog macro: the sequencer's SEL_REQ, START, LVL_REQ and CAL_REQ stay at the sequencer, which drives TEST_EN, SEL_A, SEL_B, CAL, OPEN, PULSE_A and PULSE_B here and reads CMP_HI, CMP_LO and CMP_CAL.

trim_core
~~~~~~~~~

trim_core holds the input pair, the mirror load, the tail and both trim cells. The cell is mirrored about the input pair's axis. From top to bottom it holds these rows:

.. list-table::
   :header-rows: 1

   * - Row
     - Devices
     - Well and ring
   * - tail
     - replica mirror diode, tail, replica mirror output
     - n-well on VDD, its own ring
   * - input pair
     - 2 x 2 common-centroid array of 20u/1u units, D A B D over D B A D (A on INP, B on the inverting gate, D dummy)
     - n-well on the tail node, its own ring
   * - load
     - mirror load interdigitated D d o o d D (d diode side, o output side)
     - p-substrate ring on VSS, shared with the shunt row
   * - shunts
     - shunt and replica of cell a, then of cell b, mirrored
     -
   * - plates
     - the two 30 x 30 um cap_cmim plates side by side, top plate on the FG, bottom plate on CG
     -

The trunks stand beside the rings. No diffusion touches an FG net.

.. image:: trim_core_layout.png

amp_output
~~~~~~~~~~

The common-source stage Mcs (four 6 um fingers) sits in a substrate ring on VSS, with its current-source load Mload (six 12 um fingers) above it in an n-well ring on VDD. Rz is the middle bar of a three-bar rppd array beside them, with a dummy bar on VSS at each end, and the 36.5 um Miller plate lies beside Rz. zc reaches the top plate on a TopMetal1 strap of about 5 um, and OUT is on the bottom plate. VDD, vbp, out1 and VSS leave on Metal3 at the left edge, which faces trim_core, and OUT at the right edge.

.. image:: amp_output_layout.png

bias_gen
~~~~~~~~

The PMOS mirror is one row, D B A B B A B D (A the diode Mp1, B the wide side Mp2 at rs, D dummy), mirrored about its centre. Mp2's bodies are on rs, as in the schematic, so the row has five n-wells, rs, VDD, rs, VDD and rs, each with its ring. The NMOS pair is D A B B A D with dummies on VSS. Rref is ten 16.96 um bars in series joined on Metal3, with a dummy bar at each end in a substrate ring, beside the mirrors. The start-up and enable logic sits in two rows below the pair, apart from the mirrors, with Cy beside it. Every port leaves on Metal3 at the right edge.

.. image:: bias_gen_layout.png

readback_buf
~~~~~~~~~~~~

The read devices and the feedback device are one row of 4u/2u units, d rd_a fb rd_b d, between the PMOS drain switches, in the n-well on VDD that also holds the bias PMOS, the tail and Mout. The mirror load is D d o D below them, above a row with the NMOS bias, the clamps, the NMOS drain switches and Mcs, all in one substrate ring. Rz lies between two dummy bars in a ring of its own beside the second stage, and Cc is a 2 x 2 array of 15.8 um plates beyond it. fg_a and fg_b reach only gates and leave straight up on Metal4 to the top edge, where the assembly will bring them in from trim_core's plates, and nothing crosses them but the VDD bus. RB_OUT leaves on Metal4 at the bottom edge and the other ports on Metal3 at the left edge.

.. image:: readback_buf_layout.png

Not covered
-----------

The trim sensitivity reaches 67 mV/V with fast devices and slow passives at -40 C, above the 60 mV/V design target, and stays on the project's pending list.
