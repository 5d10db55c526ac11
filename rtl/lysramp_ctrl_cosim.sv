// lysramp controller for d_cosim

// vlnggen orders d_cosim ports by Verilator's port list, so the controller
// is wrapped with one input vector and its outputs in two vectors, mapped
// most significant bit first. The shim reads each port's bits with a 32-bit
// shift, so a port over 32 bits wide returns wrong bits. The two output
// halves are declared in alphabetical order, which is also Verilator's order
// for ports of one width.
module lysramp_ctrl_cosim (
    input  logic [4:0]  inputs,
    output logic [17:0] outputs_high,
    output logic [17:0] outputs_low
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

  assign {outputs_high, outputs_low} = {trk0, trk1, trkc, top, irst, rmp, dn, up, valid, over, under, code, count,
                                        channel, cal_done};

endmodule
