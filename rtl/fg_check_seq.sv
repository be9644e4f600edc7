// Floating-gate check sequencer

`timescale 1ns / 1ps

module fg_check_seq #(
    parameter int unsigned PULSE_CYCLES = 50_000,
    parameter int unsigned SETTLE_A_CYCLES = 128,
    parameter int unsigned SETTLE_B_CYCLES = 64
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       test_en,
    input  logic       start,
    input  logic [1:0] sel_req,
    input  logic       cmp_hi,
    input  logic       cmp_lo,
    input  logic       cal_req,
    input  logic       cmp_cal,
    input  logic       lvl_req,
    output logic       sel_a,
    output logic       sel_b,
    output logic       done,
    output logic       pass,
    output logic       fail_a,
    output logic       fail_b,
    output logic       cal,
    output logic       open,
    output logic       tun_a,
    output logic       tun_b,
    output logic       cal_done,
    output logic       cal_fail
);

  localparam int unsigned FIRST_CLOSED_CYCLES = 32;
  localparam int unsigned SETTLE_CYCLES = 27;
  localparam int unsigned OPEN_CYCLES = 64;
  localparam int unsigned MAX_PULSES = 255;

  // Size the counters for the longest pulse and dwell
  localparam int unsigned PULSE_LIMIT = 100_000;
  localparam int unsigned SETTLE_LIMIT = 1024;
  localparam int unsigned PHASE_BITS = $clog2(PULSE_LIMIT + SETTLE_CYCLES + 1);
  localparam int unsigned COUNT_BITS = $clog2(PULSE_LIMIT > SETTLE_LIMIT ? PULSE_LIMIT : SETTLE_LIMIT);

  localparam logic [PHASE_BITS-1:0] FIRST_CLOSED_END = PHASE_BITS'(FIRST_CLOSED_CYCLES - 1);
  localparam logic [PHASE_BITS-1:0] PULSE_END = PHASE_BITS'(PULSE_CYCLES);
  localparam logic [PHASE_BITS-1:0] CLOSED_END = PHASE_BITS'(PULSE_CYCLES + SETTLE_CYCLES);
  localparam logic [PHASE_BITS-1:0] OPEN_END = PHASE_BITS'(OPEN_CYCLES - 1);

  localparam logic [COUNT_BITS-1:0] SETTLE_A_END = COUNT_BITS'(SETTLE_A_CYCLES - 1);
  localparam logic [COUNT_BITS-1:0] SETTLE_B_END = COUNT_BITS'(SETTLE_B_CYCLES - 1);
  localparam logic [COUNT_BITS-1:0] LEVEL_PULSE_END = COUNT_BITS'(PULSE_CYCLES - 1);

  if (PULSE_CYCLES < 1 || PULSE_CYCLES > PULSE_LIMIT) begin : pulse_range
    $error("PULSE_CYCLES must lie from 1 to 100,000");
  end

  if (SETTLE_A_CYCLES < 1 || SETTLE_A_CYCLES > SETTLE_LIMIT) begin : settle_a_range
    $error("SETTLE_A_CYCLES must lie from 1 to 1,024");
  end

  if (SETTLE_B_CYCLES < 1 || SETTLE_B_CYCLES > SETTLE_LIMIT) begin : settle_b_range
    $error("SETTLE_B_CYCLES must lie from 1 to 1,024");
  end

  typedef enum logic [2:0] {
    IDLE,
    CHECK_A,
    CHECK_B,
    LEVEL_SELECT,
    LEVEL_SETTLE,
    LEVEL_PULSE
  } state_t;

  typedef enum logic [1:0] {
    CAL_IDLE,
    CAL_CLOSED,
    CAL_OPEN
  } cal_state_t;

  // Release reset synchronously
  logic reset_meta, reset_done;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      reset_meta <= 1'b0;
      reset_done <= 1'b0;
    end else begin
      reset_meta <= 1'b1;
      reset_done <= reset_meta;
    end
  end

  wire areset_n = reset_done;

  // Synchronise tester and comparator inputs
  logic [1:0] test_sync, hi_sync, lo_sync, cal_cmp_sync;
  logic [1:0] req_meta, req_sync, req_last;

  always_ff @(posedge clk or negedge areset_n) begin
    if (!areset_n) begin
      test_sync <= '0;
      hi_sync   <= '0;
      lo_sync   <= '0;
      cal_cmp_sync <= '0;
      req_meta  <= '0;
      req_sync  <= '0;
      req_last  <= '0;
    end else begin
      test_sync <= {test_sync[0], test_en};
      hi_sync   <= {hi_sync[0], cmp_hi};
      lo_sync   <= {lo_sync[0], cmp_lo};
      cal_cmp_sync <= {cal_cmp_sync[0], cmp_cal};
      req_meta  <= sel_req;
      req_sync  <= req_meta;
      req_last  <= req_sync;
    end
  end

  wire test_on   = test_sync[1];
  wire in_window = lo_sync[1] & ~hi_sync[1];
  wire out_low   = cal_cmp_sync[1];

  // Detect the START edge
  // The stages reset high, so a START already high at reset release is not an edge.
  logic [2:0] start_sync;

  always_ff @(posedge clk or negedge areset_n) begin
    if (!areset_n) start_sync <= '1;
    else start_sync <= {start_sync[1:0], start};
  end

  wire start_edge = start_sync[1] & ~start_sync[2];

  // Detect the CAL_REQ edge
  // The stages reset high as START's do, so a CAL_REQ held across a reset starts nothing.
  logic [2:0] cal_req_sync;

  always_ff @(posedge clk or negedge areset_n) begin
    if (!areset_n) cal_req_sync <= '1;
    else cal_req_sync <= {cal_req_sync[1:0], cal_req};
  end

  wire cal_req_edge = cal_req_sync[1] & ~cal_req_sync[2];

  // Detect the LVL_REQ edge
  // The stages reset high as START's do, so an LVL_REQ held across a reset starts nothing.
  logic [2:0] lvl_req_sync;

  always_ff @(posedge clk or negedge areset_n) begin
    if (!areset_n) lvl_req_sync <= '1;
    else lvl_req_sync <= {lvl_req_sync[1:0], lvl_req};
  end

  wire lvl_req_edge = lvl_req_sync[1] & ~lvl_req_sync[2];

  // Decode SEL_REQ once both bits agree for two cycles
  // The bits can cross the synchroniser a cycle apart, and 00 to 11 would pass through 10.
  logic want_b_idle;

  always_ff @(posedge clk or negedge areset_n) begin
    if (!areset_n) want_b_idle <= 1'b0;
    else if (req_sync == req_last) want_b_idle <= (req_sync == 2'b10);
  end

  // Sequence one pass or one level restore
  // A START or LVL_REQ edge during a pass, a restore or a recalibration pass,
  // or while test mode is off, is dropped and not held for later.
  cal_state_t            cal_state;
  state_t                state;
  logic [COUNT_BITS-1:0] count;
  logic                  a_on, b_on;
  logic                  a_ok;
  logic                  done_q, pass_q, fail_a_q, fail_b_q;
  logic                  level_b;
  logic [7:0]            level_pulses;
  logic                  level_tun_a_q, level_tun_b_q;

  wire settled_on_a = a_on & ~b_on;
  wire settled_on_b = b_on & ~a_on;
  wire reached      = lo_sync[1];
  wire plausible    = hi_sync[1];

  // Accept a restore only on the cell that SEL_REQ asks for, selected alone
  // The request must have stood two cycles past the synchroniser and reached
  // the idle select, so an LVL_REQ raised with a SEL_REQ change, or a cycle
  // either side of it, waits for the new cell instead of latching the old.
  wire request_b      = req_sync == 2'b10;
  wire request_steady = req_sync == req_last && want_b_idle == request_b;
  wire request_alone  = request_b ? settled_on_b : settled_on_a;

  always_ff @(posedge clk or negedge areset_n) begin
    if (!areset_n) begin
      state         <= IDLE;
      count         <= '0;
      a_ok          <= 1'b0;
      done_q        <= 1'b0;
      pass_q        <= 1'b0;
      fail_a_q      <= 1'b0;
      fail_b_q      <= 1'b0;
      level_b       <= 1'b0;
      level_pulses  <= '0;
      level_tun_a_q <= 1'b0;
      level_tun_b_q <= 1'b0;
    end else if (!test_on) begin
      state         <= IDLE;
      count         <= '0;
      a_ok          <= 1'b0;
      done_q        <= 1'b0;
      pass_q        <= 1'b0;
      fail_a_q      <= 1'b0;
      fail_b_q      <= 1'b0;
      level_b       <= 1'b0;
      level_pulses  <= '0;
      level_tun_a_q <= 1'b0;
      level_tun_b_q <= 1'b0;
    end else begin
      case (state)
        IDLE: begin
          if (start_edge && cal_state == CAL_IDLE) begin
            state    <= CHECK_A;
            count    <= '0;
            done_q   <= 1'b0;
            pass_q   <= 1'b0;
            fail_a_q <= 1'b0;
            fail_b_q <= 1'b0;
          end else if (lvl_req_edge && cal_state == CAL_IDLE) begin
            state <= LEVEL_SELECT;
          end
        end

        // Count only once cell a alone is selected
        CHECK_A: begin
          if (settled_on_a) begin
            if (count == SETTLE_A_END) begin
              a_ok  <= in_window;
              count <= '0;
              state <= CHECK_B;
            end else begin
              count <= count + 1'b1;
            end
          end
        end

        CHECK_B: begin
          if (settled_on_b) begin
            if (count == SETTLE_B_END) begin
              done_q   <= 1'b1;
              pass_q   <= a_ok & in_window;
              fail_a_q <= ~a_ok;
              fail_b_q <= ~in_window;
              count    <= '0;
              state    <= IDLE;
            end else begin
              count <= count + 1'b1;
            end
          end
        end

        // Latch the requested cell and clear its results
        LEVEL_SELECT: begin
          if (request_steady && request_alone) begin
            level_b      <= request_b;
            level_pulses <= '0;
            count        <= '0;
            done_q       <= 1'b0;
            pass_q       <= 1'b0;
            if (request_b) fail_b_q <= 1'b0;
            else fail_a_q <= 1'b0;
            state <= LEVEL_SETTLE;
          end
        end

        // Wait SETTLE_A_CYCLES before the first decision and SETTLE_B_CYCLES after a pulse
        // A first decision below VTH_HI means a wrong target, a wrong cell or
        // a grounded pin, and ends the restore with no pulse.
        LEVEL_SETTLE: begin
          if (count == (level_pulses == '0 ? SETTLE_A_END : SETTLE_B_END)) begin
            count <= '0;
            if (reached) begin
              done_q <= 1'b1;
              pass_q <= 1'b1;
              state  <= IDLE;
            end else if ((level_pulses == '0 && !plausible) || level_pulses == 8'(MAX_PULSES)) begin
              done_q <= 1'b1;
              if (level_b) fail_b_q <= 1'b1;
              else fail_a_q <= 1'b1;
              state <= IDLE;
            end else begin
              level_pulses  <= level_pulses + 8'd1;
              level_tun_a_q <= ~level_b;
              level_tun_b_q <= level_b;
              state         <= LEVEL_PULSE;
            end
          end else begin
            count <= count + 1'b1;
          end
        end

        // Pulse the latched cell from the edge of the decision
        LEVEL_PULSE: begin
          if (count == LEVEL_PULSE_END) begin
            count         <= '0;
            level_tun_a_q <= 1'b0;
            level_tun_b_q <= 1'b0;
            state         <= LEVEL_SETTLE;
          end else begin
            count <= count + 1'b1;
          end
        end

        default: state <= IDLE;
      endcase
    end
  end

  // Recalibrate the follower
  // The host names the cell with SEL_REQ, decoded as in test mode and latched
  // by the clock edge that accepts CAL_REQ. CMP_CAL high at a decision means
  // OUT below INP, a negative offset, which only cell a's pulses correct, and
  // CMP_CAL low a positive one, which only cell b's correct. Every decision of
  // the sign that the named cell can't correct ends the pass with CAL_DONE,
  // so a first decision of that sign ends it with no pulse. Test mode aborts a
  // pass and sets CAL_FAIL, which only the next accepted CAL_REQ edge or a
  // reset clears.
  logic [PHASE_BITS-1:0] phase_count;
  logic [7:0]            pulses;
  logic                  first_decision;
  logic                  named_b;
  logic                  cal_q, open_q, tun_a_q, tun_b_q;
  logic                  cal_done_q, cal_fail_q;

  wire corrects = out_low != named_b;

  always_ff @(posedge clk or negedge areset_n) begin
    if (!areset_n) begin
      cal_state      <= CAL_IDLE;
      phase_count    <= '0;
      pulses         <= '0;
      first_decision <= 1'b0;
      named_b        <= 1'b0;
      cal_q          <= 1'b0;
      open_q         <= 1'b0;
      tun_a_q        <= 1'b0;
      tun_b_q        <= 1'b0;
      cal_done_q     <= 1'b0;
      cal_fail_q     <= 1'b0;
    end else if (test_on && cal_state != CAL_IDLE) begin
      cal_state  <= CAL_IDLE;
      cal_q      <= 1'b0;
      open_q     <= 1'b0;
      tun_a_q    <= 1'b0;
      tun_b_q    <= 1'b0;
      cal_fail_q <= 1'b1;
    end else begin
      case (cal_state)
        CAL_IDLE: begin
          if (cal_req_edge && !test_on) begin
            cal_state      <= CAL_CLOSED;
            phase_count    <= '0;
            pulses         <= '0;
            first_decision <= 1'b1;
            named_b        <= want_b_idle;
            cal_q          <= 1'b1;
            cal_done_q     <= 1'b0;
            cal_fail_q     <= 1'b0;
          end
        end

        // Settle as a follower, pulsing from closed cycle 1 after the first decision
        // The pulse waits one cycle after the sample, so it never meets OPEN
        // or a sample through the skew of the level shifters. The settling
        // cycles follow the pulse's end whatever its length, because the
        // driver may tunnel until then.
        CAL_CLOSED: begin
          if (phase_count == '0 && !first_decision) begin
            tun_a_q <= ~named_b;
            tun_b_q <= named_b;
          end
          if (phase_count == PULSE_END) begin
            tun_a_q <= 1'b0;
            tun_b_q <= 1'b0;
          end
          if (phase_count == (first_decision ? FIRST_CLOSED_END : CLOSED_END)) begin
            phase_count <= '0;
            open_q      <= 1'b1;
            cal_state   <= CAL_OPEN;
          end else begin
            phase_count <= phase_count + 1'b1;
          end
        end

        // Integrate open-loop, then decide on the edge that closes the follower
        CAL_OPEN: begin
          if (phase_count == OPEN_END) begin
            phase_count    <= '0;
            open_q         <= 1'b0;
            first_decision <= 1'b0;
            if (!corrects) begin
              cal_q      <= 1'b0;
              cal_done_q <= 1'b1;
              cal_state  <= CAL_IDLE;
            end else if (pulses == 8'(MAX_PULSES)) begin
              cal_q      <= 1'b0;
              cal_fail_q <= 1'b1;
              cal_state  <= CAL_IDLE;
            end else begin
              pulses    <= pulses + 8'd1;
              cal_state <= CAL_CLOSED;
            end
          end else begin
            phase_count <= phase_count + 1'b1;
          end
        end

        default: cal_state <= CAL_IDLE;
      endcase
    end
  end

  // Select the cell, make before break
  // The wanted select rises first and the other falls a cycle later, so one
  // read device always closes the readback loop and never both for longer
  // than a cycle.
  logic want_b;

  always_comb begin
    case (state)
      CHECK_A: want_b = 1'b0;
      CHECK_B: want_b = 1'b1;
      LEVEL_SETTLE, LEVEL_PULSE: want_b = level_b;
      default: want_b = want_b_idle;
    endcase
  end

  always_ff @(posedge clk or negedge areset_n) begin
    if (!areset_n) begin
      a_on <= 1'b1;
      b_on <= 1'b0;
    end else if (want_b) begin
      if (!b_on) b_on <= 1'b1;
      else if (a_on) a_on <= 1'b0;
    end else begin
      if (!a_on) a_on <= 1'b1;
      else if (b_on) b_on <= 1'b0;
    end
  end

  // Gate the outputs
  // TEST_EN and RST_N gate the outputs directly, so the readback switches open
  // and the flags clear at once, not after the synchroniser's two cycles.
  // RST_N low leaves cell a selected, because TEST_EN alone powers the readback
  // buffer and its loop must not open during a reset.
  wire enable = test_en & rst_n;

  assign sel_a  = test_en & (a_on | ~rst_n);
  assign sel_b  = enable & b_on;
  assign done   = enable & done_q;
  assign pass   = enable & pass_q;
  assign fail_a = enable & fail_a_q;
  assign fail_b = enable & fail_b_q;

  // Gate the recalibration outputs
  // TEST_EN high or RST_N low drops the switch, the comparator and the pulses
  // at once. CAL_DONE and CAL_FAIL stay visible in test mode.
  wire cal_enable = ~test_en & rst_n;

  assign cal      = cal_enable & cal_q;
  assign open     = cal_enable & open_q;
  assign cal_done = rst_n & cal_done_q;
  assign cal_fail = rst_n & cal_fail_q;

  // Gate the pulses on the pins
  // A restore pulses only in test mode and a recalibration pass only out of
  // it, so TEST_EN low or a reset ends a restore's pulse at once, not after
  // the synchroniser.
  assign tun_a = rst_n & ((test_en & level_tun_a_q) | (~test_en & tun_a_q));
  assign tun_b = rst_n & ((test_en & level_tun_b_q) | (~test_en & tun_b_q));

endmodule
