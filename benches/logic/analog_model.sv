// Readback and window comparator model

`timescale 1ns / 1ps

module analog_model #(
    parameter real STEP_NS  = 10.0,
    parameter real PHASE_NS = 3.0,
    parameter real TAU_NS   = 1000.0,
    parameter real RAIL_V   = 3.3
) (
    input  logic test_en,
    input  logic sel_a,
    input  logic sel_b,
    input  real  fg_a,
    input  real  fg_b,
    input  real  vth_hi,
    input  real  vth_lo,
    output real  rb_out,
    output logic cmp_hi,
    output logic cmp_lo
);

  real level = 0.0;
  real target;
  real weight;

  // Pick the level that the readback pin heads for
  // With test mode off the buffer is unpowered and its pin load pulls RB_OUT
  // to ground. Powered with no read device selected, the loop is open and
  // the output rails, and with both selected the pin sits between the cells.
  always @* begin
    if (test_en !== 1'b1) target = 0.0;
    else if (sel_a === 1'b1 && sel_b === 1'b1) target = 0.5 * (fg_a + fg_b);
    else if (sel_a === 1'b1) target = fg_a;
    else if (sel_b === 1'b1) target = fg_b;
    else target = RAIL_V;
  end

  // Settle RB_OUT on a fixed step
  // The steps are offset from the clock edges by PHASE_NS, so the comparators
  // never change on the same instant as the sequencer's synchronisers sample.
  initial begin
    weight = 1.0 - $exp(-STEP_NS / TAU_NS);
    #(PHASE_NS);
    forever begin
      level = level + (target - level) * weight;
      #(STEP_NS);
    end
  end

  assign rb_out = level;

  // Compare, clamped low while disabled
  assign cmp_hi = (test_en === 1'b1) && (level > vth_hi);
  assign cmp_lo = (test_en === 1'b1) && (level > vth_lo);

endmodule
