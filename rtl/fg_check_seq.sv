// Floating-gate check sequencer

`timescale 1ns / 1ps

module fg_check_seq (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       test_en,
    input  logic       start,
    input  logic [1:0] sel_req,
    input  logic       cmp_hi,
    input  logic       cmp_lo,
    output logic       sel_a,
    output logic       sel_b,
    output logic       done,
    output logic       pass,
    output logic       fail_a,
    output logic       fail_b
);

  localparam int unsigned SETTLE_A_CYCLES = 128;
  localparam int unsigned SETTLE_B_CYCLES = 64;

  typedef enum logic [1:0] {
    IDLE,
    CHECK_A,
    CHECK_B
  } state_t;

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
  logic [1:0] test_sync, hi_sync, lo_sync;
  logic [1:0] req_meta, req_sync, req_last;

  always_ff @(posedge clk or negedge areset_n) begin
    if (!areset_n) begin
      test_sync <= '0;
      hi_sync   <= '0;
      lo_sync   <= '0;
      req_meta  <= '0;
      req_sync  <= '0;
      req_last  <= '0;
    end else begin
      test_sync <= {test_sync[0], test_en};
      hi_sync   <= {hi_sync[0], cmp_hi};
      lo_sync   <= {lo_sync[0], cmp_lo};
      req_meta  <= sel_req;
      req_sync  <= req_meta;
      req_last  <= req_sync;
    end
  end

  wire test_on   = test_sync[1];
  wire in_window = lo_sync[1] & ~hi_sync[1];

  // Detect the START edge
  // The stages reset high, so a START already high at reset release is not an edge.
  logic [2:0] start_sync;

  always_ff @(posedge clk or negedge areset_n) begin
    if (!areset_n) start_sync <= '1;
    else start_sync <= {start_sync[1:0], start};
  end

  wire start_edge = start_sync[1] & ~start_sync[2];

  // Decode SEL_REQ once both bits agree for two cycles
  // The bits can cross the synchroniser a cycle apart, and 00 to 11 would pass through 10.
  logic want_b_idle;

  always_ff @(posedge clk or negedge areset_n) begin
    if (!areset_n) want_b_idle <= 1'b0;
    else if (req_sync == req_last) want_b_idle <= (req_sync == 2'b10);
  end

  // Sequence one pass
  // A START edge during a pass, or while test mode is off, is dropped and not held for later.
  state_t      state;
  logic [6:0]  count;
  logic        a_on, b_on;
  logic        a_ok;
  logic        done_q, pass_q, fail_a_q, fail_b_q;

  wire settled_on_a = a_on & ~b_on;
  wire settled_on_b = b_on & ~a_on;

  always_ff @(posedge clk or negedge areset_n) begin
    if (!areset_n) begin
      state    <= IDLE;
      count    <= '0;
      a_ok     <= 1'b0;
      done_q   <= 1'b0;
      pass_q   <= 1'b0;
      fail_a_q <= 1'b0;
      fail_b_q <= 1'b0;
    end else if (!test_on) begin
      state    <= IDLE;
      count    <= '0;
      a_ok     <= 1'b0;
      done_q   <= 1'b0;
      pass_q   <= 1'b0;
      fail_a_q <= 1'b0;
      fail_b_q <= 1'b0;
    end else begin
      case (state)
        IDLE: begin
          if (start_edge) begin
            state    <= CHECK_A;
            count    <= '0;
            done_q   <= 1'b0;
            pass_q   <= 1'b0;
            fail_a_q <= 1'b0;
            fail_b_q <= 1'b0;
          end
        end

        // Count only once cell a alone is selected
        CHECK_A: begin
          if (settled_on_a) begin
            if (count == 7'(SETTLE_A_CYCLES - 1)) begin
              a_ok  <= in_window;
              count <= '0;
              state <= CHECK_B;
            end else begin
              count <= count + 7'd1;
            end
          end
        end

        CHECK_B: begin
          if (settled_on_b) begin
            if (count == 7'(SETTLE_B_CYCLES - 1)) begin
              done_q   <= 1'b1;
              pass_q   <= a_ok & in_window;
              fail_a_q <= ~a_ok;
              fail_b_q <= ~in_window;
              count    <= '0;
              state    <= IDLE;
            end else begin
              count <= count + 7'd1;
            end
          end
        end

        default: state <= IDLE;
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

endmodule
