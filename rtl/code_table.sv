// Per-N code table

module code_table #(
  parameter int FINE_BITS = 12,
  parameter int FRACTION_BITS = 8,
  parameter logic [47:0] IP_DEFAULT = '0,
  parameter logic [47:0] CLIMB_DEFAULT = '0,
  parameter int BAND_STEP_CODES = 3200,
  parameter int BASE_CODES = 3840,
  parameter int THRESHOLD_CODES = 128
) (
  input  logic                                    clock,
  input  logic                                    reset_n,

  input  logic [2:0]                              read_index,
  output logic                                    read_valid,
  output logic                                    read_written,
  output logic [3:0]                              read_band,
  output logic [FINE_BITS+FRACTION_BITS-1:0]      read_accumulator,
  output logic [5:0]                              read_ip,
  output logic [5:0]                              read_climb,
  output logic                                    read_pending,

  input  logic [2:0]                              peek_index,
  output logic                                    peek_valid,
  output logic                                    peek_written,
  output logic [3:0]                              peek_band,
  output logic [FINE_BITS+FRACTION_BITS-1:0]      peek_accumulator,
  output logic [5:0]                              peek_ip,
  output logic [5:0]                              peek_climb,

  input  logic                                    write,
  input  logic [2:0]                              write_index,
  input  logic [3:0]                              write_band,
  input  logic [FINE_BITS+FRACTION_BITS-1:0]      write_accumulator,
  input  logic                                    invalidate,
  input  logic [2:0]                              invalidate_index,
  input  logic                                    preload,
  input  logic [2:0]                              preload_index,
  input  logic [3:0]                              preload_band,
  input  logic [FINE_BITS+FRACTION_BITS-1:0]      preload_accumulator,
  input  logic                                    ip_write,
  input  logic [2:0]                              ip_index,
  input  logic [5:0]                              ip_value,
  input  logic                                    climb_write,
  input  logic [2:0]                              climb_index,
  input  logic [5:0]                              climb_value,

  input  logic                                    drift_start,
  input  logic signed [23:0]                      drift_delta,
  input  logic [3:0]                              drift_band,
  input  logic [2:0]                              drift_skip,
  input  logic [2:0]                              drift_first,
  input  logic [FINE_BITS+FRACTION_BITS-1:0]      band_step
);

  localparam int WIDTH = FINE_BITS + FRACTION_BITS;
  localparam logic [WIDTH-1:0] MID_SCALE = WIDTH'(1) << (WIDTH - 1);
  localparam logic [WIDTH-1:0] FULL_SCALE = '1;
  localparam logic signed [25:0] LOW_THRESHOLD = 26'(THRESHOLD_CODES << FRACTION_BITS);
  localparam logic signed [25:0] HIGH_THRESHOLD =
    26'(((1 << FINE_BITS) - THRESHOLD_CODES) << FRACTION_BITS);

  // DCR conductance of each band at mid code, in fine codes, and its reciprocal in 2^-24
  function automatic logic [16*17-1:0] band_conductances();
    for (int b = 0; b < 16; b++)
      band_conductances[17*b +: 17] = 17'(BASE_CODES + (1 << (FINE_BITS - 1)) + b * BAND_STEP_CODES);
  endfunction

  function automatic logic [16*16-1:0] band_reciprocals();
    for (int b = 0; b < 16; b++)
      band_reciprocals[16*b +: 16] =
        16'((1 << 24) / (BASE_CODES + (1 << (FINE_BITS - 1)) + b * BAND_STEP_CODES));
  endfunction

  localparam logic [16*17-1:0] CONDUCTANCE = band_conductances();
  localparam logic [16*16-1:0] RECIPROCAL = band_reciprocals();

  logic [7:0]       valid;
  logic [7:0]       written;
  logic [3:0]       band [8];
  logic [WIDTH-1:0] accumulator [8];
  logic [5:0]       ip [8];
  logic [5:0]       climb [8];

  // Mover pipeline: ratio, move, write back
  logic               moving;
  logic [3:0]         visit;
  logic signed [23:0] delta;
  logic [15:0]        reciprocal;
  logic [2:0]         skip;
  logic [2:0]         first;
  logic               ratio_valid;
  logic [2:0]         ratio_index;
  logic [16:0]        ratio;
  logic               move_valid;
  logic [2:0]         move_index;
  logic signed [23:0] move;
  logic [2:0]         visit_index;
  logic [16:0]        ratio_next;
  logic signed [41:0] move_wide;
  logic signed [41:0] move_shifted;
  logic signed [25:0] moved;
  logic signed [25:0] rebanded;
  logic [3:0]         moved_band;
  logic [WIDTH-1:0]   moved_accumulator;
  logic               written_by_port;
  logic [7:0]         pending;

  assign read_valid       = valid[read_index];
  assign read_written     = written[read_index];
  assign read_band        = band[read_index];
  assign read_accumulator = accumulator[read_index];
  assign read_ip          = ip[read_index];
  assign read_climb       = climb[read_index];
  assign read_pending     = pending[read_index];

  assign peek_valid       = valid[peek_index];
  assign peek_written     = written[peek_index];
  assign peek_band        = band[peek_index];
  assign peek_accumulator = accumulator[peek_index];
  assign peek_ip          = ip[peek_index];
  assign peek_climb       = climb[peek_index];

  // Scale the locked N's drift to each entry's band: a code is a fraction of the band's
  // conductance, so an entry moves by delta * G(entry band) / G(locked band)
  assign visit_index  = first + visit[2:0];
  assign ratio_next   = 17'((33'(CONDUCTANCE[17*band[visit_index] +: 17]) * 33'(reciprocal)) >> 16);
  assign move_wide    = 42'(delta) * $signed({25'd0, ratio});
  assign move_shifted = move_wide >>> 8;

  // Add the move, then step the band where the code crosses a tracking threshold, as tracking
  // does, up to three steps for a large drift
  always_comb begin
    moved      = $signed({6'd0, accumulator[move_index]}) + 26'(move);
    moved_band = band[move_index];
    rebanded   = moved;
    for (int k = 0; k < 3; k++) begin
      if (rebanded < LOW_THRESHOLD && moved_band != 4'd0) begin
        moved_band = moved_band - 4'd1;
        rebanded   = rebanded + $signed({6'd0, band_step});
      end else if (rebanded > HIGH_THRESHOLD && moved_band != 4'd15) begin
        moved_band = moved_band + 4'd1;
        rebanded   = rebanded - $signed({6'd0, band_step});
      end
    end
  end

  assign moved_accumulator = rebanded < 0                           ? '0
                           : rebanded > $signed({6'd0, FULL_SCALE}) ? FULL_SCALE
                           :                                          rebanded[WIDTH-1:0];

  assign written_by_port = (write && write_index == move_index)
                         || (preload && preload_index == move_index)
                         || (invalidate && invalidate_index == move_index);

  // Run the mover, the entry it is asked for first
  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      moving           <= 1'b0;
      visit            <= 4'd0;
      delta            <= '0;
      reciprocal       <= '0;
      skip             <= 3'd0;
      first            <= 3'd0;
      ratio_valid      <= 1'b0;
      ratio_index      <= 3'd0;
      ratio            <= '0;
      move_valid       <= 1'b0;
      move_index       <= 3'd0;
      move             <= '0;
      pending          <= 8'd0;
    end else begin
      if (drift_start) begin
        moving           <= 1'b1;
        visit            <= 4'd0;
        delta            <= drift_delta;
        reciprocal       <= RECIPROCAL[16*drift_band +: 16];
        skip             <= drift_skip;
        first            <= drift_first;
      end else if (moving) begin
        visit  <= visit + 4'd1;
        moving <= visit != 4'd7;
      end

      ratio_valid <= moving && !drift_start && visit_index != skip && valid[visit_index];
      ratio_index <= visit_index;
      ratio       <= ratio_next;

      move_valid <= ratio_valid;
      move_index <= ratio_index;
      if (move_shifted > 42'sd4194303)       move <= 24'sd4194303;
      else if (move_shifted < -42'sd4194303) move <= -24'sd4194303;
      else                                   move <= move_shifted[23:0];

      // Mark every entry pending from the start of a drift until the mover has passed it. An
      // entry it skips is passed at its visit, and one it moves once the move is written back.
      if (drift_start)
        pending <= 8'hFF;
      else begin
        if (moving && !(visit_index != skip && valid[visit_index])) pending[visit_index] <= 1'b0;
        if (move_valid) pending[move_index] <= 1'b0;
      end
    end
  end

  // Write entries: the ports first, then the mover
  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      for (int n = 0; n < 8; n++) begin
        valid[n]       <= 1'b0;
        written[n]     <= 1'b0;
        band[n]        <= 4'd0;
        accumulator[n] <= MID_SCALE;
        ip[n]          <= IP_DEFAULT[6*n +: 6];
        climb[n]       <= CLIMB_DEFAULT[6*n +: 6];
      end
    end else begin
      if (move_valid && !written_by_port) begin
        band[move_index]        <= moved_band;
        accumulator[move_index] <= moved_accumulator;
      end
      if (write) begin
        valid[write_index]       <= 1'b1;
        written[write_index]     <= 1'b1;
        band[write_index]        <= write_band;
        accumulator[write_index] <= write_accumulator;
      end
      if (invalidate) begin
        valid[invalidate_index]   <= 1'b0;
        written[invalidate_index] <= 1'b0;
      end
      if (preload) begin
        valid[preload_index]       <= 1'b1;
        written[preload_index]     <= 1'b0;
        band[preload_index]        <= preload_band;
        accumulator[preload_index] <= preload_accumulator;
      end
      if (ip_write) ip[ip_index] <= ip_value;
      if (climb_write) climb[climb_index] <= climb_value;
    end
  end

endmodule
