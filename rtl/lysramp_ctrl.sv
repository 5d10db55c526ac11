// lysramp conversion controller

module lysramp_ctrl #(
    parameter int unsigned CAL_COUNT = 1152
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        cmp,
    input  logic        sel,
    input  logic        cal_req,
    output logic        trk0,
    output logic        trk1,
    output logic        trkc,
    output logic        top,
    output logic        irst,
    output logic        rmp,
    output logic        dn,
    output logic        up,
    output logic [9:0]  code,
    output logic [11:0] count,
    output logic        under,
    output logic        over,
    output logic        valid,
    output logic [1:0]  channel,
    output logic        cal_done
);

  // Frame events, in cycles of clk
  localparam logic [10:0] LAST_CYCLE   = 11'd1249;
  localparam logic [10:0] IRST_FALL    = 11'd60;
  localparam logic [10:0] TOP_FALL     = 11'd80;
  localparam logic [10:0] TRK_FALL     = 11'd82;
  localparam logic [10:0] RMP_RISE     = 11'd86;
  localparam logic [10:0] DN_RISE      = 11'd98;
  localparam logic [10:0] WINDOW_OPEN  = 11'd100;
  localparam logic [10:0] VERTEX       = 11'd674;
  localparam logic [10:0] WINDOW_CLOSE = 11'd2;

  // Count range of codes 0 to 1023
  localparam logic signed [12:0] COUNT_ZERO = 13'sd128;
  localparam logic signed [12:0] COUNT_FULL = 13'sd2175;

  // Sources of a frame, as channel tags them
  localparam logic [1:0] VIN0 = 2'd0;
  localparam logic [1:0] VIN1 = 2'd1;
  localparam logic [1:0] VCAL = 2'd2;

  // Calibration sum
  // The sum starts at four ideal counts plus one and each vcal count is
  // subtracted, so two arithmetic shifts right give minus the rounded mean
  // error directly and no negation is needed before the preload.
  localparam logic [2:0]         CAL_FRAMES  = 3'd4;
  localparam logic signed [13:0] SUM_START   = 14'(4 * CAL_COUNT + 1);
  localparam logic [1:0]         HOLD_FRAMES = 2'd2;

  logic [10:0]        cycle;
  logic [10:0]        cycle_next;
  logic               starting;
  logic [1:0]         rise_sync;
  logic [1:0]         fall_sync;
  logic               window;
  logic               window_next;
  logic               early;
  logic               opening;
  logic               closing;
  logic               latched;
  logic signed [12:0] count_rise;
  logic [10:0]        count_fall;
  logic [10:0]        count_fall_held;
  logic signed [12:0] total;

  logic [1:0]         sel_sync;
  logic [1:0]         request_sync;
  logic               request_seen;
  logic               request_rise;
  logic               pending;
  logic [1:0]         frames_started;
  logic [2:0]         cal_frames;
  logic [2:0]         cal_results;
  logic               calibrating;
  logic               cal_continues;
  logic               cal_starts;
  logic               storing;
  logic [1:0]         source;
  logic [1:0]         source_next;
  logic [1:0]         tracked;
  logic [1:0]         window_source;
  logic signed [13:0] sum;
  logic signed [11:0] preload;

  assign cycle_next  = (cycle == LAST_CYCLE) ? 11'd0 : cycle + 11'd1;
  assign starting    = cycle == LAST_CYCLE;
  assign window_next = (cycle_next == WINDOW_OPEN) || (window && cycle_next != WINDOW_CLOSE);
  assign total       = count_rise + $signed({2'b00, count_fall_held});

  // Step the frame cycle
  // Reset parks the counter on the last cycle, so the first rising edge
  // after release starts cycle 0 of the first frame.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) cycle <= LAST_CYCLE;
    else        cycle <= cycle_next;
  end

  // Synchronise sel and cal_req
  // Reset clears both synchronisers, so the first frame after reset always
  // converts vin0 whatever sel holds.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      sel_sync     <= 2'b00;
      request_sync <= 2'b00;
      request_seen <= 1'b0;
    end else begin
      sel_sync     <= {sel_sync[0], sel};
      request_sync <= {request_sync[0], cal_req};
      request_seen <= request_sync[1];
    end
  end

  assign request_rise = request_sync[1] && !request_seen;

  // Pick the source of the next frame
  // A calibration waits for the start-up hold and for the end of the one
  // before it, so its vcal frames always follow each other.
  assign calibrating   = cal_frames != 3'd0;
  assign cal_continues = calibrating && cal_frames != CAL_FRAMES;
  assign cal_starts    = !calibrating && pending && frames_started == HOLD_FRAMES;
  assign storing       = cal_results == CAL_FRAMES;

  assign source_next = (cal_starts || cal_continues) ? VCAL : sel_sync[1] ? VIN1 : VIN0;

  assign tracked = starting ? source_next : source;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)        source <= VIN0;
    else if (starting) source <= source_next;
  end

  // Count the frames of the start-up hold
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)                                         frames_started <= 2'd0;
    else if (starting && frames_started != HOLD_FRAMES) frames_started <= frames_started + 2'd1;
  end

  // Hold a request until its calibration starts
  // A request that rises while a calibration runs is dropped, because the
  // running one already converts vcal after the request.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)                            pending <= 1'b0;
    else if (starting && cal_starts)       pending <= 1'b0;
    else if (request_rise && !calibrating) pending <= 1'b1;
  end

  // Decode the phases one edge ahead
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      trk0 <= 1'b1;
      trk1 <= 1'b0;
      trkc <= 1'b0;
      top  <= 1'b1;
      irst <= 1'b1;
      rmp  <= 1'b0;
      dn   <= 1'b0;
      up   <= 1'b0;
    end else begin
      trk0 <= cycle_next < TRK_FALL && tracked == VIN0;
      trk1 <= cycle_next < TRK_FALL && tracked == VIN1;
      trkc <= cycle_next < TRK_FALL && tracked == VCAL;
      top  <= cycle_next < TOP_FALL;
      irst <= cycle_next < IRST_FALL;
      rmp  <= cycle_next >= RMP_RISE;
      dn   <= cycle_next >= DN_RISE && cycle_next < VERTEX;
      up   <= cycle_next >= VERTEX;
    end
  end

  // Synchronise cmp on both edges
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) rise_sync <= 2'b00;
    else        rise_sync <= {rise_sync[0], cmp};
  end

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) fall_sync <= 2'b00;
    else        fall_sync <= {fall_sync[0], cmp};
  end

  // Count rising-edge samples
  // A pulse already high at the first sample is an overrange input or a
  // late settling ramp, so it stops the count for the whole frame. The
  // counter starts from minus the correction, except on vcal frames, so the
  // result path needs no second adder.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      window        <= 1'b0;
      early         <= 1'b0;
      opening       <= 1'b0;
      count_rise    <= '0;
      window_source <= VIN0;
    end else begin
      window  <= window_next;
      opening <= cycle_next == WINDOW_OPEN;
      if (cycle_next == WINDOW_OPEN) begin
        early         <= rise_sync[1];
        count_rise    <= (source == VCAL) ? 13'sd0 : 13'(preload);
        window_source <= source;
      end else if (window_next && !early) begin
        count_rise <= count_rise + $signed({12'd0, rise_sync[1]});
      end
    end
  end

  // Count falling-edge samples
  // The opening cycle is decoded at the rising edge ahead, to keep the cycle
  // counter's compare out of this half-cycle path.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      count_fall <= '0;
    end else if (window) begin
      if (opening)
        count_fall <= early ? 11'd0 : {10'd0, fall_sync[1]};
      else if (!early)
        count_fall <= count_fall + {10'd0, fall_sync[1]};
    end
  end

  // Hand the falling-edge count to the rising edge
  // The window closes at the edge that starts cycle 2, half a cycle after the
  // last falling-edge sample. The count is held there and summed a cycle
  // later, so no adder sits in a half-cycle path.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      closing         <= 1'b0;
      latched         <= 1'b0;
      count_fall_held <= '0;
    end else begin
      closing         <= window && !window_next;
      latched         <= closing;
      count_fall_held <= count_fall;
    end
  end

  // Latch the result
  // The result changes only at the edge that starts cycle 3 of a frame, and
  // valid stays asserted from the first latch after reset. An early pulse
  // reads over with count 0, and a corrected count below zero reads 0.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      code    <= '0;
      count   <= '0;
      under   <= 1'b0;
      over    <= 1'b0;
      valid   <= 1'b0;
      channel <= VIN0;
    end else if (closing) begin
      valid   <= 1'b1;
      channel <= window_source;
      if (early) begin
        count <= '0;
        code  <= 10'd1023;
        under <= 1'b0;
        over  <= 1'b1;
      end else begin
        count <= total[12] ? 12'd0 : total[11:0];
        under <= total < COUNT_ZERO;
        over  <= total > COUNT_FULL;
        if (total < COUNT_ZERO)
          code <= 10'd0;
        else if (total > COUNT_FULL)
          code <= 10'd1023;
        else
          code <= 10'(11'(total - COUNT_ZERO) >> 1);
      end
    end
  end

  // Sum the vcal counts of a calibration
  // Only results tagged vcal are summed, a cycle after their latch, from the
  // registered count.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      cal_frames  <= 3'd0;
      cal_results <= 3'd0;
      sum         <= '0;
    end else if (storing) begin
      cal_frames  <= 3'd0;
      cal_results <= 3'd0;
    end else begin
      if (starting && (cal_starts || cal_continues)) cal_frames <= cal_frames + 3'd1;
      if (starting && cal_starts) begin
        sum <= SUM_START;
      end else if (latched && channel == VCAL && calibrating) begin
        sum         <= sum - $signed({2'b00, count});
        cal_results <= cal_results + 3'd1;
      end
    end
  end

  // Store the correction once the four vcal results are in
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      preload  <= '0;
      cal_done <= 1'b0;
    end else if (storing) begin
      preload  <= sum[13:2];
      cal_done <= 1'b1;
    end else if (starting && cal_starts) begin
      cal_done <= 1'b0;
    end
  end

endmodule
