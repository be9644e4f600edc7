// Sequencer wrapper for d_cosim

`timescale 1ns / 1ps

module fg_check_seq_cosim (
    input  logic [9:0]  din,
    output logic [11:0] dout
);

  // Pulse for 4 cycles, so a pass fits a transistor-level transient
  fg_check_seq #(
      .PULSE_CYCLES(4)
  ) sequencer (
      .clk     (din[9]),
      .rst_n   (din[8]),
      .test_en (din[7]),
      .start   (din[6]),
      .sel_req (din[5:4]),
      .cmp_hi  (din[3]),
      .cmp_lo  (din[2]),
      .cal_req (din[1]),
      .cmp_cal (din[0]),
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
