// lysramp real-number model

`timescale 1ns / 1fs

module lysramp_model (
    input  real  vin0,
    input  real  vin1,
    input  real  vcal,
    input  logic trk0,
    input  logic trk1,
    input  logic trkc,
    input  logic top,
    input  logic irst,
    input  logic rmp,
    input  logic dn,
    input  logic up,
    output logic cmp
);

  real  held;
  real  balance;
  real  trip_fall;
  real  trip_rise;
  logic holding;
  logic below;

  // irst is unused because the integrator's reset only sets the start level,
  // which the parameters hold.

  sampler_model sampler (
      .vin0   (vin0),
      .vin1   (vin1),
      .vcal   (vcal),
      .trk0   (trk0),
      .trk1   (trk1),
      .trkc   (trkc),
      .top    (top),
      .held   (held),
      .balance(balance),
      .holding(holding)
  );

  comparator_model comparator (
      .top      (top),
      .holding  (holding),
      .held     (held),
      .balance  (balance),
      .below    (below),
      .trip_fall(trip_fall),
      .trip_rise(trip_rise),
      .cmp      (cmp)
  );

  ramp_model ramp (
      .top      (top),
      .rmp      (rmp),
      .dn       (dn),
      .up       (up),
      .trip_fall(trip_fall),
      .trip_rise(trip_rise),
      .below    (below)
  );

endmodule
