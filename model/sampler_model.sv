// lysramp sampler model

`timescale 1ns / 1fs

module sampler_model
  import lysramp_model_pkg::*;
(
    input  real  vin0,
    input  real  vin1,
    input  real  vcal,
    input  logic trk0,
    input  logic trk1,
    input  logic trkc,
    input  logic top,
    output real  held,
    output real  balance,
    output logic holding
);

  real n_ktc;
  real tracked;

  initial holding = 1'b0;

  // Hold the tracked input when the top plate is released
  // The controller lowers trk two cycles after top, so exactly one position
  // must be tracking here; anything else is a controller fault.
  always @(negedge top) begin
    case ({trk0, trk1, trkc})
      3'b100: tracked = vin0;
      3'b010: tracked = vin1 + 1.0e-3 * path_vin1_mv;
      3'b001: tracked = vcal + 1.0e-3 * path_vcal_mv;
      default: $fatal(1, "sampler_model: trk0 %b trk1 %b trkc %b when top falls at %.3f ns", trk0, trk1, trkc,
                      $realtime);
    endcase
    n_ktc = noise_on ? gauss(ktc_rms_v()) : 0.0;
    held = tracked + n_ktc;

    // Find the ramp level that returns the top plate to vcm
    balance = balance_v(held);
    holding = 1'b1;
  end

  // Reset the top plate
  always @(posedge top) holding = 1'b0;

endmodule
