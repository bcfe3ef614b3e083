// Count windows and lock detector

module lock_detector #(
  parameter int FINE_BITS = 12,
  parameter int WINDOW_CYCLES = 32,
  parameter int LOCK_WINDOWS = 4,

  // After a hop from an entry LOCK is judged on 16-cycle windows, two half-windows of 8 cycles,
  // closed at every half, and two good windows in a row (24 cycles) make LOCK. LOCK then rises
  // within 2 us of the release. A 16-cycle window still outlasts the longest BB run of a limit
  // cycle near a code boundary (10 to 15 cycles), so both BB values in each still mean the
  // phase error crosses zero.
  parameter int HALF_CYCLES = 8,
  parameter int SHORT_WINDOWS = 2,

  // The code may wander 8 fine codes (0.02 to 0.07 % of f) over the windows that declare LOCK
  parameter int NEAR_CODES = 8
) (
  input  logic                 clock,
  input  logic                 reset_n,
  input  logic                 run,
  input  logic                 restart,
  input  logic                 short_windows,
  input  logic [3:0]           edges,
  input  logic                 sample,
  input  logic                 bb,
  input  logic                 lock_gear,
  input  logic [FINE_BITS-1:0] fine,
  input  logic                 locked,
  input  logic                 band_step,
  output logic [7:0]           count,
  output logic [2:0]           good_windows,
  output logic [3:0]           settled_windows,
  output logic                 lock_found,
  output logic                 lock_lost
);

  localparam logic [7:0] TARGET = 8'(WINDOW_CYCLES);
  localparam logic [7:0] SHORT_TARGET = 8'(2 * HALF_CYCLES);
  localparam logic signed [FINE_BITS:0] NEAR = (FINE_BITS+1)'(NEAR_CODES);

  logic                 window_end;
  logic                 running;
  logic                 short;
  logic [4:0]           phase;
  logic [7:0]           sum;
  logic [7:0]           total;
  logic                 seen_one;
  logic                 seen_zero;
  logic                 geared;
  logic                 near;
  logic                 clean;
  logic                 opened_locked;
  logic [FINE_BITS-1:0] reference;
  logic signed [FINE_BITS:0] distance;
  logic                 seen_one_now;
  logic                 seen_zero_now;
  logic                 geared_now;
  logic                 near_now;
  logic                 clean_now;
  logic                 half_valid;
  logic [7:0]           half_total;
  logic                 half_one;
  logic                 half_zero;
  logic                 half_geared;
  logic                 half_clean;
  logic [7:0]           window_total;
  logic                 window_one;
  logic                 window_zero;
  logic                 window_geared;
  logic                 window_clean;
  logic [7:0]           target;
  logic                 exact;
  logic                 far;
  logic                 good;

  // Gather this cycle into the running window
  assign distance      = $signed({1'b0, fine}) - $signed({1'b0, reference});
  assign seen_one_now  = seen_one | (sample & bb);
  assign seen_zero_now = seen_zero | (sample & ~bb);
  assign geared_now    = geared & lock_gear;
  assign near_now      = near & (distance <= NEAR) & (distance >= -NEAR);
  assign clean_now     = clean & ~band_step;
  assign total         = sum + 8'(edges);

  // A short window is the half that ends now and the one before it
  assign window_total  = short ? half_total + total : total;
  assign window_one    = seen_one_now | (short & half_one);
  assign window_zero   = seen_zero_now | (short & half_zero);
  assign window_geared = geared_now & (~short | half_geared);
  assign window_clean  = clean_now & (~short | half_clean);

  // Judge the window: exact count, both BB values, lock gear, code within NEAR_CODES of where the
  // run of good windows started, and no band step inside it
  assign target = short ? SHORT_TARGET : TARGET;
  assign exact  = window_total == target;
  assign far    = window_total > target + 8'd1 || window_total + 8'd1 < target;
  assign good   = (~short | half_valid) & exact & window_one & window_zero & window_geared
                & near_now & window_clean;

  assign window_end = running && phase == (short ? 5'(HALF_CYCLES - 1) : 5'(WINDOW_CYCLES - 1));

  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      running         <= 1'b0;
      short           <= 1'b0;
      phase           <= 5'd0;
      sum             <= 8'd0;
      count           <= 8'd0;
      seen_one        <= 1'b0;
      seen_zero       <= 1'b0;
      geared          <= 1'b1;
      near            <= 1'b1;
      clean           <= 1'b1;
      opened_locked   <= 1'b0;
      reference       <= '0;
      half_valid      <= 1'b0;
      half_total      <= 8'd0;
      half_one        <= 1'b0;
      half_zero       <= 1'b0;
      half_geared     <= 1'b0;
      half_clean      <= 1'b0;
      good_windows    <= 3'd0;
      settled_windows <= 4'd0;
      lock_found      <= 1'b0;
      lock_lost       <= 1'b0;
    end else begin
      lock_found <= 1'b0;
      lock_lost  <= 1'b0;

      // Stop while the divider is held, restart at its release
      if (!run || restart) begin
        running         <= restart;
        short           <= short_windows;
        phase           <= 5'd0;
        sum             <= 8'd0;
        seen_one        <= 1'b0;
        seen_zero       <= 1'b0;
        geared          <= 1'b1;
        near            <= 1'b1;
        clean           <= 1'b1;
        opened_locked   <= locked;
        reference       <= fine;
        half_valid      <= 1'b0;
        good_windows    <= 3'd0;
        settled_windows <= 4'd0;

      // Close the window, judge it and open the next
      end else if (window_end) begin
        short         <= short_windows;
        phase         <= 5'd0;
        sum           <= 8'd0;
        count         <= window_total;
        seen_one      <= 1'b0;
        seen_zero     <= 1'b0;
        geared        <= 1'b1;
        near          <= 1'b1;
        clean         <= 1'b1;
        opened_locked <= locked;

        // Keep this half for the next short window
        half_valid  <= short && short_windows;
        half_total  <= total;
        half_one    <= seen_one_now;
        half_zero   <= seen_zero_now;
        half_geared <= geared_now;
        half_clean  <= clean_now;

        if (good) begin
          if (good_windows != 3'd7) good_windows <= good_windows + 3'd1;
          if (good_windows == (short ? 3'(SHORT_WINDOWS - 1) : 3'(LOCK_WINDOWS - 1)))
            lock_found <= 1'b1;
        end else begin
          good_windows <= 3'd0;
          reference    <= fine;
        end

        if (band_step)                       settled_windows <= 4'd0;
        else if (window_geared && window_clean && settled_windows != 4'd15)
                                             settled_windows <= settled_windows + 4'd1;

        if (opened_locked && locked && far) lock_lost <= 1'b1;

      // Gather the cycle
      end else if (running) begin
        phase     <= phase + 5'd1;
        sum       <= total;
        seen_one  <= seen_one_now;
        seen_zero <= seen_zero_now;
        geared    <= geared_now;
        near      <= near_now;
        clean     <= clean_now;
        if (band_step) begin
          good_windows    <= 3'd0;
          settled_windows <= 4'd0;
        end
      end
    end
  end

endmodule
