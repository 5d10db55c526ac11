// Controller known-answer testbench

`timescale 1ns / 1ps

module ctrl_tb;

  // Window samples are 2.5 ns apart from 490 ns into the frame, and a pulse
  // covering samples first to first + samples - 1 has its edges half a
  // sample outside them.
  localparam real PERIOD = 5.0;
  localparam real FRAME = 6250.0;
  localparam real FIRST_SAMPLE = 490.0;
  localparam real START = 102.5;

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

  integer failures = 0;
  integer first;
  integer samples;
  integer expect_count;
  integer expect_code;
  integer expect_under;
  integer expect_over;
  integer cycle;
  integer calibrate;
  integer cal_samples[0:3];
  integer expect_corrected;
  integer expect_corrected_code;
  integer frame_index;
  integer samples_read;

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

  // Wait until an absolute time
  task automatic wait_until(input real when);
    if (when > $realtime) #(when - $realtime);
  endtask

  // Drive one pulse in a frame
  task automatic pulse(input integer frame, input integer first_sample, input integer length);
    real base;
    base = START + frame * FRAME + FIRST_SAMPLE - 1.25;
    if (length > 0) begin
      wait_until(base + 2.5 * first_sample);
      cmp = 1'b1;
      wait_until(base + 2.5 * (first_sample + length));
      cmp = 1'b0;
    end
  endtask

  // Check the result latched at cycle 3 of a frame
  task automatic check_result(input integer frame, input string label, input integer count_value,
                              input integer code_value, input integer under_value,
                              input integer over_value);
    wait_until(START + frame * FRAME + 3 * PERIOD - 1.0);
    if (valid !== (frame > 1)) begin
      $display("FAIL %s: valid = %b before the latch", label, valid);
      failures = failures + 1;
    end
    wait_until(START + frame * FRAME + 3 * PERIOD + 1.0);
    $display("%s: count = %0d code = %0d under = %0d over = %0d valid = %0d", label, count, code,
             under, over, valid);
    if (count !== count_value || code !== code_value || under !== under_value[0] ||
        over !== over_value[0] || valid !== 1'b1) begin
      $display("FAIL %s: expected count = %0d code = %0d under = %0d over = %0d valid = 1", label,
               count_value, code_value, under_value, over_value);
      failures = failures + 1;
    end
  endtask

  // Tracking position of a frame: vcal in frames 2 to 5 of a calibration
  function automatic [2:0] tracking(input integer frame);
    tracking = (calibrate != 0 && frame >= 2 && frame <= 5) ? 3'b001 : 3'b100;
  endfunction

  // Check the phases one nanosecond after every rising edge
  always @(posedge clk) begin
    if ($realtime >= START) begin
      cycle = $rtoi(($realtime - START) / PERIOD) % 1250;
      frame_index = $rtoi(($realtime - START) / FRAME);
      #1;
      if ({trk0, trk1, trkc} !== ((cycle < 82) ? tracking(frame_index) : 3'b000) || top !== (cycle < 80) ||
          irst !== (cycle < 60) || rmp !== (cycle >= 86) || dn !== (cycle >= 98 && cycle < 674) ||
          up !== (cycle >= 674)) begin
        $display("FAIL phases in cycle %0d: trk0 %b trk1 %b trkc %b top %b irst %b rmp %b dn %b up %b", cycle,
                 trk0, trk1, trkc, top, irst, rmp, dn, up);
        failures = failures + 1;
      end
    end else if (!rst_n) begin
      #1;
      if ({trk0, trk1, trkc, top, irst, rmp, dn, up, valid, channel, cal_done} !== 12'b100110000000) begin
        $display("FAIL phases in reset: trk0 %b trk1 %b trkc %b top %b irst %b rmp %b dn %b up %b valid %b",
                 trk0, trk1, trkc, top, irst, rmp, dn, up, valid);
        failures = failures + 1;
      end
    end
  end

  // Run the case frame, then a code 512 frame
  // With +calibrate=1, cal_req rises in the case frame, so frames 2 to 5
  // convert vcal with the pulses +cal0 to +cal3, and frame 6 converts code
  // 512 with the stored correction.
  initial begin
    if (!$value$plusargs("calibrate=%d", calibrate)) calibrate = 0;
    if (!$value$plusargs("cal0=%d", samples_read)) samples_read = 1152;
    cal_samples[0] = samples_read;
    if (!$value$plusargs("cal1=%d", samples_read)) samples_read = 1152;
    cal_samples[1] = samples_read;
    if (!$value$plusargs("cal2=%d", samples_read)) samples_read = 1152;
    cal_samples[2] = samples_read;
    if (!$value$plusargs("cal3=%d", samples_read)) samples_read = 1152;
    cal_samples[3] = samples_read;
    if (!$value$plusargs("corrected=%d", expect_corrected)) expect_corrected = 1153;
    if (!$value$plusargs("corrected_code=%d", expect_corrected_code)) expect_corrected_code = 512;
    if (!$value$plusargs("first=%d", first)) first = 576;
    if (!$value$plusargs("samples=%d", samples)) samples = 1153;
    if (!$value$plusargs("count=%d", expect_count)) expect_count = 1153;
    if (!$value$plusargs("code=%d", expect_code)) expect_code = 512;
    if (!$value$plusargs("under=%d", expect_under)) expect_under = 0;
    if (!$value$plusargs("over=%d", expect_over)) expect_over = 0;

    rst_n = 1'b0;
    wait_until(START - 1.5);
    rst_n = 1'b1;

    fork
      begin
        pulse(0, first, samples);
        pulse(1, 576, 1153);
      end
      check_result(1, "case", expect_count, expect_code, expect_under, expect_over);
      if (calibrate != 0) begin
        wait_until(START + 1000.0);
        cal_req = 1'b1;
        wait_until(START + 1050.0);
        cal_req = 1'b0;
      end
    join
    check_result(2, "next", 1153, 512, 0, 0);

    // Calibrate and convert code 512 with the correction
    if (calibrate != 0) begin
      for (integer index = 0; index < 4; index = index + 1) begin
        fork
          pulse(2 + index, 1152 - (cal_samples[index] - 1) / 2, cal_samples[index]);
          if (index > 0) check_result(2 + index, "vcal", cal_samples[index - 1], (cal_samples[index - 1] - 128) / 2,
                                      0, 0);
        join
        if (index > 0 && channel !== 2'd2) begin
          $display("FAIL vcal result reads channel %0d", channel);
          failures = failures + 1;
        end
      end
      fork
        pulse(6, 576, 1153);
        check_result(6, "vcal", cal_samples[3], (cal_samples[3] - 128) / 2, 0, 0);
      join
      wait_until(START + 6 * FRAME + 10 * PERIOD);
      if (cal_done !== 1'b1) begin
        $display("FAIL cal_done = %b after the fourth vcal result", cal_done);
        failures = failures + 1;
      end
      check_result(7, "corrected", expect_corrected, expect_corrected_code, 0, 0);
      if (channel !== 2'd0) begin
        $display("FAIL corrected result reads channel %0d", channel);
        failures = failures + 1;
      end
    end

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
