// lysramp controller testbench around the model

`timescale 1ns / 1fs

module logic_tb;

  import lysramp_model_pkg::*;
  import model_params_pkg::*;

  localparam real PERIOD = 5.0;
  localparam real FRAME = 6250.0;
  localparam real FIRST_EDGE = 2.5;
  localparam real READ_DELAY = 3 * PERIOD + 1.25;

  // Phase edges and window samples within a frame
  localparam real RMP_RISE = 430.0;
  localparam real DN_RISE = 490.0;
  localparam real UP_RISE = 3370.0;
  localparam real FIRST_SAMPLE = 490.0;
  localparam real SAMPLE = 2.5;
  localparam int  LAST_SAMPLE = 2303;
  localparam real MARGIN = 0.05;

  // Calibration level of the RTL, 1.70 V
  localparam int  CAL_COUNT = 1152;

  typedef struct {
    real vin;
    bit  early;
    int  code;
    int  count;
    bit  under;
    bit  over;
    int  high;
    real cmp_rise;
    real cmp_fall;
    real clearance;
  } result_t;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        cmp;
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
  real         vin0 = 1.0;
  real         vin1 = 1.0;
  real         vcal = 1.0;

  int          checks = 0;
  int          failures = 0;
  int          cal_checks = 0;
  int          cal_failures = 0;
  bit          calibration_case = 1'b0;
  string       level_labels[$];
  result_t     level_results[$];

  lysramp_ctrl #(
      .CAL_COUNT(CAL_COUNT)
  ) controller (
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

  lysramp_model converter (
      .vin0(vin0),
      .vin1(vin1),
      .vcal(vcal),
      .trk0(trk0),
      .trk1(trk1),
      .trkc(trkc),
      .top (top),
      .irst(irst),
      .rmp (rmp),
      .dn  (dn),
      .up  (up),
      .cmp (cmp)
  );

  always #(PERIOD / 2) clk = ~clk;

  // Wait until an absolute time
  task automatic wait_until(input realtime when);
    if (when - $realtime > 1.0e-6) #(when - $realtime);
  endtask

  // Record one check
  task automatic check(input string label, input int actual, input int expected);
    checks++;
    if (calibration_case) cal_checks++;
    if (actual == expected) begin
      $display("pass %s = %0d", label, actual);
    end else begin
      failures++;
      if (calibration_case) cal_failures++;
      $display("FAIL %s = %0d, expected %0d", label, actual, expected);
    end
  endtask

  // Distance of an edge from the nearest window sample
  function automatic real clearance(real moment);
    real position = (moment - FIRST_SAMPLE) / SAMPLE;
    real fraction = position - $floor(position);
    if (position < -MARGIN / SAMPLE || position > LAST_SAMPLE + MARGIN / SAMPLE) return SAMPLE;
    return SAMPLE * ((fraction < 0.5) ? fraction : 1.0 - fraction);
  endfunction

  // Expected result of one frame from the model's equations, noise off
  function automatic result_t expect_result(real level);
    result_t result;
    real     held;
    real     balance;
    real     trip;
    int      first;
    int      last;
    bit      pulse;

    // Find the cmp edges of the frame
    held = level;
    balance = balance_v(held);
    trip = balance + 1.0e-3 * comparator_offset_mv / plate_gain(held);
    pulse = trip > vertex_v;
    if (trip >= start_v) result.cmp_rise = RMP_RISE + delay_fall(held);
    else result.cmp_rise = DN_RISE + ((ramp_fall(trip) > 0.0) ? ramp_fall(trip) : 0.0) + delay_fall(held);
    result.cmp_fall = UP_RISE + ((ramp_rise(trip) > 0.0) ? ramp_rise(trip) : 0.0) + delay_rise(held);
    pulse = pulse && result.cmp_fall > result.cmp_rise;

    // Count the window samples at which cmp is high
    first = int'($floor((result.cmp_rise - FIRST_SAMPLE) / SAMPLE)) + 1;
    last = int'($ceil((result.cmp_fall - FIRST_SAMPLE) / SAMPLE)) - 1;
    if (first < 0) first = 0;
    if (last > LAST_SAMPLE) last = LAST_SAMPLE;
    result.high = (pulse && last >= first) ? last - first + 1 : 0;
    result.clearance = pulse ? ((clearance(result.cmp_rise) < clearance(result.cmp_fall)) ?
                                clearance(result.cmp_rise) : clearance(result.cmp_fall)) : SAMPLE;

    // Derive the outputs
    result.vin = level;
    result.early = pulse && first == 0;
    if (result.early) begin
      result.count = 0;
      result.code = 1023;
      result.under = 1'b0;
      result.over = 1'b1;
    end else begin
      result.count = result.high;
      result.under = result.count < 128;
      result.over = result.count > 2175;
      result.code = result.under ? 0 : result.over ? 1023 : (result.count - 128) / 2;
    end
    return result;
  endfunction

  // Find the lowest input that holds cmp high for at least a number of samples
  function automatic real threshold(int samples);
    real low = vertex_v - 0.1;
    real high = start_v + 0.1;
    real middle;
    repeat (60) begin
      middle = 0.5 * (low + high);
      if (expect_result(middle).high >= samples) high = middle;
      else low = middle;
    end
    return high;
  endfunction

  // Pick the input midway between two sample-count thresholds
  function automatic result_t between(int low_samples, int high_samples);
    return expect_result(0.5 * (threshold(low_samples) + threshold(high_samples)));
  endfunction

  // Announce a level and check that its expected result is usable
  task automatic prepare(input string label, input result_t expected, input int intended_code);
    $display("level %s: vin = %.9f V, cmp from %.3f to %.3f ns, expected count %0d code %0d under %0d over %0d",
             label, expected.vin, expected.cmp_rise, expected.cmp_fall, expected.count, expected.code,
             expected.under, expected.over);
    check({label, " expected code"}, expected.code, intended_code);
    checks++;
    if (calibration_case) cal_checks++;
    if (expected.clearance < MARGIN) begin
      failures++;
      if (calibration_case) cal_failures++;
      $display("FAIL %s: an edge lies %.3f ns from a sample, so the expected count is ambiguous", label,
               expected.clearance);
    end else begin
      $display("pass %s: edges clear samples by %.3f ns", label, expected.clearance);
    end
  endtask

  // Add a level to the back-to-back run
  task automatic add_level(input string label, input result_t result, input int intended_code);
    level_labels.push_back(label);
    level_results.push_back(result);
    prepare(label, result, intended_code);
  endtask

  // Check a latched result against its expectation
  task automatic check_result(input string label, input result_t expected);
    check({label, " count"}, int'(count), expected.count);
    check({label, " code"}, int'(code), expected.code);
    check({label, " under"}, int'(under), int'(expected.under));
    check({label, " over"}, int'(over), int'(expected.over));
    check({label, " valid"}, int'(valid), 1);
  endtask

  // Controller state as the frames should leave it
  int      expect_frame;
  bit      expect_pending;
  int      expect_cal_frames;
  int      expect_cal_results;
  int      expect_sum;
  int      expect_correction;
  bit      expect_cal_done;
  bit      expect_sel;
  bit      awaiting;
  string   awaited_label;
  int      awaited_source;
  int      awaited_raw;
  result_t awaited;
  realtime frame_start;

  // Clear the expected state as reset does
  task automatic expect_reset();
    expect_frame = 0;
    expect_pending = 1'b0;
    expect_cal_frames = 0;
    expect_cal_results = 0;
    expect_sum = 0;
    expect_correction = 0;
    expect_cal_done = 1'b0;
    awaiting = 1'b0;
  endtask

  // Divide rounding toward minus infinity
  function automatic int floor_quarter(int value);
    return (value >= 0) ? value / 4 : -((3 - value) / 4);
  endfunction

  // Take the correction off a raw result as the counter's preload does
  function automatic result_t corrected(result_t raw, int correction);
    result_t result = raw;
    int      total = raw.high - correction;
    if (raw.early) return raw;
    result.count = (total < 0) ? 0 : total;
    result.under = total < 128;
    result.over = total > 2175;
    result.code = result.under ? 0 : result.over ? 1023 : (total - 128) / 2;
    return result;
  endfunction

  // Find a held level that reads a sample count, or the next count up
  function automatic result_t level_for(int samples);
    result_t result;
    for (int target = samples; target < samples + 4; target++) begin
      result = between(target, target + 1);
      if (result.high == target && result.clearance >= MARGIN) return result;
    end
    return between(samples, samples + 2);
  endfunction

  // Announce a level by its expected sample count
  task automatic prepare_count(input string label, input result_t expected);
    $display("level %s: held %.9f V, cmp from %.3f to %.3f ns, raw count %0d", label, expected.vin,
             expected.cmp_rise, expected.cmp_fall, expected.high);
    checks++;
    cal_checks++;
    if (expected.clearance < MARGIN) begin
      failures++;
      cal_failures++;
      $display("FAIL %s: an edge lies %.3f ns from a sample, so the expected count is ambiguous", label,
               expected.clearance);
    end
  endtask

  // Reset the controller 1.25 ns after a rising edge and start frame 0
  task automatic restart(input string label);
    rst_n = 1'b0;
    #1;
    check({label, " trk0"}, int'(trk0), 1);
    check({label, " trk1"}, int'(trk1), 0);
    check({label, " trkc"}, int'(trkc), 0);
    check({label, " valid"}, int'(valid), 0);
    check({label, " channel"}, int'(channel), 0);
    check({label, " cal_done"}, int'(cal_done), 0);
    frame_start = $realtime - 1.0 + 4 * PERIOD + 3.75;
    wait_until(frame_start - 1.25);
    rst_n = 1'b1;
    expect_reset();
  endtask

  // Convert one frame and check the result of the one before it
  // Each level is the one held through its position, and its input is
  // driven with that position's path difference taken off. sel is set for
  // the next frame 1 us in, and a request rises at 3 us, while the pulse is
  // high. A frame with interrupt set is cut by reset at cycle 700.
  task automatic convert(input string label, input result_t held0, input result_t held1, input result_t heldc,
                         input bit next_sel, input bit request, input bit interrupt = 1'b0);
    int      source;
    result_t raw;

    // Pick the source as the controller should
    if (expect_cal_frames != 0 && expect_cal_frames < 4) begin
      source = 2;
      expect_cal_frames++;
    end else if (expect_cal_frames == 0 && expect_pending && expect_frame >= 2) begin
      source = 2;
      expect_cal_frames = 1;
      expect_pending = 1'b0;
      expect_sum = 0;
      expect_cal_done = 1'b0;
    end else begin
      source = (expect_frame > 0 && expect_sel) ? 1 : 0;
    end
    raw = (source == 0) ? held0 : (source == 1) ? held1 : heldc;

    // Drive the inputs
    wait_until(frame_start);
    vin0 = held0.vin;
    vin1 = held1.vin - 1.0e-3 * path_vin1_mv;
    vcal = heldc.vin - 1.0e-3 * path_vcal_mv;

    // Check the result of the frame before
    wait_until(frame_start + READ_DELAY);
    if (awaiting) begin
      check_result(awaited_label, awaited);
      check({awaited_label, " channel"}, int'(channel), awaited_source);
      if (awaited_source == 2 && expect_cal_frames != 0) begin
        expect_sum += awaited_raw - CAL_COUNT;
        expect_cal_results++;
        if (expect_cal_results == 4) begin
          expect_correction = floor_quarter(expect_sum + 2);
          expect_cal_done = 1'b1;
          expect_cal_frames = 0;
          expect_cal_results = 0;
          $display("expected correction %0d counts from a summed error of %0d", expect_correction, expect_sum);
        end
      end
    end else begin
      check({label, " valid before the first result"}, int'(valid), 0);
    end
    wait_until(frame_start + 10 * PERIOD + 1.25);
    check({label, " cal_done"}, int'(cal_done), int'(expect_cal_done));

    // Check the tracking position
    wait_until(frame_start + 20 * PERIOD + 1.25);
    check({label, " tracking"}, int'({trk0, trk1, trkc}), 4 >> source);
    wait_until(frame_start + 90 * PERIOD + 1.25);
    check({label, " tracking ended"}, int'({trk0, trk1, trkc}), 0);

    // Expect the result with the correction that the window opens with
    awaiting = 1'b1;
    awaited_label = label;
    awaited_source = source;
    awaited_raw = raw.count;
    awaited = (source == 2) ? raw : corrected(raw, expect_correction);

    // Set sel and raise the request
    wait_until(frame_start + 1000.0);
    sel = next_sel;
    expect_sel = next_sel;
    if (request) begin
      wait_until(frame_start + 3000.0);
      cal_req = 1'b1;
      if (expect_cal_frames == 0) expect_pending = 1'b1;
      wait_until(frame_start + 3050.0);
      cal_req = 1'b0;
    end
    expect_frame++;

    // Cut the frame by reset, or move to the next
    if (interrupt) begin
      wait_until(frame_start + 700 * PERIOD + 1.25);
      restart({label, " reset"});
    end else begin
      frame_start += FRAME;
    end
  endtask

  initial begin
    string   params_name;
    result_t interrupted;
    result_t resumed;
    realtime frame_zero;
    realtime reset_at;
    result_t fixed;
    result_t level_low;
    result_t level_mid;
    result_t level_high;
    result_t cal_first[4];
    result_t cal_second[4];

    if (!$value$plusargs("params=%s", params_name)) $fatal(1, "logic_tb: +params is missing");
    load(params_name, 1, 1'b0);

    // Choose the levels
    add_level("code_0", between(128, 130), 0);
    add_level("code_1", between(130, 132), 1);
    add_level("code_511", between(1150, 1152), 511);
    add_level("code_512", between(1152, 1154), 512);
    add_level("code_1022", between(2172, 2174), 1022);
    add_level("code_1023", between(2174, 2176), 1023);
    add_level("under", between(64, 66), 0);
    add_level("over", between(2296, 2297), 1023);
    add_level("above_start", expect_result(start_v + 0.05), 1023);
    interrupted = between(1150, 1152);
    prepare("interrupted", interrupted, 511);
    resumed = between(1528, 1530);
    prepare("after_reset", resumed, 700);

    // Release reset between clock edges
    frame_zero = FIRST_EDGE + 4 * PERIOD;
    vin0 = level_results[0].vin;
    wait_until(frame_zero - 1.25);
    rst_n = 1'b1;

    // Convert the levels back to back
    for (int index = 0; index <= level_results.size(); index++) begin
      wait_until(frame_zero + index * FRAME);
      vin0 = (index < level_results.size()) ? level_results[index].vin : interrupted.vin;
      if (index == 1) begin
        wait_until(frame_zero + FRAME + READ_DELAY - 2.5);
        check("valid before the first result", int'(valid), 0);
      end
      if (index > 0) begin
        wait_until(frame_zero + index * FRAME + READ_DELAY);
        check_result(level_labels[index - 1], level_results[index - 1]);
      end
    end

    // Reset the controller while the interrupted frame's pulse is high
    reset_at = frame_zero + level_results.size() * FRAME + 700 * PERIOD + 1.25;
    wait_until(reset_at - 2.5);
    check("cmp before reset", int'(cmp), 1);
    wait_until(reset_at);
    rst_n = 1'b0;
    #1;
    check("reset code", int'(code), 0);
    check("reset count", int'(count), 0);
    check("reset under", int'(under), 0);
    check("reset over", int'(over), 0);
    check("reset valid", int'(valid), 0);
    check("reset trk0", int'(trk0), 1);
    check("reset trk1", int'(trk1), 0);
    check("reset trkc", int'(trkc), 0);
    check("reset channel", int'(channel), 0);
    check("reset cal_done", int'(cal_done), 0);
    check("reset top", int'(top), 1);
    check("reset irst", int'(irst), 1);
    check("reset rmp", int'(rmp), 0);
    check("reset dn", int'(dn), 0);
    check("reset up", int'(up), 0);
    check("reset cmp", int'(cmp), 0);

    // Convert one level after reset
    frame_zero = reset_at + 4 * PERIOD + 3.75;
    wait_until(frame_zero - 1.25);
    rst_n = 1'b1;
    wait_until(frame_zero);
    vin0 = resumed.vin;
    wait_until(frame_zero + READ_DELAY);
    check("valid after the interrupted frame", int'(valid), 0);
    wait_until(frame_zero + FRAME);
    vin0 = interrupted.vin;
    wait_until(frame_zero + FRAME + READ_DELAY - 2.5);
    check("valid before the result after reset", int'(valid), 0);
    wait_until(frame_zero + FRAME + READ_DELAY);
    check_result("after_reset", resumed);

    // Calibrate, with the channel changing
    calibration_case = 1'b1;
    restart("calibration start");
    fixed = expect_result(1.2);
    level_low = level_for(200);
    level_mid = level_for(728);
    level_high = level_for(2102);
    prepare_count("vin 1.05 V", level_low);
    prepare_count("vin code 300", level_mid);
    prepare_count("vin 2.35 V", level_high);
    cal_first[0] = level_for(1160);
    cal_first[1] = level_for(1163);
    cal_first[2] = level_for(1157);
    cal_first[3] = level_for(1171);
    cal_second[0] = level_for(1150);
    cal_second[1] = level_for(1141);
    cal_second[2] = level_for(1148);
    cal_second[3] = level_for(1147);
    for (int index = 0; index < 4; index++) begin
      prepare_count($sformatf("first calibration %0d", index), cal_first[index]);
      prepare_count($sformatf("second calibration %0d", index), cal_second[index]);
    end

    // Request during the start-up hold, with vin1 at 2.35 V ahead of the calibration
    convert("hold frame 0", level_mid, level_high, level_low, 1'b1, 1'b1);
    convert("hold frame 1", level_mid, level_high, level_low, 1'b1, 1'b0);

    // Sum four unequal vcal frames, with requests during the calibration
    convert("first vcal 0", level_low, level_high, cal_first[0], 1'b1, 1'b0);
    convert("first vcal 1", level_low, level_high, cal_first[1], 1'b1, 1'b1);
    convert("first vcal 2", level_low, level_high, cal_first[2], 1'b1, 1'b0);
    convert("first vcal 3", level_low, level_high, cal_first[3], 1'b0, 1'b1);

    // Convert both channels with the correction
    convert("corrected vin0 1.05 V", level_low, level_high, cal_first[0], 1'b1, 1'b0);
    convert("corrected vin1 2.35 V", level_low, level_high, cal_first[0], 1'b0, 1'b0);
    convert("corrected vin0 code 300", level_mid, level_high, cal_first[0], 1'b1, 1'b0);
    convert("corrected vin1 code 300", level_low, level_mid, cal_first[0], 1'b0, 1'b0);
    check("first correction", expect_correction, 11);

    // Saturate at 0 with a positive correction
    convert("corrected count 127", level_for(expect_correction + 127), fixed, fixed, 1'b0, 1'b0);
    convert("corrected count 128", level_for(expect_correction + 128), fixed, fixed, 1'b0, 1'b0);
    convert("short pulse", level_for(5), fixed, fixed, 1'b0, 1'b0);
    convert("below the range", expect_result(vertex_v - 0.05), fixed, fixed, 1'b0, 1'b1);

    // Recalibrate with the correction stored
    convert("second vcal 0", level_mid, fixed, cal_second[0], 1'b0, 1'b0);
    convert("second vcal 1", level_mid, fixed, cal_second[1], 1'b0, 1'b0);
    convert("second vcal 2", level_mid, fixed, cal_second[2], 1'b0, 1'b0);
    convert("second vcal 3", level_mid, fixed, cal_second[3], 1'b0, 1'b0);
    convert("recorrected vin0 code 300", level_mid, fixed, fixed, 1'b0, 1'b0);
    check("second correction", expect_correction, -5);

    // Saturate at 1023 with a negative correction
    convert("corrected count 2175", level_for(expect_correction + 2175), fixed, fixed, 1'b0, 1'b0);
    convert("corrected count over 2175", level_for(expect_correction + 2176), fixed, fixed, 1'b0, 1'b0);
    convert("above the start", expect_result(start_v + 0.05), fixed, fixed, 1'b1, 1'b1);

    // Reset during a calibration
    convert("third vcal 0", level_mid, level_mid, cal_first[0], 1'b1, 1'b0);
    convert("third vcal 1", level_mid, level_mid, cal_first[1], 1'b1, 1'b0, 1'b1);
    convert("after reset vin0 2.35 V", level_high, level_low, fixed, 1'b1, 1'b0);
    convert("after reset vin1 1.05 V", level_high, level_low, fixed, 1'b0, 1'b0);
    convert("after reset vin0 code 300", level_mid, level_low, fixed, 1'b0, 1'b1);
    check("correction after reset", expect_correction, 0);

    // Reset with a correction stored
    convert("fourth vcal 0", level_mid, level_low, cal_second[0], 1'b0, 1'b0);
    convert("fourth vcal 1", level_mid, level_low, cal_second[1], 1'b0, 1'b0);
    convert("fourth vcal 2", level_mid, level_low, cal_second[2], 1'b0, 1'b0);
    convert("fourth vcal 3", level_mid, level_low, cal_second[3], 1'b0, 1'b0);
    convert("before reset vin0 code 300", level_mid, level_low, fixed, 1'b0, 1'b0);
    check("correction before reset", expect_correction, -5);
    convert("stored correction", level_mid, level_low, fixed, 1'b0, 1'b0, 1'b1);
    convert("cleared correction", level_mid, level_low, fixed, 1'b0, 1'b0);
    convert("last frame", level_mid, level_low, fixed, 1'b0, 1'b0);
    check("correction after the second reset", expect_correction, 0);

    $display("cal_checks = %0d", cal_checks);
    $display("cal_failures = %0d", cal_failures);

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
