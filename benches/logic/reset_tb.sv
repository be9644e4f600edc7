// Sequencer reset test

`timescale 1ns / 1ps

module reset_tb;

  localparam int SEED = 20;
  localparam int HELD_CYCLES = 6;
  localparam int RELEASED_CYCLES = 24;
  localparam int CAL_CYCLES = 240;
  localparam int LEVEL_CYCLES = 240;

  // Every input and every flop of the sequencer starts unknown
  logic clk = 1'bx;
  logic rst_n = 1'bx;
  logic test_en = 1'bx;
  logic start = 1'bx;
  logic [1:0] sel_req = 2'bxx;
  logic cmp_hi = 1'bx;
  logic cmp_lo = 1'bx;
  logic cal_req = 1'bx;
  logic cmp_cal = 1'bx;
  logic lvl_req = 1'bx;
  logic sel_a, sel_b, done, pass, fail_a, fail_b;
  logic cal, open, tun_a, tun_b, cal_done, cal_fail;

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

  wire [11:0] outputs = {sel_a, sel_b, done, pass, fail_a, fail_b, cal, open, tun_a, tun_b, cal_done, cal_fail};
  string names[12] = '{"sel_a", "sel_b", "done", "pass", "fail_a", "fail_b", "cal", "open", "tun_a", "tun_b",
                       "cal_done", "cal_fail"};

  int seed = SEED;
  int unknown_outputs = 0;
  int instants = 0;

  // Count each output that is x or z at this instant
  task automatic check_outputs(input string when);
    instants++;
    foreach (names[i]) begin
      if (outputs[11-i] !== 1'b0 && outputs[11-i] !== 1'b1) begin
        unknown_outputs++;
        $display("  %s is %b %s, at %0t", names[i], outputs[11-i], when, $realtime);
      end
    end
  endtask

  // Draw the comparator outputs anew, away from the clock edges
  task automatic shuffle_comparators;
    cmp_hi = $random(seed);
    cmp_lo = $random(seed);
    cmp_cal = $random(seed);
  endtask

  // Check a stretch of cycles, drawing the comparators after each check
  task automatic check_cycles(input int count, input string when);
    repeat (count) begin
      @(negedge clk);
      check_outputs(when);
      #10 shuffle_comparators();
    end
  endtask

  initial begin
    $timeformat(-9, 0, " ns", 0);

    // Assert reset with every other input unknown, then start the clock
    #20 rst_n = 1'b0;
    #30 clk = 1'b0;
    forever #50 clk = ~clk;
  end

  initial begin
    $display("reset asserted with the other inputs unknown");
    #50;
    repeat (3) @(posedge clk);

    // Drive random levels into the held reset
    repeat (3) begin
      #10;
      test_en = $random(seed);
      start = $random(seed);
      sel_req = $random(seed);
      cal_req = $random(seed);
      lvl_req = $random(seed);
      shuffle_comparators();
      @(posedge clk);
    end

    // Settle on legal levels with test mode on, so the test outputs are not gated off
    #10;
    test_en = 1'b1;
    start = 1'b0;
    sel_req = $random(seed);
    cal_req = 1'b0;
    lvl_req = 1'b0;
    shuffle_comparators();
    $display("inputs legal, SEL_REQ %b, test mode on", sel_req);
    check_cycles(HELD_CYCLES, "in reset");

    // Release reset between edges
    @(posedge clk);
    #10 rst_n = 1'b1;
    $display("reset released at %0t", $realtime);
    check_outputs("at release");
    check_cycles(RELEASED_CYCLES, "after release");

    // Raise LVL_REQ, so a restore runs on the drawn comparator levels
    lvl_req = 1'b1;
    $display("LVL_REQ raised at %0t", $realtime);
    check_cycles(LEVEL_CYCLES, "during a level restore");

    // Leave test mode and raise CAL_REQ, so the recalibration outputs are not gated off
    test_en = 1'b0;
    $display("test mode off at %0t", $realtime);
    check_cycles(RELEASED_CYCLES, "in normal mode");
    cal_req = 1'b1;
    $display("CAL_REQ raised at %0t", $realtime);
    check_cycles(CAL_CYCLES, "during a recalibration pass");

    $display("checked 12 outputs at %0d instants", instants);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
