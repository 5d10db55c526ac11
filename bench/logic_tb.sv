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

  typedef struct {
    real vin;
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
  real         vin = 1.0;

  int          checks = 0;
  int          failures = 0;
  string       level_labels[$];
  result_t     level_results[$];

  lysramp_ctrl controller (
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

  lysramp_model converter (
      .vin (vin),
      .trk (trk),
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
    if (actual == expected) begin
      $display("pass %s = %0d", label, actual);
    end else begin
      failures++;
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
    if (pulse && first == 0) begin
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
    if (expected.clearance < MARGIN) begin
      failures++;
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

  initial begin
    string   params_name;
    result_t interrupted;
    result_t resumed;
    realtime frame_zero;
    realtime reset_at;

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
    vin = level_results[0].vin;
    wait_until(frame_zero - 1.25);
    rst_n = 1'b1;

    // Convert the levels back to back
    for (int index = 0; index <= level_results.size(); index++) begin
      wait_until(frame_zero + index * FRAME);
      vin = (index < level_results.size()) ? level_results[index].vin : interrupted.vin;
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
    check("reset trk", int'(trk), 1);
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
    vin = resumed.vin;
    wait_until(frame_zero + READ_DELAY);
    check("valid after the interrupted frame", int'(valid), 0);
    wait_until(frame_zero + FRAME);
    vin = interrupted.vin;
    wait_until(frame_zero + FRAME + READ_DELAY - 2.5);
    check("valid before the result after reset", int'(valid), 0);
    wait_until(frame_zero + FRAME + READ_DELAY);
    check_result("after_reset", resumed);

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
