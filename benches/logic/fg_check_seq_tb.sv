// Sequencer testbench around the readback model

`timescale 1ns / 1ps

module fg_check_seq_tb;

  localparam int SETTLE_A_CYCLES = 128;
  localparam int SETTLE_B_CYCLES = 64;
  localparam int PASS_CYCLES = SETTLE_A_CYCLES + SETTLE_B_CYCLES;
  localparam int LATENCY_CYCLES = 12;
  localparam int TIMEOUT_CYCLES = 400;

  localparam int QUIET = 0;
  localparam int START_EDGES = 1;
  localparam int REQUEST_MOVES = 2;

  localparam int NONE = 0;
  localparam int CELL_A = 1;
  localparam int CELL_B = 2;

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

  fg_check_seq sequencer (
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

  assign cmp_cal = 1'b0;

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

  initial begin
    $timeformat(-9, 0, " ns", 0);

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
    #30 sel_req[0] = 1'b1;
    repeat (20) begin
      cycles(1);
      if (sel_b !== 1'b0) b_seen = 1'b1;
    end
    #60 sel_req[0] = 1'b0;
    #30 sel_req[1] = 1'b0;
    repeat (20) begin
      cycles(1);
      if (sel_b !== 1'b0) b_seen = 1'b1;
    end
    check(!b_seen, "cell b selected during a move between 00 and 11");
    end_case;

    $display("failures = %0d", failures);
    $finish;
  end

  // Stop a run that hangs, without a figure line
  initial begin
    #10ms;
    $display("testbench timed out at %0t", $realtime);
    $fatal(1);
  end

endmodule
