// Controller reset testbench

`timescale 1ns / 1ps

module ctrl_reset_tb;

  localparam real PERIOD = 5.0;

  logic        clk = 1'b0;
  logic        rst_n;
  logic        cmp = 1'b0;
  logic        sel = 1'b0;
  logic        cal_req = 1'b0;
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
  logic [15:0] lfsr = 16'hace1;

  integer unknown_outputs = 0;
  integer failures = 0;
  integer checks = 0;

  wire [35:0] outputs = {trk0, trk1, trkc, top, irst, rmp, dn, up, valid, over, under, code, count, channel,
                         cal_done};

  lysramp_ctrl dut (
      .clk     (clk),
      .rst_n   (rst_n),
      .cmp     (cmp),
      .sel     (sel),
      .cal_req (cal_req),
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

  always #(PERIOD / 2) clk = ~clk;

  // Toggle cmp pseudo-randomly every 37 ns
  always #37 begin
    lfsr = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
    cmp  = lfsr[0];
  end

  // Change the channel pseudo-randomly every 1.3 us
  always #1300 sel = lfsr[3];

  // Request a calibration during the start-up hold and another near the mid-frame reset
  initial begin
    #1000 cal_req = 1'b1;
    #50 cal_req = 1'b0;
    #39000 cal_req = 1'b1;
    #50 cal_req = 1'b0;
  end

  // Check for unknown outputs after both clock edges
  always @(clk) begin
    #1;
    checks = checks + 1;
    if ($isunknown(outputs)) begin
      if (unknown_outputs < 10) $display("FAIL unknown output at %0t ns: %b", $time, outputs);
      unknown_outputs = unknown_outputs + 1;
    end
  end

  // Check the reset state
  task automatic check_reset(input string label);
    if (outputs !== {9'b100110000, 2'b00, 10'd0, 12'd0, 2'd0, 1'b0}) begin
      $display("FAIL %s: reset state %b", label, outputs);
      failures = failures + 1;
    end else begin
      $display("%s: reset state correct", label);
    end
  endtask

  // Reset, calibrate, reset mid-frame during the next calibration and run again
  // Reset is driven from x at time 0, so the flip-flops see a falling edge
  // as they would at power-up.
  initial begin
    rst_n = 1'b0;
    #1;
    check_reset("power-up reset");

    #100 rst_n = 1'b1;
    #42800;
    if (cal_done !== 1'b1) begin
      $display("FAIL before the second calibration: cal_done %b", cal_done);
      failures = failures + 1;
    end
    #1000;
    if (trkc !== 1'b1 || cal_done !== 1'b0) begin
      $display("FAIL in the second calibration: trkc %b cal_done %b", trkc, cal_done);
      failures = failures + 1;
    end else begin
      $display("second calibration running before the mid-frame reset");
    end
    #1200;

    rst_n = 1'b0;
    #0.5;
    check_reset("mid-frame reset");

    #21 rst_n = 1'b1;
    #14000;

    $display("checks = %0d", checks);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("failures = %0d", failures + unknown_outputs);
    $finish;
  end

endmodule
