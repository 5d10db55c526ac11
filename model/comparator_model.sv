// lysramp comparator model

`timescale 1ns / 1fs

module comparator_model
  import lysramp_model_pkg::*;
(
    input  logic top,
    input  logic holding,
    input  real  held,
    input  real  balance,
    input  logic below,
    output real  trip_fall,
    output real  trip_rise,
    output logic cmp
);

  real         n_fall;
  real         n_rise;
  real         unit_fall;
  real         unit_rest;
  real         correlation;
  realtime     rise_at;
  bit          rise_pending = 1'b0;
  int unsigned frame = 0;

  initial cmp = 1'b0;

  // Set cmp at an absolute time unless the frame has ended
  task automatic move(input logic level, input realtime at);
    int unsigned ticket = frame;
    fork
      begin
        if (at - $realtime > 1.0e-6) #(at - $realtime);
        if (ticket == frame) begin
          cmp = level;
          if (level) rise_pending = 1'b0;
        end
      end
    join_none
  endtask

  // Find the ramp levels at which the top plate trips the comparator
  // Both noise samples are drawn before the ramp starts, so a frame whose
  // rising crossing never comes is known to stay low from the outset.
  always @(posedge holding) begin
    n_fall = noise_on ? gauss(1.0e-3 * comparator_noise_mv) : 0.0;
    n_rise = noise_on ? gauss(1.0e-3 * comparator_noise_mv) : 0.0;
    trip_fall = balance + (1.0e-3 * comparator_offset_mv + n_fall) / plate_gain(held);
    trip_rise = balance + (1.0e-3 * comparator_offset_mv + n_rise) / plate_gain(held);

    // Move both crossings by the ramp's deviation at the fall crossing, and the rise
    // crossing by what the ramp adds after it as well, with their correlation
    if (noise_on) begin
      correlation = ramp_noise_correlation_at(held);
      unit_fall = gauss(1.0);
      unit_rest = correlation * unit_fall + $sqrt(1.0 - correlation * correlation) * gauss(1.0);
      trip_fall = trip_fall + ramp_noise_fall_v(held) * unit_fall;
      trip_rise = trip_rise + ramp_noise_fall_v(held) * unit_fall + ramp_noise_rest_v(held) * unit_rest;
    end
  end

  // Rise after the falling crossing
  always @(posedge below)
    if (!top) begin
      rise_at = $realtime + delay_fall(held);
      rise_pending = 1'b1;
      move(1'b1, rise_at);
    end

  // Fall after the rising crossing
  // A pulse shorter than the difference of the two delays never reaches
  // cmp, so a fall due before a pending rise cancels both.
  always @(negedge below)
    if (!top) begin
      if (rise_pending && rise_at >= $realtime + delay_rise(held)) begin
        frame++;
        rise_pending = 1'b0;
      end else begin
        move(1'b0, $realtime + delay_rise(held));
      end
    end

  // Clear cmp while the top plate is reset
  always @(posedge top) begin
    frame++;
    rise_pending = 1'b0;
    cmp = 1'b0;
  end

endmodule
