// Controller reset testbench

`timescale 1ns / 1ps

module ctrl_reset_tb;

  localparam real PERIOD = 5.0;

  logic        clk = 1'b0;
  logic        rst_n;
  logic        cmp = 1'b0;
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
  logic [15:0] lfsr = 16'hace1;

  integer unknown_outputs = 0;
  integer failures = 0;
  integer checks = 0;

  wire [30:0] outputs = {trk, top, irst, rmp, dn, up, valid, over, under, code, count};

  lysramp_ctrl dut (
      .clk  (clk),
      .rst_n(rst_n),
      .cmp  (cmp),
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

  always #(PERIOD / 2) clk = ~clk;

  // Toggle cmp pseudo-randomly every 37 ns
  always #37 begin
    lfsr = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
    cmp  = lfsr[0];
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
    if (outputs !== {7'b1110000, 2'b00, 10'd0, 12'd0}) begin
      $display("FAIL %s: reset state %b", label, outputs);
      failures = failures + 1;
    end else begin
      $display("%s: reset state correct", label);
    end
  endtask

  // Reset, run, reset mid-frame and run again
  // Reset is driven from x at time 0, so the flip-flops see a falling edge
  // as they would at power-up.
  initial begin
    rst_n = 1'b0;
    #1;
    check_reset("power-up reset");

    #100 rst_n = 1'b1;
    #20000;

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
