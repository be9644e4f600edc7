// Sequencer wrapper for d_cosim

`timescale 1ns / 1ps

module fg_check_seq_cosim (
    input  logic [10:0] din,
    output logic [11:0] dout
);

  // Pulse for 4 cycles, so a pass fits a transistor-level transient
  // The dwells keep the hardened 128 and 64 cycles, so the benches read the readback
  // at the sample instants of the silicon.
  localparam int unsigned PULSE_CYCLES = 4;
  localparam int unsigned SETTLE_A_CYCLES = 128;
  localparam int unsigned SETTLE_B_CYCLES = 64;

  fg_check_seq #(
      .PULSE_CYCLES   (PULSE_CYCLES),
      .SETTLE_A_CYCLES(SETTLE_A_CYCLES),
      .SETTLE_B_CYCLES(SETTLE_B_CYCLES)
  ) sequencer (
      .clk     (din[10]),
      .rst_n   (din[9]),
      .test_en (din[8]),
      .start   (din[7]),
      .sel_req (din[6:5]),
      .cmp_hi  (din[4]),
      .cmp_lo  (din[3]),
      .cal_req (din[2]),
      .cmp_cal (din[1]),
      .lvl_req (din[0]),
      .sel_a   (dout[11]),
      .sel_b   (dout[10]),
      .done    (dout[9]),
      .pass    (dout[8]),
      .fail_a  (dout[7]),
      .fail_b  (dout[6]),
      .cal     (dout[5]),
      .open    (dout[4]),
      .tun_a   (dout[3]),
      .tun_b   (dout[2]),
      .cal_done(dout[1]),
      .cal_fail(dout[0])
  );

endmodule
