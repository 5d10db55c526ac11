// lysramp model sweep testbench

`timescale 1ns / 1fs

module model_tb;

  import lysramp_model_pkg::*;
  import model_params_pkg::*;

  // Frame 0 starts at the first rising edge after reset, and each result is
  // read 1.25 ns after the edge that starts cycle 3 of the next frame.
  localparam real PERIOD = 5.0;
  localparam real FRAME = 6250.0;
  localparam real FIRST_FRAME = 22.5;
  localparam real READ_DELAY = 3 * PERIOD + 1.25;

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
  real         vin0 = 0.0;
  real         vin1 = 0.0;
  real         vcal = 1.70;
  real         levels[$];

  lysramp_ctrl controller (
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

  // Read a required plusarg as text
  function automatic string required(string name);
    string text;
    if (!$value$plusargs({name, "=%s"}, text)) $fatal(1, "model_tb: +%s is missing", name);
    return text;
  endfunction

  // Read a required real plusarg
  function automatic real real_arg(string name);
    string text = required(name);
    if (!is_number(text)) $fatal(1, "model_tb: +%s=%s is not a number", name, text);
    return text.atoreal();
  endfunction

  // Read a required count plusarg
  function automatic int count_arg(string name, int least);
    string text = required(name);
    if (!is_count(text) || text.len() > 9 || text.atoi() < least)
      $fatal(1, "model_tb: +%s=%s must be an integer of at least %0d", name, text, least);
    return text.atoi();
  endfunction

  // Read the levels file
  function automatic void read_levels(string file_name);
    int    fd;
    int    line_number = 0;
    string line;
    string level;
    fd = $fopen(file_name, "r");
    if (fd == 0) $fatal(1, "model_tb: cannot open levels file %s", file_name);
    while ($fgets(line, fd) > 0) begin
      line_number++;
      level = word(line, 0);
      if (level == "" || level.substr(0, 0) == "#") continue;
      if (word_count(line) != 1 || !is_number(level))
        $fatal(1, "model_tb: %s line %0d: expected one level in volts", file_name, line_number);
      levels.push_back(level.atoreal());
    end
    $fclose(fd);
    if (levels.size() == 0) $fatal(1, "model_tb: %s holds no level", file_name);
  endfunction

  // Wait until an absolute time
  task automatic wait_until(input realtime when);
    if (when - $realtime > 1.0e-6) #(when - $realtime);
  endtask

  initial begin
    string           params_name;
    string           out_file;
    string           mode;
    string           text;
    longint unsigned seed;
    bit              noise;
    int              fd;
    int              points;
    int              cycles;
    real             start;
    real             stop;
    real             amplitude;
    real             centre;
    real             first_frame;

    // Read the plusargs
    params_name = required("params");
    out_file = required("out");
    mode = required("mode");
    seed = 1;
    if ($value$plusargs("seed=%s", text)) begin
      if (!is_count(text)) $fatal(1, "model_tb: +seed=%s is not an unsigned integer", text);
      seed = to_count(text);
    end
    noise = 1'b1;
    if ($value$plusargs("noise=%s", text)) begin
      if (text != "0" && text != "1") $fatal(1, "model_tb: +noise=%s must be 0 or 1", text);
      noise = text == "1";
    end

    // Convert vin1 instead when asked
    // The controller reads sel through a synchroniser that reset clears, so
    // the first frame after reset always converts vin0 and is not recorded.
    if ($value$plusargs("sel=%s", text)) begin
      if (text != "0" && text != "1") $fatal(1, "model_tb: +sel=%s must be 0 or 1", text);
      sel = text == "1";
    end
    first_frame = sel ? FIRST_FRAME + FRAME : FIRST_FRAME;

    // Build the input levels
    if (mode == "sweep") begin
      start = real_arg("start");
      stop = real_arg("stop");
      points = count_arg("points", 2);
      for (int index = 0; index < points; index++) levels.push_back(start + (stop - start) * index / (points - 1));
    end else if (mode == "sine") begin
      points = count_arg("samples", 1);
      cycles = count_arg("cycles", 0);
      amplitude = real_arg("amplitude");
      centre = real_arg("centre");
      for (int index = 0; index < points; index++)
        levels.push_back(centre + amplitude * $sin(2.0 * PI * cycles * index / points));
    end else if (mode == "levels") begin
      read_levels(required("levels"));
    end else begin
      $fatal(1, "model_tb: +mode=%s is not sweep, sine or levels", mode);
    end

    load(params_name, seed, noise);
    fd = $fopen(out_file, "w");
    if (fd == 0) $fatal(1, "model_tb: cannot write %s", out_file);
    $fdisplay(fd, "# index vin_v code count under over valid");

    // Release reset between clock edges
    vin0 = levels[0];
    vin1 = levels[0];
    wait_until(FIRST_FRAME - 1.25);
    rst_n = 1'b1;

    // Apply each level at its frame's start and record it after the next
    for (int index = 0; index <= levels.size(); index++) begin
      wait_until(first_frame + index * FRAME);
      if (index < levels.size()) begin
        if (sel) vin1 = levels[index];
        else vin0 = levels[index];
      end
      if (index > 0) begin
        wait_until(first_frame + index * FRAME + READ_DELAY);
        if (channel != {1'b0, sel}) $fatal(1, "model_tb: result %0d reads channel %0d, not %0d", index - 1, channel, sel);
        $fdisplay(fd, "%0d %.10e %0d %0d %0d %0d %0d", index - 1, levels[index - 1], code, count, under, over,
                  valid);
      end
    end
    $fclose(fd);

    $display("model_tb: %0d conversions", levels.size());
    $display("model_tb: simulated time %.3f us", $realtime / 1000.0);
    $finish;
  end

endmodule
