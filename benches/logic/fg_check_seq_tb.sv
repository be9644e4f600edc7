// Sequencer testbench around the analog models

`timescale 1ns / 1ps

module fg_check_seq_tb #(
    parameter int PULSE_CYCLES = 4,
    parameter int SETTLE_A_CYCLES = 128,
    parameter int SETTLE_B_CYCLES = 64,
    parameter bit ALL_CASES = 1
);

  localparam int PASS_CYCLES = SETTLE_A_CYCLES + SETTLE_B_CYCLES;
  localparam int LATENCY_CYCLES = 12;
  localparam int TIMEOUT_CYCLES = 2 * PASS_CYCLES + 16;

  // Disturb a test pass while cell a settles and while cell b settles
  localparam int EDGE_A_CYCLE = SETTLE_A_CYCLES / 2 - 4;
  localparam int EDGE_B_CYCLE = SETTLE_A_CYCLES + 10 + SETTLE_B_CYCLES / 2;
  localparam int MOVE_A_CYCLE = SETTLE_A_CYCLES / 4 - 2;
  localparam int RETURN_A_CYCLE = SETTLE_A_CYCLES * 3 / 4 - 6;
  localparam int MOVE_B_CYCLE = SETTLE_A_CYCLES + 6 + SETTLE_B_CYCLES / 4;
  localparam int RETURN_B_CYCLE = SETTLE_A_CYCLES + 9 + SETTLE_B_CYCLES * 3 / 4;
  localparam int RESET_A_CYCLE = SETTLE_A_CYCLES * 3 / 4 + 4;
  localparam int RESET_B_CYCLE = SETTLE_A_CYCLES + 10 + SETTLE_B_CYCLES / 2;

  localparam int FIRST_CLOSED_CYCLES = 32;
  localparam int SETTLE_CYCLES = 27;
  localparam int OPEN_CYCLES = 64;
  localparam int CLOSED_CYCLES = 1 + PULSE_CYCLES + SETTLE_CYCLES;
  localparam int FIRST_DECISION_CYCLES = FIRST_CLOSED_CYCLES + OPEN_CYCLES;
  localparam int DECISION_CYCLES = CLOSED_CYCLES + OPEN_CYCLES;
  localparam int MAX_PULSES = 255;
  localparam int SETUP_CYCLES = 3;
  localparam int CAL_LATENCY_CYCLES = 5;
  localparam int CAL_TIMEOUT_CYCLES = FIRST_DECISION_CYCLES + DECISION_CYCLES * (MAX_PULSES + 1);
  localparam int OVERRUN_DECISIONS = 2;

  // Level restore: LVL_REQ passes two synchroniser stages, the edge detector
  // and the acceptance, so a restore on the cell already selected starts 4
  // cycles after LVL_REQ rises. VTH_HI sits 160 mV below the target.
  localparam int LEVEL_LATENCY_CYCLES = 4;
  localparam int RACE_CYCLES = 4;
  localparam int LEVEL_CYCLES = PULSE_CYCLES + SETTLE_B_CYCLES;
  localparam int READ_CYCLES = 100;
  localparam real BOUND_V = 0.160;

  // Stop a hung run after 400,000 cycles, 40 decisions with a pulse and 20 restore pulses
  localparam real BENCH_TIMEOUT_NS = 100.0 * (400.0e3 + 40.0 * DECISION_CYCLES + 20.0 * LEVEL_CYCLES);

  // A trip error of 8 mV refers to about 26 uV at the input after 62 open
  // cycles, where the synchronised sample looks, and to 35 uV after 45.
  localparam real TRIP_ERROR_V = 8.0e-3;
  localparam real PULSE_STEP_V = 70.0e-6;

  localparam int QUIET = 0;
  localparam int START_EDGES = 1;
  localparam int REQUEST_MOVES = 2;
  localparam int WITH_REQUEST = 3;
  localparam int AFTER_REQUEST = 4;
  localparam int BEFORE_REQUEST = 5;
  localparam int REQUEST_EDGES = 6;
  localparam int BOUND_MOVES = 7;
  localparam int LEVEL_EDGES = 8;
  localparam int SKEWED_REQUEST = 9;

  localparam int NONE = 0;
  localparam int CELL_A = 1;
  localparam int CELL_B = 2;

  localparam int FIRST_CLOSED_PHASE = 0;
  localparam int PULSE_PHASE = 1;
  localparam int SETTLING_PHASE = 2;
  localparam int OPEN_PHASE = 3;
  localparam int CLOSED_PHASE = 4;
  localparam int LEVEL_WAIT_PHASE = 5;
  localparam int LEVEL_PULSE_PHASE = 6;
  localparam int LEVEL_SETTLE_PHASE = 7;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic test_en = 1'b0;
  logic start = 1'b0;
  logic [1:0] sel_req = 2'b00;
  logic cmp_hi, cmp_lo;
  logic cal_req = 1'b0;
  logic cmp_cal;
  logic lvl_req = 1'b0;
  logic sel_a, sel_b, done, pass, fail_a, fail_b;
  logic cal, open, tun_a, tun_b, cal_done, cal_fail;
  real fg_a = 0.9;
  real fg_b = 0.9;
  real vth_lo = 0.8;
  real vth_hi = 1.0;
  real rb_out;

  fg_check_seq #(
      .PULSE_CYCLES   (PULSE_CYCLES),
      .SETTLE_A_CYCLES(SETTLE_A_CYCLES),
      .SETTLE_B_CYCLES(SETTLE_B_CYCLES)
  ) sequencer (
      .clk    (clk),
      .rst_n  (rst_n),
      .test_en(test_en),
      .start  (start),
      .sel_req(sel_req),
      .cmp_hi (cmp_hi),
      .cmp_lo (cmp_lo),
      .cal_req(cal_req),
      .cmp_cal(cmp_cal),
      .lvl_req(lvl_req),
      .sel_a  (sel_a),
      .sel_b  (sel_b),
      .done   (done),
      .pass   (pass),
      .fail_a (fail_a),
      .fail_b (fail_b),
      .cal    (cal),
      .open   (open),
      .tun_a  (tun_a),
      .tun_b  (tun_b),
      .cal_done(cal_done),
      .cal_fail(cal_fail)
  );

  analog_model #(
      .PULSE_NS(100.0 * PULSE_CYCLES)
  ) analog (
      .test_en(test_en),
      .sel_a  (sel_a),
      .sel_b  (sel_b),
      .tun_a  (tun_a),
      .tun_b  (tun_b),
      .fg_a   (fg_a),
      .fg_b   (fg_b),
      .vth_hi (vth_hi),
      .vth_lo (vth_lo),
      .rb_out (rb_out),
      .cmp_hi (cmp_hi),
      .cmp_lo (cmp_lo)
  );

  recal_model #(
      .TRIP_ERROR_V(TRIP_ERROR_V),
      .PULSE_STEP_V(PULSE_STEP_V),
      .PULSE_NS    (100.0 * PULSE_CYCLES)
  ) follower (
      .cal    (cal),
      .open   (open),
      .tun_a  (tun_a),
      .tun_b  (tun_b),
      .cmp_cal(cmp_cal)
  );

  // 10 MHz clock, rising edges at 50 ns + k x 100 ns
  always #50 clk = ~clk;

  // Count failed checks
  int failures = 0;
  int case_failures = 0;
  string case_name = "start-up";

  task automatic check(input bit ok, input string what);
    if (!ok) begin
      failures++;
      case_failures++;
      $display("  check failed in %s at %0t: %s", case_name, $realtime, what);
    end
  endtask

  task automatic begin_case(input string name);
    case_name = name;
    case_failures = 0;
  endtask

  task automatic end_case;
    $display("case %s: %s", case_name, case_failures == 0 ? "PASS" : "FAIL");
  endtask

  // Step whole cycles
  // Inputs change 10 ns after a rising edge, never on an edge.
  task automatic cycles(input int count);
    repeat (count) @(posedge clk);
    #10;
  endtask

  // Set the cells and the tester window
  task automatic setup(input real level_a, input real level_b, input real low, input real high,
                       input logic [1:0] request);
    fg_a = level_a;
    fg_b = level_b;
    vth_lo = low;
    vth_hi = high;
    sel_req = request;
    analog.clear_rises();
  endtask

  // Set the cells with VTH_LO on a restore's target and VTH_HI on its bound
  task automatic aim(input real level_a, input real level_b, input real target);
    setup(level_a, level_b, target, target - BOUND_V, sel_req);
  endtask

  function automatic real cell_level(input int which_cell);
    return which_cell == CELL_B ? fg_b + analog.rise_b : fg_a + analog.rise_a;
  endfunction

  function automatic bit inside_window(input real level);
    return level > vth_lo && level < vth_hi;
  endfunction

  function automatic bit flags_clear;
    return done === 1'b0 && pass === 1'b0 && fail_a === 1'b0 && fail_b === 1'b0;
  endfunction

  function automatic string flags_text;
    return $sformatf("DONE %b PASS %b FAIL_A %b FAIL_B %b", done, pass, fail_a, fail_b);
  endfunction

  // Watch the read device selection
  // While powered and out of reset one cell must be selected at every strobe,
  // and a change of cell must show both selected at some strobe in between.
  // The strobes fall 5 ns off every edge and input change.
  int alone = NONE;
  bit overlap = 1'b0;
  bit open_loop = 1'b0;

  initial begin
    #5;
    forever begin
      if (test_en === 1'b1 && rst_n === 1'b1) begin
        if (sel_a !== 1'b1 && sel_b !== 1'b1) begin
          if (!open_loop) check(1'b0, $sformatf("no cell selected while powered (sel_a %b sel_b %b)", sel_a, sel_b));
          open_loop = 1'b1;
        end else begin
          open_loop = 1'b0;
        end
        if (sel_a === 1'b1 && sel_b === 1'b1) begin
          overlap = 1'b1;
        end else if (sel_a === 1'b1 || sel_b === 1'b1) begin
          if (alone != NONE && alone != (sel_a === 1'b1 ? CELL_A : CELL_B))
            check(overlap, "cell changed without make before break");
          alone = sel_a === 1'b1 ? CELL_A : CELL_B;
          overlap = 1'b0;
        end
      end else begin
        alone = NONE;
        overlap = 1'b0;
        open_loop = 1'b0;
      end
      #10;
    end
  end

  // Watch the recalibration outputs and the pulses
  // Test mode and reset hold CAL and OPEN low at once, and reset the pulses.
  // A pulse never meets OPEN, the two cells are never pulsed together, and
  // out of test mode OPEN and the pulses come only while CAL powers the
  // comparator. In test mode a pulse comes only during a restore. Each fault
  // counts once as it starts, so a pulse stuck high fails without a line
  // every strobe.
  bit [4:0] failing = '0;
  bit restoring = 1'b0;

  task automatic check_once(input int index, input bit ok, input string what);
    if (!ok && !failing[index]) check(1'b0, what);
    failing[index] = !ok;
  endtask

  initial begin
    #5;
    forever begin
      check_once(0, (test_en === 1'b0 && rst_n === 1'b1) ||
                 (cal === 1'b0 && open === 1'b0 &&
                  ((tun_a === 1'b0 && tun_b === 1'b0) || (test_en === 1'b1 && rst_n === 1'b1))),
                 $sformatf("CAL %b OPEN %b TUN_A %b TUN_B %b with TEST_EN %b RST_N %b", cal, open, tun_a,
                           tun_b, test_en, rst_n));
      check_once(1, !(tun_a === 1'b1 && tun_b === 1'b1), "both cells pulsed");
      check_once(2, !(open === 1'b1 && (tun_a === 1'b1 || tun_b === 1'b1)), "a pulse while OPEN is high");
      check_once(3, cal === 1'b1 || test_en === 1'b1 || (open === 1'b0 && tun_a === 1'b0 && tun_b === 1'b0),
                 $sformatf("OPEN %b TUN_A %b TUN_B %b while CAL is low", open, tun_a, tun_b));
      check_once(4, restoring || test_en !== 1'b1 || (tun_a === 1'b0 && tun_b === 1'b0),
                 $sformatf("TUN_A %b TUN_B %b in test mode outside a restore", tun_a, tun_b));
      #10;
    end
  end

  // Run one pass from a START edge and check it
  // A disturbed pass gets two more START or LVL_REQ edges (one while cell a
  // settles, one while cell b settles), or SEL_REQ moves to 10 and back
  // during the pass.
  int pass_cycles;

  task automatic run_pass(input int disturb, input bit hold_start, input int hold_cycles);
    bit expect_pass, expect_fail_a, expect_fail_b;
    logic [1:0] request;
    int cycle, phase, a_alone, b_alone;
    bit cleared, done_seen, early_flags, changed;

    expect_fail_a = !inside_window(cell_level(CELL_A));
    expect_fail_b = !inside_window(cell_level(CELL_B));
    expect_pass = !expect_fail_a && !expect_fail_b;
    request = sel_req;
    cycle = 0;
    phase = 0;
    a_alone = 0;
    b_alone = 0;
    cleared = 1'b0;
    done_seen = 1'b0;
    early_flags = 1'b0;

    // Raise START and follow the pass cycle by cycle
    start = 1'b1;
    while (!done_seen && cycle < TIMEOUT_CYCLES) begin
      cycles(1);
      cycle++;
      if (cycle == 5 && !hold_start) start = 1'b0;
      if (disturb == START_EDGES) begin
        if (cycle == EDGE_A_CYCLE || cycle == EDGE_B_CYCLE) start = 1'b1;
        if (cycle == EDGE_A_CYCLE + 5 || cycle == EDGE_B_CYCLE + 5) start = 1'b0;
      end
      if (disturb == LEVEL_EDGES) begin
        if (cycle == EDGE_A_CYCLE || cycle == EDGE_B_CYCLE) lvl_req = 1'b1;
        if (cycle == EDGE_A_CYCLE + 5 || cycle == EDGE_B_CYCLE + 5) lvl_req = 1'b0;
      end
      if (disturb == REQUEST_MOVES) begin
        if (cycle == MOVE_A_CYCLE || cycle == MOVE_B_CYCLE) sel_req = 2'b10;
        if (cycle == RETURN_A_CYCLE || cycle == RETURN_B_CYCLE) sel_req = 2'b00;
      end

      case (phase)
        0: if (sel_a === 1'b1 && sel_b === 1'b0) begin
          phase = 1;
          a_alone = 1;
        end
        1: if (sel_a === 1'b1 && sel_b === 1'b0) a_alone++;
           else if (sel_b === 1'b1) phase = 2;
        default: if (sel_b === 1'b1 && sel_a === 1'b0) b_alone++;
      endcase

      if (cycle == 4) check(flags_clear(), {"flags not cleared 4 cycles after START, ", flags_text()});
      if (flags_clear()) cleared = 1'b1;
      else if (cleared && done === 1'b1) done_seen = 1'b1;
      else if (cycle > 4) early_flags = 1'b1;
    end
    pass_cycles = cycle;
    sel_req = request;

    // Check the timing and the verdict
    check(done_seen, $sformatf("no DONE within %0d cycles", TIMEOUT_CYCLES));
    if (done_seen) begin
      check(cycle >= PASS_CYCLES && cycle <= PASS_CYCLES + LATENCY_CYCLES,
            $sformatf("DONE %0d cycles after START, expected %0d to %0d", cycle, PASS_CYCLES,
                      PASS_CYCLES + LATENCY_CYCLES));
      check(a_alone >= SETTLE_A_CYCLES, $sformatf("cell a alone for %0d cycles before cell b", a_alone));
      check(b_alone >= SETTLE_B_CYCLES, $sformatf("cell b alone for %0d cycles before DONE", b_alone));
      check(!early_flags, "a result flag rose before DONE");
      check(pass === expect_pass && fail_a === expect_fail_a && fail_b === expect_fail_b,
            $sformatf("%s, expected PASS %b FAIL_A %b FAIL_B %b", flags_text(), expect_pass,
                      expect_fail_a, expect_fail_b));
    end

    // Hold the results
    changed = 1'b0;
    repeat (hold_cycles) begin
      cycles(1);
      if (done !== 1'b1 || pass !== expect_pass || fail_a !== expect_fail_a || fail_b !== expect_fail_b)
        changed = 1'b1;
    end
    check(!changed, $sformatf("results changed while held for %0d cycles", hold_cycles));
  endtask

  // Keep the shortest and longest of each phase
  string phase_names[8] = '{"first_closed", "pulse", "settling", "open", "closed", "level_wait", "level_pulse",
                            "level_settle"};
  int phase_counts[8];
  int phase_least[8];
  int phase_most[8];

  task automatic measure(input int phase, input int length);
    if (phase_counts[phase] == 0 || length < phase_least[phase]) phase_least[phase] = length;
    if (phase_counts[phase] == 0 || length > phase_most[phase]) phase_most[phase] = length;
    phase_counts[phase]++;
  endtask

  // Name a cell on SEL_REQ, the setup time ahead of CAL_REQ
  task automatic name_cell(input logic [1:0] request);
    sel_req = request;
    cycles(SETUP_CYCLES);
  endtask

  // Run one recalibration pass from a CAL_REQ edge and check it
  // The offset is set with the follower settled on it. The first decision is
  // 32 cycles closed and 64 open. Each later one is closed for one cycle, a
  // pulse on the named cell and 27 cycles of settling, then open for 64. A
  // pass that ends on a change must stop within one pulse step past zero, and
  // one that starts with the sign the named cell can't correct must end at
  // the first decision. A disturbed pass has SEL_REQ name the other cell from
  // the cycle CAL_REQ rises until CAL falls. A pass that runs two decisions
  // past its end is aborted by TEST_EN, so a wrong sequencer at 50,000 cycles
  // a pulse fails in minutes instead of running 255 pulses a case.
  int cal_cycles;

  task automatic run_cal(input real start_offset, input logic [1:0] request, input int disturb,
                         input int expect_pulses, input bit expect_fail, input bit hold_request,
                         input int hold_cycles);
    bit named_b, corrects, seen, ended, open_last, in_pulse, pulsed, changed;
    int cycle, rise, phase_start, pulse_start, pulse_end, decisions, expect_cycles, limit;
    int pulses_a, pulses_b, wrong_closed, wrong_open, wrong_pulses, wrong_settling, misplaced, missing;
    real final_offset;

    named_b = request == 2'b10;
    corrects = named_b ? start_offset > 0.0 : start_offset < 0.0;
    check(corrects || expect_pulses == 0, "case expects pulses from a cell that can't correct its offset");
    name_cell(request);
    follower.set_offset(start_offset);
    cycle = 0;
    rise = 0;
    seen = 1'b0;
    ended = 1'b0;
    open_last = 1'b0;
    in_pulse = 1'b0;
    pulsed = 1'b0;
    phase_start = 0;
    pulse_start = 0;
    pulse_end = 0;
    decisions = 0;
    pulses_a = 0;
    pulses_b = 0;
    wrong_closed = 0;
    wrong_open = 0;
    wrong_pulses = 0;
    wrong_settling = 0;
    misplaced = 0;
    missing = 0;

    // Raise CAL_REQ and follow the pass cycle by cycle
    expect_cycles = FIRST_DECISION_CYCLES + DECISION_CYCLES * expect_pulses;
    limit = CAL_LATENCY_CYCLES + expect_cycles + OVERRUN_DECISIONS * DECISION_CYCLES;
    cal_req = 1'b1;
    if (disturb == REQUEST_MOVES) sel_req = named_b ? 2'b00 : 2'b10;
    while (!ended && cycle < limit) begin
      cycles(1);
      cycle++;
      if (cycle == 5 && !hold_request) cal_req = 1'b0;

      if (!seen) begin
        if (cal === 1'b1) begin
          seen = 1'b1;
          rise = cycle;
          phase_start = cycle;
          check(cycle <= CAL_LATENCY_CYCLES, $sformatf("CAL rose %0d cycles after CAL_REQ", cycle));
          check(cal_done === 1'b0 && cal_fail === 1'b0,
                $sformatf("CAL_DONE %b CAL_FAIL %b as CAL rose", cal_done, cal_fail));
        end
      end else begin

        // Time the pulses against OPEN
        if ((tun_a === 1'b1 || tun_b === 1'b1) && !in_pulse) begin
          in_pulse = 1'b1;
          pulsed = 1'b1;
          pulse_start = cycle;
          if (tun_a === 1'b1) pulses_a++;
          else pulses_b++;
          if (decisions == 0 || open !== 1'b0 || cycle != phase_start + 1) misplaced++;
        end else if (tun_a !== 1'b1 && tun_b !== 1'b1 && in_pulse) begin
          in_pulse = 1'b0;
          pulse_end = cycle;
          measure(PULSE_PHASE, cycle - pulse_start);
          if (cycle - pulse_start != PULSE_CYCLES) wrong_pulses++;
        end

        // Time the closed phase, the settling after its pulse, and the open phase
        if (open !== open_last) begin
          if (open === 1'b1) begin
            if (decisions == 0) begin
              measure(FIRST_CLOSED_PHASE, cycle - phase_start);
              if (cycle - phase_start != FIRST_CLOSED_CYCLES) wrong_closed++;
            end else begin
              measure(CLOSED_PHASE, cycle - phase_start);
              if (cycle - phase_start != CLOSED_CYCLES) wrong_closed++;
              if (!pulsed) begin
                missing++;
              end else if (in_pulse) begin
                wrong_settling++;
              end else begin
                measure(SETTLING_PHASE, cycle - pulse_end);
                if (cycle - pulse_end != SETTLE_CYCLES) wrong_settling++;
              end
            end
          end else begin
            measure(OPEN_PHASE, cycle - phase_start);
            if (cycle - phase_start != OPEN_CYCLES) wrong_open++;
            decisions++;
            pulsed = 1'b0;
          end
          phase_start = cycle;
          open_last = open;
        end

        if (cal !== 1'b1) ended = 1'b1;
      end
    end
    cal_cycles = cycle - rise;
    final_offset = follower.offset;
    sel_req = request;
    if (!ended) begin
      test_en = 1'b1;
      cycles(4);
      test_en = 1'b0;
    end
    $display("  cell %s named, %0d pulses on cell a, %0d on cell b, %0d decisions in %0d cycles, offset %.1f to %.1f uV",
             named_b ? "b" : "a", pulses_a, pulses_b, decisions, cal_cycles, start_offset * 1.0e6,
             final_offset * 1.0e6);

    // Check the timing and the outcome
    check(seen, "CAL never rose");
    check(ended, $sformatf("CAL still high %0d cycles after CAL_REQ, then aborted", limit));
    check(wrong_closed == 0, $sformatf("%0d closed phases not %0d cycles long, or %0d for the first", wrong_closed,
                                       CLOSED_CYCLES, FIRST_CLOSED_CYCLES));
    check(wrong_open == 0, $sformatf("%0d open phases not %0d cycles long", wrong_open, OPEN_CYCLES));
    check(wrong_pulses == 0, $sformatf("%0d pulses not %0d cycles long", wrong_pulses, PULSE_CYCLES));
    check(wrong_settling == 0, $sformatf("%0d pulses not followed by %0d closed cycles", wrong_settling,
                                         SETTLE_CYCLES));
    check(misplaced == 0, $sformatf("%0d pulses not one cycle after the edge that closed the follower", misplaced));
    check(missing == 0, $sformatf("%0d closed phases after a decision without a pulse", missing));
    check((named_b ? pulses_b : pulses_a) == expect_pulses && (named_b ? pulses_a : pulses_b) == 0,
          $sformatf("cell a %0d and cell b %0d pulses, expected %0d on cell %s", pulses_a, pulses_b,
                    expect_pulses, named_b ? "b" : "a"));
    check(decisions == expect_pulses + 1, $sformatf("%0d decisions, expected %0d", decisions, expect_pulses + 1));
    check(cal_cycles == expect_cycles, $sformatf("CAL high for %0d cycles, expected %0d", cal_cycles, expect_cycles));
    check(open === 1'b0 && tun_a === 1'b0 && tun_b === 1'b0, "OPEN or a pulse high after CAL fell");
    check(cal_done === !expect_fail && cal_fail === expect_fail,
          $sformatf("CAL_DONE %b CAL_FAIL %b, expected %b %b", cal_done, cal_fail, !expect_fail, expect_fail));
    if (!corrects)
      check(final_offset == start_offset, $sformatf("offset moved to %.1f uV", final_offset * 1.0e6));
    else if (!expect_fail)
      check(named_b ? (final_offset < 0.0 && final_offset > -PULSE_STEP_V)
                    : (final_offset > 0.0 && final_offset < PULSE_STEP_V),
            $sformatf("offset left at %.1f uV", final_offset * 1.0e6));

    // Hold the results, with no second pass
    changed = 1'b0;
    repeat (hold_cycles) begin
      cycles(1);
      if (cal !== 1'b0 || cal_done !== !expect_fail || cal_fail !== expect_fail) changed = 1'b1;
    end
    check(!changed, $sformatf("CAL or its flags changed while held for %0d cycles", hold_cycles));
    cal_req = 1'b0;
    cycles(5);
  endtask

  // Wait and check that no recalibration pass starts or clears its flags
  task automatic expect_no_cal(input int count, input string what);
    bit started, flags_moved;
    logic done_before, fail_before;
    started = 1'b0;
    flags_moved = 1'b0;
    done_before = cal_done;
    fail_before = cal_fail;
    repeat (count) begin
      cycles(1);
      if (cal !== 1'b0) started = 1'b1;
      if (cal_done !== done_before || cal_fail !== fail_before) flags_moved = 1'b1;
    end
    check(!started, {"CAL rose ", what});
    check(!flags_moved, $sformatf("CAL_DONE %b to %b, CAL_FAIL %b to %b %s", done_before, cal_done, fail_before,
                                  cal_fail, what));
  endtask

  // Run into a pass for a number of cycles after CAL rises
  task automatic enter_cal(input real start_offset, input logic [1:0] request, input int count);
    name_cell(request);
    follower.set_offset(start_offset);
    cal_req = 1'b1;
    for (int cycle = 0; cycle < CAL_LATENCY_CYCLES && cal !== 1'b1; cycle++) cycles(1);
    check(cal === 1'b1, $sformatf("CAL low %0d cycles after CAL_REQ", CAL_LATENCY_CYCLES));
    cycles(count);
    check(cal === 1'b1, $sformatf("CAL low %0d cycles into a pass", count));
  endtask

  // Wait and check that no pass is running or finishing
  task automatic expect_idle(input int count, input string what);
    bit flagged;
    flagged = 1'b0;
    repeat (count) begin
      cycles(1);
      if (!flags_clear()) flagged = 1'b1;
    end
    check(!flagged, {"flags raised ", what});
    check(sel_a === 1'b1 && sel_b === 1'b0, $sformatf("cell a not selected alone %s (sel_a %b sel_b %b)",
                                                      what, sel_a, sel_b));
  endtask

  // Give START a short pulse
  task automatic pulse_start;
    start = 1'b1;
    cycles(5);
    start = 1'b0;
  endtask

  // Count the pulses that the model needs to lift a cell past VTH_LO
  // None if it starts above VTH_LO or below VTH_HI, and at most 255.
  function automatic int model_pulses(input real level);
    int count;
    count = 0;
    if (level < vth_hi) return 0;
    while (count < MAX_PULSES && level + count * analog.pulse_step_v <= vth_lo) count++;
    return count;
  endfunction

  function automatic bit model_passes(input real level);
    return level + model_pulses(level) * analog.pulse_step_v > vth_lo;
  endfunction

  function automatic bit selected_alone(input int which_cell);
    return which_cell == CELL_B ? (sel_b === 1'b1 && sel_a === 1'b0) : (sel_a === 1'b1 && sel_b === 1'b0);
  endfunction

  // Run one level restore from an LVL_REQ edge and check it
  // A decision shows as the edge that starts a pulse or raises DONE, and the
  // acceptance as DONE falling, so a restore whose acceptance is timed starts
  // with DONE high. SEL_REQ asks for the cell READ_CYCLES before LVL_REQ, or
  // moves on LVL_REQ's cycle, one cycle before it or one cycle after it, or
  // moves from 01 to 10 through 11 in the two cycles after it. A
  // disturbed restore gets START and CAL_REQ edges in its wait and in its
  // first settling, SEL_REQ asks for the other cell from the middle of its
  // wait to its end, or VTH_HI moves above the cell after the first decision.
  // A restore that runs two pulses past its expected end is aborted by TEST_EN.
  int restore_cycles;

  task automatic run_restore(input int which_cell, input int disturb, input int expect_pulses, input bit expect_pass,
                             input bit hold_request, input int hold_cycles);
    logic [1:0] request, other;
    bit race, done_before, done_low, other_fail, accepted, done_seen, in_pulse, tun_before, early_flags, changed;
    int cycle, accept_cycle, pulse_start, pulse_end, decisions, limit, latency;
    int pulses_a, pulses_b, wrong_waits, wrong_pulses, wrong_settling, late_pulses, wrong_selects, cal_rises;
    real start_level, final_level;

    request = which_cell == CELL_B ? 2'b10 : 2'b00;
    other = which_cell == CELL_B ? 2'b00 : 2'b10;
    race = disturb == WITH_REQUEST || disturb == AFTER_REQUEST || disturb == BEFORE_REQUEST ||
           disturb == SKEWED_REQUEST;
    if (disturb == SKEWED_REQUEST) sel_req = 2'b01;
    else sel_req = race ? other : request;
    cycles(READ_CYCLES);
    start_level = cell_level(which_cell);
    check(model_pulses(start_level) == expect_pulses && model_passes(start_level) == expect_pass,
          $sformatf("case expects %0d pulses and PASS %b, the model gives %0d and %b", expect_pulses, expect_pass,
                    model_pulses(start_level), model_passes(start_level)));
    done_before = done === 1'b1;
    done_low = !done_before;
    other_fail = which_cell == CELL_B ? fail_a : fail_b;
    cycle = 0;
    accept_cycle = 0;
    accepted = 1'b0;
    done_seen = 1'b0;
    in_pulse = 1'b0;
    tun_before = 1'b0;
    early_flags = 1'b0;
    pulse_start = 0;
    pulse_end = 0;
    decisions = 0;
    pulses_a = 0;
    pulses_b = 0;
    wrong_waits = 0;
    wrong_pulses = 0;
    wrong_settling = 0;
    late_pulses = 0;
    wrong_selects = 0;
    cal_rises = 0;

    // Raise LVL_REQ and follow the restore cycle by cycle
    latency = LEVEL_LATENCY_CYCLES + (race ? RACE_CYCLES : 0) + (disturb == SKEWED_REQUEST ? 1 : 0);
    limit = latency + SETTLE_A_CYCLES + LEVEL_CYCLES * (expect_pulses + OVERRUN_DECISIONS);
    restoring = 1'b1;
    if (disturb == AFTER_REQUEST) begin
      sel_req = request;
      cycles(1);
    end
    lvl_req = 1'b1;
    if (disturb == WITH_REQUEST) sel_req = request;
    while (!done_seen && cycle < limit) begin
      cycles(1);
      cycle++;
      if (cycle == 1 && disturb == BEFORE_REQUEST) sel_req = request;
      if (cycle == 1 && disturb == SKEWED_REQUEST) sel_req[1] = 1'b1;
      if (cycle == 2 && disturb == SKEWED_REQUEST) sel_req[0] = 1'b0;
      if (cycle == 5 && !hold_request) lvl_req = 1'b0;
      if (disturb == REQUEST_EDGES) begin
        if (cycle == SETTLE_A_CYCLES / 2 || cycle == latency + SETTLE_A_CYCLES + PULSE_CYCLES + SETTLE_B_CYCLES / 2)
        begin
          start = 1'b1;
          cal_req = 1'b1;
        end
        if (cycle == SETTLE_A_CYCLES / 2 + 5 ||
            cycle == latency + SETTLE_A_CYCLES + PULSE_CYCLES + SETTLE_B_CYCLES / 2 + 5) begin
          start = 1'b0;
          cal_req = 1'b0;
        end
      end
      if (disturb == REQUEST_MOVES && cycle == SETTLE_A_CYCLES / 2) sel_req = other;
      if (disturb == BOUND_MOVES && cycle == latency + SETTLE_A_CYCLES + 1) vth_hi = vth_lo + 0.1;
      if (cal !== 1'b0) cal_rises++;

      // Take DONE falling as the acceptance
      if (done !== 1'b1 && !done_low) begin
        done_low = 1'b1;
        accepted = 1'b1;
        accept_cycle = cycle;
        check(cycle <= latency, $sformatf("DONE fell %0d cycles after LVL_REQ, expected %0d at most", cycle, latency));
        check(pass === 1'b0 && (which_cell == CELL_B ? fail_b : fail_a) === 1'b0 &&
              (which_cell == CELL_B ? fail_a : fail_b) === other_fail,
              {"flags at the acceptance, ", flags_text()});
      end
      if ((accepted || decisions > 0) && !selected_alone(which_cell)) wrong_selects++;

      // Time the wait, the pulses and the settling between decisions
      if ((tun_a === 1'b1 || tun_b === 1'b1) && !in_pulse || done_low && done === 1'b1) begin
        if (decisions == 0) begin
          if (accepted) begin
            measure(LEVEL_WAIT_PHASE, cycle - accept_cycle);
            if (cycle - accept_cycle != SETTLE_A_CYCLES) wrong_waits++;
          end
        end else if (in_pulse) begin
          wrong_settling++;
        end else begin
          measure(LEVEL_SETTLE_PHASE, cycle - pulse_end);
          if (cycle - pulse_end != SETTLE_B_CYCLES) wrong_settling++;
        end
        if (tun_before) late_pulses++;
        decisions++;
      end
      if ((tun_a === 1'b1 || tun_b === 1'b1) && !in_pulse) begin
        in_pulse = 1'b1;
        pulse_start = cycle;
        if (tun_a === 1'b1) pulses_a++;
        if (tun_b === 1'b1) pulses_b++;
      end else if (tun_a !== 1'b1 && tun_b !== 1'b1 && in_pulse) begin
        in_pulse = 1'b0;
        pulse_end = cycle;
        measure(LEVEL_PULSE_PHASE, cycle - pulse_start);
        if (cycle - pulse_start != PULSE_CYCLES) wrong_pulses++;
      end
      tun_before = tun_a === 1'b1 || tun_b === 1'b1;

      if (done_low && done === 1'b1) done_seen = 1'b1;
      else if (done_low && (pass !== 1'b0 || (which_cell == CELL_B ? fail_b : fail_a) !== 1'b0)) early_flags = 1'b1;
    end
    restore_cycles = cycle - accept_cycle;
    final_level = cell_level(which_cell);
    if (disturb == REQUEST_MOVES) sel_req = request;
    if (!done_seen) begin
      test_en = 1'b0;
      cycles(4);
      test_en = 1'b1;
      cycles(4);
    end
    $display("  cell %s, %0d pulses on cell a, %0d on cell b, %0d decisions, %0d cycles from acceptance, %.4f to %.4f V against %.4f V",
             which_cell == CELL_B ? "b" : "a", pulses_a, pulses_b, decisions, restore_cycles, start_level, final_level,
             vth_lo);

    // Check the timing and the outcome
    check(done_seen, $sformatf("no DONE within %0d cycles of LVL_REQ, then aborted", limit));
    check(!done_before || accepted, "DONE never fell");
    check(wrong_selects == 0, $sformatf("cell %s not selected alone for %0d cycles of the restore",
                                        which_cell == CELL_B ? "b" : "a", wrong_selects));
    check(wrong_waits == 0, $sformatf("first decision not %0d cycles after the acceptance", SETTLE_A_CYCLES));
    check(wrong_pulses == 0, $sformatf("%0d pulses not %0d cycles long", wrong_pulses, PULSE_CYCLES));
    check(wrong_settling == 0, $sformatf("%0d pulses not followed by %0d cycles of settling", wrong_settling,
                                         SETTLE_B_CYCLES));
    check(late_pulses == 0, $sformatf("a pulse high at %0d decisions", late_pulses));
    check((which_cell == CELL_B ? pulses_b : pulses_a) == expect_pulses && (which_cell == CELL_B ? pulses_a : pulses_b) == 0,
          $sformatf("cell a %0d and cell b %0d pulses, expected %0d on cell %s", pulses_a, pulses_b, expect_pulses,
                    which_cell == CELL_B ? "b" : "a"));
    check(decisions == expect_pulses + 1, $sformatf("%0d decisions, expected %0d", decisions, expect_pulses + 1));
    if (accepted)
      check(restore_cycles == SETTLE_A_CYCLES + LEVEL_CYCLES * expect_pulses,
            $sformatf("DONE %0d cycles after the acceptance, expected %0d", restore_cycles,
                      SETTLE_A_CYCLES + LEVEL_CYCLES * expect_pulses));
    check(!early_flags, "a result flag rose before DONE");
    check(cal_rises == 0, "CAL rose during a restore");
    check(pass === expect_pass && (which_cell == CELL_B ? fail_b : fail_a) === !expect_pass &&
          (which_cell == CELL_B ? fail_a : fail_b) === other_fail,
          $sformatf("%s, expected PASS %b and the other cell's flag %b", flags_text(), expect_pass, other_fail));
    if (expect_pass && expect_pulses > 0)
      check(final_level > vth_lo && final_level < vth_lo + analog.pulse_step_v,
            $sformatf("cell left at %.4f V, expected within one step above %.4f V", final_level, vth_lo));

    // Hold the results, with no second restore
    changed = 1'b0;
    repeat (hold_cycles) begin
      cycles(1);
      if (done !== 1'b1 || pass !== expect_pass || tun_a !== 1'b0 || tun_b !== 1'b0) changed = 1'b1;
    end
    check(!changed, $sformatf("results or pulses changed while held for %0d cycles", hold_cycles));
    restoring = 1'b0;
    lvl_req = 1'b0;
    cycles(5);
  endtask

  // Run into a restore up to the middle of its first pulse, or its first settling
  task automatic enter_restore(input int which_cell, input bit settling);
    int cycle;
    sel_req = which_cell == CELL_B ? 2'b10 : 2'b00;
    cycles(READ_CYCLES);
    restoring = 1'b1;
    lvl_req = 1'b1;
    cycle = 0;
    while (tun_a !== 1'b1 && tun_b !== 1'b1 && cycle < LEVEL_LATENCY_CYCLES + SETTLE_A_CYCLES + 2) begin
      cycles(1);
      cycle++;
    end
    check(which_cell == CELL_B ? tun_b === 1'b1 : tun_a === 1'b1, $sformatf("no pulse on cell %s %0d cycles after LVL_REQ",
                                                                    which_cell == CELL_B ? "b" : "a", cycle));
    cycles(settling ? PULSE_CYCLES + SETTLE_B_CYCLES / 2 : PULSE_CYCLES / 2);
    check(settling ? tun_a === 1'b0 && tun_b === 1'b0 : (which_cell == CELL_B ? tun_b === 1'b1 : tun_a === 1'b1),
          $sformatf("TUN_A %b TUN_B %b before the abort", tun_a, tun_b));
  endtask

  // Wait and check that no pulse comes and no result rises
  task automatic expect_no_restore(input int count, input string what);
    bit pulsed, flagged;
    pulsed = 1'b0;
    flagged = 1'b0;
    repeat (count) begin
      cycles(1);
      if (tun_a !== 1'b0 || tun_b !== 1'b0) pulsed = 1'b1;
      if (!flags_clear()) flagged = 1'b1;
    end
    check(!pulsed, {"a pulse ", what});
    check(!flagged, {"flags raised ", what});
  endtask

  logic [1:0] codes[7] = '{2'b00, 2'b10, 2'b01, 2'b10, 2'b11, 2'b10, 2'b00};
  bit b_seen;
  int abort_cycles[2] = '{FIRST_DECISION_CYCLES + CLOSED_CYCLES + 20, FIRST_DECISION_CYCLES + 1 + PULSE_CYCLES / 2};
  int reset_cycles[2] = '{FIRST_DECISION_CYCLES + 1 + PULSE_CYCLES / 2,
                          FIRST_DECISION_CYCLES + DECISION_CYCLES + CLOSED_CYCLES + 18};

  initial begin
    $timeformat(-9, 0, " ns", 0);
    if (ALL_CASES)
      $display("pulse setting %0d cycles, dwells %0d and %0d cycles, all cases", PULSE_CYCLES, SETTLE_A_CYCLES,
               SETTLE_B_CYCLES);
    else
      $display("pulse setting %0d cycles, dwells %0d and %0d cycles, short list", PULSE_CYCLES, SETTLE_A_CYCLES,
               SETTLE_B_CYCLES);

    // Power up and release reset
    begin_case("power-up and reset release");
    setup(0.9, 0.9, 0.8, 1.0, 2'b00);
    cycles(4);
    rst_n = 1'b1;
    cycles(4);
    check(flags_clear(), {"after reset release, ", flags_text()});
    test_en = 1'b1;
    cycles(10);
    check(sel_a === 1'b1 && sel_b === 1'b0, "cell a not selected by default");
    check(flags_clear(), {"after TEST_EN rose, ", flags_text()});
    end_case;

    // Run the test passes at the first setting only, since no pulse bears on them
    if (ALL_CASES) begin
      begin_case("both cells in window");
      setup(0.86, 0.94, 0.80, 1.00, 2'b00);
      run_pass(QUIET, 1'b0, 20);
      $display("  pass took %0d cycles from START to DONE", pass_cycles);
      end_case;

      begin_case("cells at both ends of the readback range, wide window");
      setup(0.30, 1.50, 0.25, 1.55, 2'b00);
      run_pass(QUIET, 1'b0, 20);
      setup(1.50, 0.30, 0.25, 1.55, 2'b00);
      run_pass(QUIET, 1'b0, 20);
      end_case;

      begin_case("cell a above window");
      setup(1.10, 0.90, 0.85, 0.95, 2'b00);
      run_pass(QUIET, 1'b0, 20);
      end_case;

      begin_case("cell a below window");
      setup(0.70, 0.90, 0.85, 0.95, 2'b00);
      run_pass(QUIET, 1'b0, 20);
      end_case;

      begin_case("cell b above window");
      setup(0.90, 1.10, 0.85, 0.95, 2'b00);
      run_pass(QUIET, 1'b0, 20);
      end_case;

      // Start from cell b selected, so cell a must settle from 1.5 V first
      begin_case("cell b below window, idle on cell b");
      setup(0.90, 0.70, 0.85, 0.95, 2'b10);
      cycles(100);
      run_pass(QUIET, 1'b0, 20);
      setup(0.90, 0.70, 0.85, 0.95, 2'b00);
      cycles(20);
      end_case;

      begin_case("crossed window fails both cells");
      setup(0.95, 0.95, 1.00, 0.90, 2'b00);
      run_pass(QUIET, 1'b0, 20);
      setup(0.80, 1.10, 1.00, 0.90, 2'b00);
      run_pass(QUIET, 1'b0, 20);
      end_case;

      begin_case("START held high runs one pass");
      setup(0.90, 0.90, 0.85, 0.95, 2'b00);
      run_pass(QUIET, 1'b1, 400);
      check(sel_a === 1'b1 && sel_b === 1'b0, "cell a not selected after the pass");
      start = 1'b0;
      cycles(10);
      end_case;

      begin_case("START edges during a pass are ignored");
      setup(0.90, 1.10, 0.85, 0.95, 2'b00);
      run_pass(START_EDGES, 1'b0, 400);
      end_case;

      begin_case("SEL_REQ moves during a pass are ignored");
      setup(0.90, 0.90, 0.85, 0.95, 2'b00);
      run_pass(REQUEST_MOVES, 1'b0, 20);
      end_case;

      // The second START follows DONE by one cycle
      begin_case("passes back to back with different verdicts");
      setup(0.90, 0.90, 0.85, 0.95, 2'b00);
      run_pass(QUIET, 1'b0, 1);
      fg_b = 1.10;
      run_pass(QUIET, 1'b0, 1);
      fg_b = 0.90;
      fg_a = 0.70;
      run_pass(QUIET, 1'b0, 1);
      fg_a = 0.90;
      run_pass(QUIET, 1'b0, 20);
      end_case;

      // TEST_EN low from cycle 40 to 120 of a pass, the failing case of the review
      begin_case("TEST_EN dropped during a pass");
      setup(0.90, 0.90, 0.85, 0.95, 2'b00);
      start = 1'b1;
      cycles(5);
      start = 1'b0;
      cycles(35);
      test_en = 1'b0;
      cycles(4);
      check(flags_clear(), {"with TEST_EN low, ", flags_text()});
      cycles(76);
      test_en = 1'b1;
      expect_idle(300, "after TEST_EN returned");
      run_pass(QUIET, 1'b0, 20);

      // Clear held results
      fg_b = 1.10;
      run_pass(QUIET, 1'b0, 20);
      test_en = 1'b0;
      cycles(10);
      test_en = 1'b1;
      cycles(5);
      check(flags_clear(), {"results not cleared by TEST_EN low, ", flags_text()});

      // Drop a START edge made while TEST_EN is low
      test_en = 1'b0;
      cycles(10);
      pulse_start();
      cycles(10);
      test_en = 1'b1;
      expect_idle(250, "after a START edge with TEST_EN low");
      fg_b = 0.90;
      end_case;

      begin_case("reset during a pass");
      setup(0.90, 0.90, 0.85, 0.95, 2'b00);
      for (int round = 0; round < 2; round++) begin
        start = 1'b1;
        cycles(5);
        start = 1'b0;
        cycles((round == 0 ? RESET_A_CYCLE : RESET_B_CYCLE) - 5);
        rst_n = 1'b0;
        cycles(1);
        check(flags_clear(), {"during reset, ", flags_text()});
        check(sel_a === 1'b1 && sel_b === 1'b0, "cell a not selected during reset");
        cycles(4);
        rst_n = 1'b1;
        expect_idle(300, round == 0 ? "after a reset while cell a settled" : "after a reset while cell b settled");
      end

      // Clear held results
      fg_a = 1.10;
      run_pass(QUIET, 1'b0, 20);
      rst_n = 1'b0;
      cycles(3);
      rst_n = 1'b1;
      cycles(8);
      check(flags_clear(), {"results not cleared by reset, ", flags_text()});
      fg_a = 0.90;
      run_pass(QUIET, 1'b0, 20);
      end_case;

      // Cells far apart, so RB_OUT shows which one is read
      begin_case("SEL_REQ codes while idle");
      setup(0.50, 1.20, 0.85, 0.95, 2'b00);
      cycles(20);
      foreach (codes[i]) begin
        sel_req = codes[i];
        cycles(8);
        check(sel_a === (codes[i] != 2'b10) && sel_b === (codes[i] == 2'b10),
              $sformatf("SEL_REQ %b gives sel_a %b sel_b %b", codes[i], sel_a, sel_b));
        cycles(100);
        check(codes[i] == 2'b10 ? (rb_out > fg_b - 0.005 && rb_out < fg_b + 0.005)
                                : (rb_out > fg_a - 0.005 && rb_out < fg_a + 0.005),
              $sformatf("SEL_REQ %b leaves RB_OUT at %.4f V", codes[i], rb_out));
      end
      end_case;

      // One bit changes 30 ns before a clock edge and the other 10 ns after it,
      // so the synchroniser sees 10 for one cycle.
      begin_case("SEL_REQ 00 to 11 and back with skewed bits");
      setup(0.50, 1.20, 0.85, 0.95, 2'b00);
      cycles(20);
      b_seen = 1'b0;
      #60 sel_req[1] = 1'b1;
      #40 sel_req[0] = 1'b1;
      repeat (20) begin
        cycles(1);
        if (sel_b !== 1'b0) b_seen = 1'b1;
      end
      #60 sel_req[0] = 1'b0;
      #40 sel_req[1] = 1'b0;
      repeat (20) begin
        cycles(1);
        if (sel_b !== 1'b0) b_seen = 1'b1;
      end
      check(!b_seen, "cell b selected during a move between 00 and 11");
      end_case;
    end

    // A crossed window fails both cells first, so DONE is high for the first
    // restore and FAIL_B shows that a restore of cell a leaves it alone.
    // Each step is 1.4 mV, and the cells start half a step off a crossing.
    begin_case("restore of cell a");
    setup(0.8979, 1.20, 0.90, 0.74, 2'b00);
    run_pass(QUIET, 1'b0, 1);
    run_restore(CELL_A, QUIET, 2, 1'b1, 1'b0, 20);
    end_case;

    begin_case("restore of cell b");
    aim(1.20, 0.8993, 0.90);
    run_restore(CELL_B, QUIET, 1, 1'b1, 1'b0, 20);
    end_case;

    begin_case("restore of a cell already above its target");
    aim(0.905, 1.20, 0.90);
    run_restore(CELL_A, QUIET, 0, 1'b1, 1'b0, 20);
    aim(0.60, 0.9007, 0.90);
    run_restore(CELL_B, QUIET, 0, 1'b1, 1'b0, 20);
    end_case;

    begin_case("first decision below the plausibility bound");
    aim(0.70, 1.20, 0.90);
    run_restore(CELL_A, QUIET, 0, 1'b0, 1'b0, 20);
    aim(1.20, 0.7399, 0.90);
    run_restore(CELL_B, QUIET, 0, 1'b0, 1'b0, 20);
    end_case;

    if (ALL_CASES) begin
      // VTH_HI rises above the cell after the first decision, which must not end the restore
      begin_case("plausibility bound at the first decision only");
      aim(0.8965, 1.20, 0.90);
      run_restore(CELL_A, BOUND_MOVES, 3, 1'b1, 1'b0, 20);
      end_case;

      // A step of 0.5 mV, so 255 pulses stay within the bound
      begin_case("restore reaches its target on the 255th pulse");
      analog.pulse_step_v = 0.5e-3;
      aim(1.20, 0.77275, 0.90);
      run_restore(CELL_B, QUIET, 255, 1'b1, 1'b0, 20);
      end_case;

      begin_case("restore fails after 255 pulses");
      aim(0.77225, 1.20, 0.90);
      run_restore(CELL_A, QUIET, 255, 1'b0, 1'b0, 20);
      analog.pulse_step_v = 1.4e-3;
      end_case;

      // The cell that SEL_REQ left already sits above the target, so
      // restoring it would end at once with no pulse.
      begin_case("LVL_REQ with a SEL_REQ change restores the new cell");
      aim(1.00, 0.8979, 0.90);
      run_restore(CELL_B, WITH_REQUEST, 2, 1'b1, 1'b0, 20);
      aim(0.8979, 1.00, 0.90);
      run_restore(CELL_A, WITH_REQUEST, 2, 1'b1, 1'b0, 20);
      end_case;

      begin_case("LVL_REQ one cycle after a SEL_REQ change restores the new cell");
      aim(1.00, 0.8979, 0.90);
      run_restore(CELL_B, AFTER_REQUEST, 2, 1'b1, 1'b0, 20);
      aim(0.8979, 1.00, 0.90);
      run_restore(CELL_A, AFTER_REQUEST, 2, 1'b1, 1'b0, 20);
      end_case;

      // The skewed move shows 11, a code for cell a, on the first cycle that
      // could accept the restore
      begin_case("SEL_REQ change one cycle after LVL_REQ restores the new cell");
      aim(1.00, 0.8979, 0.90);
      run_restore(CELL_B, BEFORE_REQUEST, 2, 1'b1, 1'b0, 20);
      aim(0.8979, 1.00, 0.90);
      run_restore(CELL_A, BEFORE_REQUEST, 2, 1'b1, 1'b0, 20);
      aim(1.00, 0.8979, 0.90);
      run_restore(CELL_B, SKEWED_REQUEST, 2, 1'b1, 1'b0, 20);
      end_case;

      begin_case("START and CAL_REQ during a restore are ignored");
      aim(0.8965, 1.20, 0.90);
      run_restore(CELL_A, REQUEST_EDGES, 3, 1'b1, 1'b0, 400);
      end_case;

      begin_case("SEL_REQ changes during a restore are ignored");
      aim(0.8965, 1.00, 0.90);
      run_restore(CELL_A, REQUEST_MOVES, 3, 1'b1, 1'b0, 20);
      aim(1.00, 0.8965, 0.90);
      run_restore(CELL_B, REQUEST_MOVES, 3, 1'b1, 1'b0, 20);
      end_case;

      begin_case("LVL_REQ held high runs one restore");
      aim(1.20, 0.8979, 0.90);
      run_restore(CELL_B, QUIET, 2, 1'b1, 1'b1, 400);
      end_case;

      begin_case("LVL_REQ out of test mode or during a test pass starts nothing");
      test_en = 1'b0;
      cycles(10);
      lvl_req = 1'b1;
      cycles(5);
      lvl_req = 1'b0;
      cycles(10);
      test_en = 1'b1;
      sel_req = 2'b00;
      expect_no_restore(SETTLE_A_CYCLES + 20, "after an LVL_REQ edge with TEST_EN low");
      setup(0.90, 0.90, 0.85, 0.95, 2'b00);
      run_pass(LEVEL_EDGES, 1'b0, 400);
      end_case;
    end

    // TUN must fall with TEST_EN, before the synchroniser, and the cut pulse
    // must not resume when TEST_EN returns
    begin_case("TEST_EN falls in the middle of a restore pulse");
    for (int round = 0; round < 2; round++) begin
      if (ALL_CASES || round == 0) begin
        aim(0.8965, 1.20, 0.90);
        enter_restore(CELL_A, round == 1);
        #30 test_en = 1'b0;
        #5 check(tun_a === 1'b0 && tun_b === 1'b0, "a pulse still high 5 ns after TEST_EN fell");
        lvl_req = 1'b0;
        cycles(4);
        check(flags_clear(), {"with TEST_EN low, ", flags_text()});
        if (round == 0)
          check(analog.rise_a > 0.3 * analog.pulse_step_v && analog.rise_a < 0.7 * analog.pulse_step_v,
                $sformatf("cell a rose %.3f mV in half a pulse", analog.rise_a * 1.0e3));
        expect_no_restore(20, "with TEST_EN low after a restore");
        test_en = 1'b1;
        expect_no_restore(LEVEL_LATENCY_CYCLES + SETTLE_A_CYCLES + 20, "after TEST_EN returned");
        restoring = 1'b0;
      end
    end
    end_case;

    // In the middle of the first pulse on cell a, and in the settling after
    // the first pulse on cell b, with LVL_REQ held across the reset
    begin_case("reset during a restore");
    for (int round = 0; round < 2; round++) begin
      if (ALL_CASES || round == 0) begin
        aim(0.8965, 0.8965, 0.90);
        enter_restore(round == 0 ? CELL_A : CELL_B, round == 1);
        #30 rst_n = 1'b0;
        #5 check(tun_a === 1'b0 && tun_b === 1'b0 && flags_clear(),
                 {"a pulse or a flag high 5 ns into a reset, ", flags_text()});
        cycles(4);
        rst_n = 1'b1;
        expect_no_restore(LEVEL_LATENCY_CYCLES + SETTLE_A_CYCLES + 20, "after a reset under a held LVL_REQ");
        lvl_req = 1'b0;
        restoring = 1'b0;
        cycles(5);
      end
    end
    sel_req = 2'b00;
    cycles(10);
    end_case;

    // Offsets put the last decision 35 uV past the trip point for a positive
    // start and 24 uV past it for a negative one, so a sample taken before
    // about 45 open cycles, or after the follower closed, changes the count.
    if (ALL_CASES) begin
      begin_case("recalibration with TEST_EN low throughout, offset positive");
      test_en = 1'b0;
      cycles(10);
      run_cal(525.0e-6, 2'b10, QUIET, 8, 1'b0, 1'b0, 50);
      check(test_en === 1'b0 && flags_clear(), {"test flags with TEST_EN low, ", flags_text()});
      end_case;

      begin_case("recalibration, offset negative");
      run_cal(-440.0e-6, 2'b00, QUIET, 7, 1'b0, 1'b0, 50);
      end_case;
    end

    begin_case("recalibration from the first decision's sign, small offsets");
    test_en = 1'b0;
    cycles(10);
    run_cal(100.0e-6, 2'b10, QUIET, 2, 1'b0, 1'b0, 20);
    run_cal(-30.0e-6, 2'b11, QUIET, 1, 1'b0, 1'b0, 20);
    end_case;

    // A first decision of the other sign ends the pass at once
    begin_case("recalibration, the named cell can't correct the first decision's sign");
    run_cal(100.0e-6, 2'b01, QUIET, 0, 1'b0, 1'b0, 20);
    run_cal(-30.0e-6, 2'b10, QUIET, 0, 1'b0, 1'b0, 20);
    if (ALL_CASES) begin
      run_cal(17.885e-3, 2'b00, QUIET, 0, 1'b0, 1'b0, 20);
      run_cal(-440.0e-6, 2'b10, QUIET, 0, 1'b0, 1'b1, 50);
    end
    end_case;

    if (ALL_CASES) begin
      // 254 pulses leave 35 uV, so the 255th ends the first pass and is one too few for the second
      begin_case("recalibration ends on a change at the 255th pulse");
      run_cal(17.815e-3, 2'b10, QUIET, 255, 1'b0, 1'b0, 20);
      end_case;

      begin_case("recalibration fails after 255 pulses");
      run_cal(17.885e-3, 2'b10, QUIET, 255, 1'b1, 1'b0, 20);
      end_case;

      begin_case("CAL_REQ held high runs one pass");
      run_cal(-440.0e-6, 2'b01, QUIET, 7, 1'b0, 1'b1, 400);
      end_case;

      // SEL_REQ names the other cell from the cycle in which CAL_REQ rises
      begin_case("SEL_REQ moves after CAL_REQ rose are ignored");
      run_cal(525.0e-6, 2'b10, REQUEST_MOVES, 8, 1'b0, 1'b0, 20);
      run_cal(-440.0e-6, 2'b11, REQUEST_MOVES, 7, 1'b0, 1'b0, 20);
      run_cal(525.0e-6, 2'b00, REQUEST_MOVES, 0, 1'b0, 1'b0, 20);
      end_case;

      // SEL_REQ passes through 10 for one cycle and settles on 11 exactly the
      // setup time before CAL_REQ, so cell a must be named and the positive
      // offset end the pass with no pulse.
      begin_case("SEL_REQ 00 to 11 with skewed bits names cell a");
      sel_req = 2'b00;
      cycles(20);
      #60 sel_req[1] = 1'b1;
      #40 sel_req[0] = 1'b1;
      run_cal(525.0e-6, 2'b11, QUIET, 0, 1'b0, 1'b0, 20);
      end_case;

      begin_case("START during a recalibration pass is ignored");
      name_cell(2'b10);
      follower.set_offset(525.0e-6);
      cal_req = 1'b1;
      cycles(40);
      cal_req = 1'b0;
      for (int round = 0; round < 3; round++) begin
        cycles(150);
        pulse_start();
      end
      for (int cycle = 0; cycle < CAL_TIMEOUT_CYCLES && cal !== 1'b0; cycle++) cycles(1);
      cycles(2);
      check(cal_done === 1'b1 && cal_fail === 1'b0, $sformatf("CAL_DONE %b CAL_FAIL %b", cal_done, cal_fail));
      check(follower.offset < 0.0 && follower.offset > -PULSE_STEP_V,
            $sformatf("offset left at %.1f uV", follower.offset * 1.0e6));
      sel_req = 2'b00;
      test_en = 1'b1;
      expect_idle(250, "after START edges during a recalibration pass");
      check(cal_done === 1'b1, "CAL_DONE hidden in test mode");
      end_case;

      begin_case("CAL_REQ in test mode starts nothing");
      cal_req = 1'b1;
      expect_no_cal(5, "on a CAL_REQ edge in test mode");
      cal_req = 1'b0;
      expect_no_cal(50, "after a CAL_REQ edge in test mode");
      cal_req = 1'b1;
      expect_no_cal(20, "under a CAL_REQ raised in test mode");
      test_en = 1'b0;
      expect_no_cal(300, "when TEST_EN fell under a CAL_REQ raised in test mode");
      cal_req = 1'b0;
      cycles(5);
      run_cal(525.0e-6, 2'b10, QUIET, 8, 1'b0, 1'b0, 20);
      end_case;
    end

    // Once while OPEN is high after the first pulse, and once in the middle
    // of the first pulse with START rising with TEST_EN, which must not start
    // a test pass
    begin_case("TEST_EN aborts a pass, and CAL_FAIL stays when it falls");
    foreach (abort_cycles[i]) begin
      enter_cal(525.0e-6, 2'b10, abort_cycles[i]);
      sel_req = 2'b00;
      check(open === (i == 0) && (tun_b === (i == 1)), $sformatf("OPEN %b TUN_B %b before the abort", open, tun_b));
      #30 test_en = 1'b1;
      start = (i == 1);
      #5 check(cal === 1'b0 && open === 1'b0 && tun_a === 1'b0 && tun_b === 1'b0,
               "CAL, OPEN or a pulse still high 5 ns after TEST_EN rose");
      cal_req = 1'b0;
      cycles(4);
      check(cal_fail === 1'b1 && cal_done === 1'b0,
            $sformatf("CAL_DONE %b CAL_FAIL %b in test mode after an abort", cal_done, cal_fail));
      start = 1'b0;
      expect_idle(250, "after the abort");
      setup(0.90, 1.10, 0.85, 0.95, 2'b00);
      run_pass(QUIET, 1'b0, 20);
      check(cal_fail === 1'b1, "CAL_FAIL cleared by a test pass");
      test_en = 1'b0;
      expect_no_cal(300, "after TEST_EN fell");
      check(cal_fail === 1'b1 && cal_done === 1'b0,
            $sformatf("CAL_DONE %b CAL_FAIL %b after TEST_EN fell", cal_done, cal_fail));
    end
    if (ALL_CASES) run_cal(-440.0e-6, 2'b00, QUIET, 7, 1'b0, 1'b0, 20);
    else run_cal(100.0e-6, 2'b00, QUIET, 0, 1'b0, 1'b0, 20);
    end_case;

    // In the middle of the first pulse, and while OPEN is high after the second
    begin_case("reset during a recalibration pass");
    foreach (reset_cycles[i]) begin
      if (ALL_CASES || i == 0) begin
        enter_cal(-440.0e-6, 2'b00, reset_cycles[i]);
        check(open === (i == 1) && (tun_a === (i == 0)), $sformatf("OPEN %b TUN_A %b before the reset", open, tun_a));
        #30 rst_n = 1'b0;
        #5 check(cal === 1'b0 && open === 1'b0 && tun_a === 1'b0 && tun_b === 1'b0 && cal_done === 1'b0 &&
                 cal_fail === 1'b0, "a recalibration output high 5 ns into a reset");
        cycles(4);
        rst_n = 1'b1;
        expect_no_cal(300, "after a reset under a held CAL_REQ");
        check(cal_done === 1'b0 && cal_fail === 1'b0,
              $sformatf("CAL_DONE %b CAL_FAIL %b after reset", cal_done, cal_fail));
        cal_req = 1'b0;
        cycles(5);
      end
    end

    // Clear held results
    if (ALL_CASES) run_cal(525.0e-6, 2'b10, QUIET, 8, 1'b0, 1'b0, 20);
    else run_cal(-30.0e-6, 2'b10, QUIET, 0, 1'b0, 1'b0, 20);
    rst_n = 1'b0;
    cycles(3);
    rst_n = 1'b1;
    cycles(8);
    check(cal_done === 1'b0 && cal_fail === 1'b0,
          $sformatf("results not cleared by reset, CAL_DONE %b CAL_FAIL %b", cal_done, cal_fail));
    if (ALL_CASES) run_cal(525.0e-6, 2'b10, QUIET, 8, 1'b0, 1'b0, 20);
    else run_cal(-30.0e-6, 2'b11, QUIET, 1, 1'b0, 1'b0, 20);
    end_case;

    // Report the phase lengths seen over the whole run
    begin_case("phase lengths measured");
    foreach (phase_names[i]) begin
      check(phase_counts[i] > 0, {"no ", phase_names[i], " phase measured"});
      $display("measured %s: %0d times, %0d to %0d cycles", phase_names[i], phase_counts[i], phase_least[i],
               phase_most[i]);
    end
    end_case;

    $display("failures = %0d", failures);
    $finish;
  end

  // Stop a run that hangs, without a figure line
  initial begin
    #(BENCH_TIMEOUT_NS);
    $display("testbench timed out at %0t", $realtime);
    $fatal(1);
  end

endmodule
