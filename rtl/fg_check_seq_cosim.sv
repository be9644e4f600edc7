// Sequencer wrapper for d_cosim

`timescale 1ns / 1ps

module fg_check_seq_cosim (
    input  logic [7:0] din,
    output logic [5:0] dout
);

  fg_check_seq sequencer (
      .clk    (din[7]),
      .rst_n  (din[6]),
      .test_en(din[5]),
      .start  (din[4]),
      .sel_req(din[3:2]),
      .cmp_hi (din[1]),
      .cmp_lo (din[0]),
      .sel_a  (dout[5]),
      .sel_b  (dout[4]),
      .done   (dout[3]),
      .pass   (dout[2]),
      .fail_a (dout[1]),
      .fail_b (dout[0])
  );

endmodule
