// lysramp controller for d_cosim

// vlnggen orders d_cosim ports by Verilator's port list, so the controller
// is wrapped with exactly one input vector and one output vector. Both are
// mapped most significant bit first.
module lysramp_ctrl_cosim (
    input  logic [4:0]  inputs,
    output logic [35:0] outputs
);

  logic        trk0;
  logic        trk1;
  logic        trkc;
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
  logic [1:0]  channel;
  logic        cal_done;

  lysramp_ctrl controller (
      .clk     (inputs[4]),
      .rst_n   (inputs[3]),
      .cmp     (inputs[2]),
      .sel     (inputs[1]),
      .cal_req (inputs[0]),
      .trk0    (trk0),
      .trk1    (trk1),
      .trkc    (trkc),
      .top     (top),
      .irst    (irst),
      .rmp     (rmp),
      .dn      (dn),
      .up      (up),
      .code    (code),
      .count   (count),
      .under   (under),
      .over    (over),
      .valid   (valid),
      .channel (channel),
      .cal_done(cal_done)
  );

  assign outputs = {trk0, trk1, trkc, top, irst, rmp, dn, up, valid, over, under, code, count, channel, cal_done};

endmodule
