// Readback and window comparator model

`timescale 1ns / 1ps

module analog_model #(
    parameter real STEP_NS  = 10.0,
    parameter real PHASE_NS = 3.0,
    parameter real TAU_NS   = 1000.0,
    parameter real RAIL_V   = 3.3,
    parameter real PULSE_NS = 400.0
) (
    input  logic test_en,
    input  logic sel_a,
    input  logic sel_b,
    input  logic tun_a,
    input  logic tun_b,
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

  // Raise a cell by pulse_step_v a whole pulse, 1.4 mV for 2 fC on 1.45 pF
  real pulse_step_v = 1.4e-3;
  real rise_a = 0.0;
  real rise_b = 0.0;
  real cell_a, cell_b;

  task automatic clear_rises;
    rise_a = 0.0;
    rise_b = 0.0;
  endtask

  always @* begin
    cell_a = fg_a + rise_a;
    cell_b = fg_b + rise_b;
  end

  // Pick the level that the readback pin heads for
  // With test mode off the buffer is unpowered and its pin load pulls RB_OUT
  // to ground. Powered with no read device selected, the loop is open and
  // the output rails, and with both selected the pin sits between the cells.
  always @* begin
    if (test_en !== 1'b1) target = 0.0;
    else if (sel_a === 1'b1 && sel_b === 1'b1) target = 0.5 * (cell_a + cell_b);
    else if (sel_a === 1'b1) target = cell_a;
    else if (sel_b === 1'b1) target = cell_b;
    else target = RAIL_V;
  end

  // Tunnel and settle RB_OUT on a fixed step
  // The steps are offset from the clock edges by PHASE_NS, so the comparators
  // never change on the same instant as the sequencer's synchronisers sample.
  // A pulse raises its cell in proportion to the time that TUN is high.
  initial begin
    weight = 1.0 - $exp(-STEP_NS / TAU_NS);
    #(PHASE_NS);
    forever begin
      if (tun_a === 1'b1) rise_a = rise_a + pulse_step_v * STEP_NS / PULSE_NS;
      if (tun_b === 1'b1) rise_b = rise_b + pulse_step_v * STEP_NS / PULSE_NS;
      level = level + (target - level) * weight;
      #(STEP_NS);
    end
  end

  assign rb_out = level;

  // Compare, clamped low while disabled
  assign cmp_hi = (test_en === 1'b1) && (level > vth_hi);
  assign cmp_lo = (test_en === 1'b1) && (level > vth_lo);

endmodule

// Follower and recalibration comparator model

module recal_model #(
    parameter real STEP_NS      = 10.0,
    parameter real PHASE_NS     = 3.0,
    parameter real TAU_NS       = 100.0,
    parameter real UNITY_HZ     = 8.0e6,
    parameter real INP_V        = 1.0,
    parameter real RAIL_V       = 3.3,
    parameter real TRIP_ERROR_V = 0.0,
    parameter real PULSE_STEP_V = 70.0e-6,
    parameter real PULSE_NS     = 400.0
) (
    input  logic cal,
    input  logic open,
    input  logic tun_a,
    input  logic tun_b,
    output logic cmp_cal
);

  real offset = 0.0;
  real difference = 0.0;
  real weight, slew, drift;

  // Set the offset, with the follower settled on it
  task automatic set_offset(input real value);
    offset = value;
    difference = value;
  endtask

  // Step the offset and OUT - INP
  // Closed, OUT - INP settles on the offset. Open, the inverting gate sits on
  // INP and OUT integrates the offset at the unity-gain frequency until it
  // clips at a rail. A pulse moves the offset in proportion to its length.
  initial begin
    weight = 1.0 - $exp(-STEP_NS / TAU_NS);
    slew = 2.0 * 3.14159265358979 * UNITY_HZ * STEP_NS * 1.0e-9;
    drift = PULSE_STEP_V * STEP_NS / PULSE_NS;
    #(PHASE_NS);
    forever begin
      if (tun_a === 1'b1) offset = offset + drift;
      if (tun_b === 1'b1) offset = offset - drift;
      if (open === 1'b1) difference = difference + offset * slew;
      else difference = difference + (offset - difference) * weight;
      if (difference > RAIL_V - INP_V) difference = RAIL_V - INP_V;
      if (difference < -INP_V) difference = -INP_V;
      #(STEP_NS);
    end
  end

  // Compare INP with OUT, low while unpowered
  assign cmp_cal = (cal === 1'b1) && (difference < TRIP_ERROR_V);

endmodule
