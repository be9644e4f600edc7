# Trimmed buffer macro

A 3.3 V precision buffer amplifier for IHP SG13G2, built from sg13_hv devices, whose input offset is trimmed by charge stored on two analog floating gates (FG). A constant-gm reference biases a two-stage Miller amplifier with a PMOS input pair. Each FG cell shunts current from one drain of the input pair, and a replica of the shunted current is mirrored back into the tail, so the tail current holds as the trim moves. The trim is differential: one cell is raised and the other lowered about a common baseline V0. In test mode the tester reads each FG voltage on a test pin through a readback buffer, and a window comparator lets a small sequencer check both cells and flag pass or fail.

The cells lose charge over the years, so the sequencer can also recalibrate the buffer in the field. On a CAL_REQ edge cal_switch opens the follower by moving the inverting gate to INP, a third comparator compares OUT with INP, and TUN_A or TUN_B pulses a tunnelling driver outside the macro until the comparator changes state. Only the cell that the production trim raised is pulsed, and the host names it on SEL_REQ at the CAL_REQ edge. Each decision first closes the follower and then opens it for 64 cycles, so the amplifier's gain over the open phase turns the present offset into a swing that the comparator resolves. The pulse lasts PULSE_CYCLES clock cycles, a parameter of the sequencer: 50,000 (5 ms at 10 MHz) in the hardened sequencer and 4 in the transistor benches.

A pass restores the difference between the cells but not their level, so before each pass the host runs a level restore of each cell. In test mode it selects the cell with SEL_REQ, sets VTH_LO to the reading that the production test stored and VTH_HI 160 mV below it, and raises LVL_REQ. The sequencer then pulses that cell until RB_OUT rises above VTH_LO, and ends with DONE and PASS, or with the cell's FAIL flag when the first decision finds RB_OUT below VTH_HI or 255 pulses don't reach the target.

```
            VDD 3.0-3.6 V                                       VDDD 1.08-1.32 V
  +----------+   vbp        +-------------------------------+      +---------------+
  | bias_gen |------------->| trim_core        amp_output   |      | fg_check_seq  |
  | beta mult|              | P pair, N load   N CS stage   |      | (RTL)         |
  | +startup |  INM ->cal_switch-> inm gate   Miller Cc,Rz  |-+-OUT| test pass,    |
  +----------+  INP ---'    | FG shunt a/b, replica -> tail | |    | recal pass    |
        |                   +-----fg_a----fg_b--------------+ |    +---------------+
        |                          |       |  fg_store a/b    |      ^  |   |   ^
        |                          |       |  (TUN_A, TUN_B)  |      |  |   |   |
        |                   +------v-------v------+  RB_OUT   |  +---+--v---v---+--+
        +------------------>| readback_buf        |-----------|->| window_cmp x3    |<- VTH_HI, VTH_LO
                            | FG-gated inputs,    |  test pin +->| (hi, lo; cal:    |
                            | TG mux in drains    |              |  INP against OUT)|
                            +---------------------+              | level_up x7      |
                                                                 +------------------+
```

## Drawn blocks

Every block of the analog macro is drawn, each by its own Magic script in layout/ with the kit's PCells, and `make layout` writes build/layout/NAME.gds. Each has its own configuration, signoff/NAME.toml, which checks DRC and LVS and one row on the block's extraction. In signoff/trimbuf.toml every bench simulates the drawn blocks from their extractions. The recalibration comparator is window_cmp at its narrow pair, drawn as a cell of its own, window_cmp_cal. fg_store is a bench model and has no layout, and the sequencer is hardened apart by the stock OpenROAD flow.

| Block | Size (um) | Area (um2) | Own row on the extraction (CI run) |
|---|---|---|---|
| trim_core | 64 x 100 | 6418 | follower unity-gain bandwidth at slow, 5.38 MHz (min 5) |
| amp_output | 66.2 x 37.7 | 2496 | follower phase margin at fast, 66.2 deg (min 60) |
| bias_gen | 69.7 x 36.6 | 2551 | start-up at cold, both ramps, 1.89 us (max 50) |
| readback_buf | 91.4 x 49.9 | 4558 | readback follower phase margin at fast, 68.8 deg (min 60) |
| window_cmp, window_cmp_cal | 66.5 x 35.3, 66.5 x 31.5 | 2346, 2097 | trip error at slow over 20 samples, 9.18 mV (max 10) |
| level_up | 15.6 x 13.0 | 203 | propagation delay at cold, 5.79 ns (max 20) |
| cal_switch | 24.5 x 32.8 | 804 | follower phase margin at fast with the switch in its loop, 66.7 deg (min 60) |

