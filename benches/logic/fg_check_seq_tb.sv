// Sequencer testbench around the analog models

`timescale 1ns / 1ps

module fg_check_seq_tb #(
    parameter int PULSE_CYCLES = 4,
    parameter bit ALL_CASES = 1
);

  localparam int SETTLE_A_CYCLES = 128;
  localparam int SETTLE_B_CYCLES = 64;
  localparam int PASS_CYCLES = SETTLE_A_CYCLES + SETTLE_B_CYCLES;
  localparam int LATENCY_CYCLES = 12;
  localparam int TIMEOUT_CYCLES = 400;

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

  // Stop a hung run after 200,000 cycles and 40 decisions with a pulse
  localparam real BENCH_TIMEOUT_NS = 100.0 * (200.0e3 + 40.0 * DECISION_CYCLES);

  // A trip error of 8 mV refers to about 26 uV at the input after 62 open
  // cycles, where the synchronised sample looks, and to 35 uV after 45.
  localparam real TRIP_ERROR_V = 8.0e-3;
  localparam real PULSE_STEP_V = 70.0e-6;

  localparam int QUIET = 0;
  localparam int START_EDGES = 1;
  localparam int REQUEST_MOVES = 2;

  localparam int NONE = 0;
  localparam int CELL_A = 1;
  localparam int CELL_B = 2;

  localparam int FIRST_CLOSED_PHASE = 0;
  localparam int PULSE_PHASE = 1;
  localparam int SETTLING_PHASE = 2;
  localparam int OPEN_PHASE = 3;
  localparam int CLOSED_PHASE = 4;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic test_en = 1'b0;
  logic start = 1'b0;
  logic [1:0] sel_req = 2'b00;
  logic cmp_hi, cmp_lo;
  logic cal_req = 1'b0;
  logic cmp_cal;
  logic sel_a, sel_b, done, pass, fail_a, fail_b;
  logic cal, open, tun_a, tun_b, cal_done, cal_fail;
  real fg_a = 0.9;
  real fg_b = 0.9;
  real vth_lo = 0.8;
  real vth_hi = 1.0;
  real rb_out;

  fg_check_seq #(
      .PULSE_CYCLES(PULSE_CYCLES)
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

  analog_model analog (
      .test_en(test_en),
      .sel_a  (sel_a),
      .sel_b  (sel_b),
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
  endtask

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

  // Watch the recalibration outputs
  // Test mode and reset hold them all low at once. A pulse never meets OPEN,
  // the two cells are never pulsed together, and OPEN and the pulses come
  // only while CAL powers the comparator. Each fault counts once as it
  // starts, so a pulse stuck high fails without a line every strobe.
  bit [3:0] failing = '0;

  task automatic check_once(input int index, input bit ok, input string what);
    if (!ok && !failing[index]) check(1'b0, what);
    failing[index] = !ok;
  endtask

  initial begin
    #5;
    forever begin
      check_once(0, (test_en === 1'b0 && rst_n === 1'b1) ||
                 (cal === 1'b0 && open === 1'b0 && tun_a === 1'b0 && tun_b === 1'b0),
                 $sformatf("CAL %b OPEN %b TUN_A %b TUN_B %b with TEST_EN %b RST_N %b", cal, open, tun_a,
                           tun_b, test_en, rst_n));
      check_once(1, !(tun_a === 1'b1 && tun_b === 1'b1), "both cells pulsed");
      check_once(2, !(open === 1'b1 && (tun_a === 1'b1 || tun_b === 1'b1)), "a pulse while OPEN is high");
      check_once(3, cal === 1'b1 || (open === 1'b0 && tun_a === 1'b0 && tun_b === 1'b0),
                 $sformatf("OPEN %b TUN_A %b TUN_B %b while CAL is low", open, tun_a, tun_b));
      #10;
    end
  end

  // Run one pass from a START edge and check it
  // A disturbed pass gets two more START edges (one while cell a settles, one
  // while cell b settles), or SEL_REQ moves to 10 and back during the pass.
  int pass_cycles;

  task automatic run_pass(input int disturb, input bit hold_start, input int hold_cycles);
    bit expect_pass, expect_fail_a, expect_fail_b;
    logic [1:0] request;
    int cycle, phase, a_alone, b_alone;
    bit cleared, done_seen, early_flags, changed;

    expect_fail_a = !inside_window(fg_a);
    expect_fail_b = !inside_window(fg_b);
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
        if (cycle == 60 || cycle == 170) start = 1'b1;
        if (cycle == 65 || cycle == 175) start = 1'b0;
      end
      if (disturb == REQUEST_MOVES) begin
        if (cycle == 30 || cycle == 150) sel_req = 2'b10;
        if (cycle == 90 || cycle == 185) sel_req = 2'b00;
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
  string phase_names[5] = '{"first_closed", "pulse", "settling", "open", "closed"};
  int phase_counts[5];
  int phase_least[5];
  int phase_most[5];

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

  logic [1:0] codes[7] = '{2'b00, 2'b10, 2'b01, 2'b10, 2'b11, 2'b10, 2'b00};
  bit b_seen;
  int abort_cycles[2] = '{FIRST_DECISION_CYCLES + CLOSED_CYCLES + 20, FIRST_DECISION_CYCLES + 1 + PULSE_CYCLES / 2};
  int reset_cycles[2] = '{FIRST_DECISION_CYCLES + 1 + PULSE_CYCLES / 2,
                          FIRST_DECISION_CYCLES + DECISION_CYCLES + CLOSED_CYCLES + 18};

  initial begin
    $timeformat(-9, 0, " ns", 0);
    if (ALL_CASES) $display("pulse setting %0d cycles, all cases", PULSE_CYCLES);
    else $display("pulse setting %0d cycles, short list", PULSE_CYCLES);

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
        cycles(round == 0 ? 95 : 165);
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
