// lysramp sampler model

`timescale 1ns / 1fs

module sampler_model
  import lysramp_model_pkg::*;
(
    input  real  vin,
    input  logic top,
    output real  held,
    output real  balance,
    output logic holding
);

  real n_ktc;

  initial holding = 1'b0;

  // Hold the input when the top plate is released
  always @(negedge top) begin
    n_ktc = noise_on ? gauss(ktc_rms_v()) : 0.0;
    held = vin + n_ktc;

    // Find the ramp level that returns the top plate to vcm
    balance = balance_v(held);
    holding = 1'b1;
  end

  // Reset the top plate
  always @(posedge top) holding = 1'b0;

endmodule