layout/trimbuf_analog.tcl places the drawn blocks as the analog macro's floor plan and wires them, and `make layout` also writes the macro's GDS and LEF, build/layout/trimbuf_analog.gds and build/layout/trimbuf_analog.lef. The macro is 216 x 257 um. Its configuration, signoff/trimbuf_analog.toml, checks DRC, LVS against the hand-written trimbuf_analog of spice/trimbuf.spice (the macro without its FG cells' models) and the LEF, and judges the follower's unity-gain frequency at slow on the whole extraction, with fg_store attached to the labelled FG nets: 5.37 MHz (min 5). The datasheet gives the floor plan and the pins.

![The analog macro as drawn](doc/trimbuf_analog_layout.png)

## Results

The datasheet, doc/datasheet.rst, gives every row with its typical and worst figures and the main curves. The figures below come from the `signoff run signoff/trimbuf.toml` of one `.ci/run` on a clean clone, with every block but fg_store simulated from its extracted layout. The corners are tt (3.3 V, 27 C), slow (ss, 3.0 V, 125 C), fast (ff, 3.6 V, -40 C) and cold (ss, 3.0 V, -40 C).

| Row | Limit | Figure | Bench |
|---|---|---|---|
| residual offset after trim, -40 to 125 C, both signs | 4 mV max | 0.65 (tt), 0.77 (slow), 1.18 (fast) | residual |
| residual offset, stretch | 2 mV max | 1.18 worst (fast) | residual |
| offset sigma before trim, 50 samples | 5 mV max | 1.60 | offset |
| trim reach up, 20 samples, every corner | 15 mV min | 18.0 worst (cold), 21.0 (tt) | trim |
| trim reach down, 20 samples, every corner | 15 mV min | 19.7 worst (cold), 23.0 (tt) | trim |
| DC gain into 2 pF, worst trim state, aged state included | 70 dB min | 91.6 worst (slow), 93.0 (tt) | loop |
| unity-gain bandwidth into 2 pF, slow | 5 MHz min | 5.37 (aged state) | loop |
| phase margin, worst trim state | 60 deg min | 64.7 worst (fast), 70.2 (tt) | loop |
| readback phase margin into 10 pF and 10 MOhm | 60 deg min | 68.8 worst (fast), 71.7 (tt) | rbloop |
| readback error, 0.3 to 1.5 V, 20 samples, every corner | 15 mV max | 8.7 worst (fast), 8.4 (tt) | readback |
| comparator trip error, 20 samples, every corner (project row) | 10 mV max | 5.0 worst (slow) | cmptrip |
| wrong window decisions, 20 samples, every corner (project row) | 0 | 0 | readback |
| supply current, test mode on, trim at a window end | 110 uA max | 83.3 (tt) | supply |
| start-up, 2 us and 200 us ramps | 50 us max | 1.89 worst (cold) | startup |
| whole-macro transient at typical | 0 failed checks | 0 | top |
| whole-macro transient at every corner | 0 failed checks | 0 at tt, slow, fast and cold | top |
| model less transistors on residual offset, both signs, fresh and after 10 years at 125 C and a pass | 0.5 mV max | 0.23 (tt), 0.32 (slow), 0.24 (fast) | model |
| sequencer bench, RTL | 0 failures | 0 | logic |
| unknown outputs after reset, RTL | 0 | 0 | logic |
| slack at slow and fast, 5% derate | 0 ns min | 0.26 (slow), 0.11 (fast) | flow |
| violations after detailed routing | 0 | 0 | flow |
| residual after 10 years at 125 C and a recalibration at 27 C, both signs, loss 10 % apart (project row) | 4 mV max | 1.08 (tt), 1.55 (slow), 0.55 (fast) | aged |
| same, recalibration at -40 C (project row) | 4 mV max | 1.59 (tt), 2.68 (slow), 0.68 (fast) | aged |
| same, recalibration at 125 C (project row) | 4 mV max | 1.79 (tt), 3.02 (slow), 0.45 (fast) | aged |
| pulses of a second pass right after the first, pass at -40, 27 and 125 C (project row) | 0 | 0 | aged |
| residual after eight passes alternating between 125 and -40 C, fresh part, both signs (project row) | 4 mV max | 0.89 (tt), 0.89 (slow), 1.83 (fast) | alternating |
| rise of the named cell above its trimmed voltage after those passes (project row) | 30 mV max | 11.0 (tt), 11.0 (slow), 17.9 (fast) | alternating |
| follower offset after a recalibration pass, every corner (project row) | 0.2 mV max | 0.042 (tt), 0.049 (slow), 0.013 (fast), 0.044 (cold) | recal |
| failed checks of the recalibration pass, every corner (project row) | 0 | 0 | recal |
| offset after a pass at 0.5 and 1.5 times the charge per pulse, tt (project row) | 0.2 mV max | 0.014, 0.099 | recal |
| offset and failed checks after a pass from a -15 mV mismatch, tt and slow (project rows) | 0.2 mV max, 0 | 0.042 and 0.048, 0 | recal |
| offset moved and failed checks of a pass whose first decision the named cell can't correct, tt and slow (project rows) | 20 uV max, 0 | 0.006 and 0.023, 0 | recal |
| residual after 10 years at 125 C, a level restore of both cells and a pass at -40, 27 and 125 C (project row) | 2 mV max | 0.70 (tt), 1.01 (slow), 1.65 (fast) | aged |
| failed checks of a level restore from 5 mV below the reading, every corner (project row) | 0 | 0 | restore |
| RB_OUT less VTH_LO at the end of that restore, every corner (project row) | 0 to 5 mV | 0.64 (tt), 1.39 (slow), 1.27 (fast), 1.42 (cold) | restore |
| operating points of the searches found only by the transient fallback, 20 samples, every corner (project row) | 0 | 0 | oppoints |
| follower unity-gain bandwidth into 2 pF at slow on the whole macro's extraction, worst trim state (project row, trimbuf_analog.toml) | 5 MHz min | 5.37 | macro loop |

Every configuration ends in SIGNOFF PASS. The block configurations sign off each drawn block alone on its extraction, and signoff/trimbuf_analog.toml the assembled macro. The recalibration pass takes 9 to 11 pulses at the four corners (19 at half and 7 at one and a half times the charge per pulse), about 0.1 ms at 10 MHz with the benches' 4-cycle pulses and 50 ms for 10 pulses at the hardened 50,000 cycles. A pass at -40 or 125 C leaves more of the aged drift than one at 27 C, at most 3.02 mV at slow with the pass at 125 C. Without a pass, 10 years at 125 C leave 6.0 to 7.2 mV of offset at 27 C (aged bench). The project's own items that are not met or not built yet stand in `signoff/pending`, which CI prints: the trim sensitivity at the crossing of fast devices with slow passives, and the buffer's own datasheet parameters.

The retention, injected-offset and lifetime records, too long for CI, run on the Verilog-A model with `make record-retention`, `make record-injection` and `make record-lifetime` and write doc/records. The lifetime record stores a trimmed part for 10 years at 125 C and at 27 C with no pass, a pass every six months and a pass every month, and with six-monthly passes alternating between 125 and -40 C. Before each pass it restores the level of both cells, and it runs each restore and each pass decision by decision at the hardened 50,000-cycle pulse. At 125 C the worst residual from -40 to 125 C stays within 1.75 mV with a restore and a pass every six months and 0.86 mV every month, against 7.54 mV with none (model at tt), and within 2.42 mV at slow and 1.80 mV at fast. Every life with passes keeps both cells within V0 ± 0.25 V, the lowest at 0.692 V at slow, where without the restore the cell that a 15 mV trim lowered left its window after 4.6 years.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf cells, schematics and symbols |
| spice/ | hand-written parents: trimbuf_amp (amplifier with cal_switch and both FG cells), trimbuf_analog (the analog macro as drawn) and trimbuf (the macro with both FG cells), which share the blocks and wiring of trimbuf_blocks.inc |
| rtl/ | the sequencer and its d_cosim wrapper |
| model/ | the Verilog-A model of the trimmed amplifier, compiled by OpenVAF |
| benches/ | ngspice testbenches, the residual trim search, the aged and recalibration benches, the model's fit bench and records, and the sequencer's Icarus bench |
| signoff/ | sign-off configuration, locked limits and the pending list |
| layout/ | the Magic script of each drawn block and of the macro's floor plan, their shared helpers, and the plot script |
| flow/ | the sequencer's OpenROAD flow script, constraints and report parser |
| doc/ | datasheet, design review and design notes, and the script that draws the curves |
| tests/ | tests of the project's own measurement code |

## Running

The project needs the `signoff` command, the IHP SG13G2 kit under `PDK_ROOT` (default /opt/pdk), ngspice 45, xschem, Magic, KLayout, Icarus Verilog, Yosys, OpenROAD with the OpenROAD flow scripts under `FLOW_HOME`, and Python 3 with pytest. `make plots` also needs matplotlib and KLayout's Python module. `signoff` is the project's sign-off: only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that all that failed stands in `signoff/pending`.

Build the netlists, the sequencer and the drawn blocks, and run the tests:

    make test

Sign off every configuration in `signoff/`:

    make signoff

While designing, run one bench at one corner, for example `signoff sim signoff/trimbuf.toml loop --corner slow`. Continuous integration runs `.ci/run`, which installs what it uses, builds everything, runs `make test` and signs off every configuration.
