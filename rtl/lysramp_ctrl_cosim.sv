// lysramp controller for d_cosim

// vlnggen orders d_cosim ports by Verilator's port list, so the controller
// is wrapped with exactly one input vector and one output vector. Both are
// mapped most significant bit first.
module lysramp_ctrl_cosim (
    input  logic [2:0]  inputs,
    output logic [30:0] outputs
);

  logic        trk;
  logic        top;
  logic        irst;
  logic        rmp;
  logic        dn;
  logic        up;
  logic [9:0]  code;
  logic [11:0] count;
  logic        under;
  logic        over;
  logic        valid;

  lysramp_ctrl controller (
      .clk  (inputs[2]),
      .rst_n(inputs[1]),
      .cmp  (inputs[0]),
      .trk  (trk),
      .top  (top),
      .irst (irst),
      .rmp  (rmp),
      .dn   (dn),
      .up   (up),
      .code (code),
      .count(count),
      .under(under),
      .over (over),
      .valid(valid)
  );

  assign outputs = {trk, top, irst, rmp, dn, up, valid, over, under, code, count};

endmodule
