// Bang-bang integral path with gears

module integral_path #(
  parameter int FINE_BITS = 12,
  parameter int FRACTION_BITS = 8
) (
  input  logic                                     clock,
  input  logic                                     reset_n,
  input  logic                                     load,
  input  logic [FINE_BITS+FRACTION_BITS-1:0]       load_value,
  input  logic                                     move,
  input  logic signed [FINE_BITS+FRACTION_BITS:0]  move_value,
  input  logic                                     gear_set,
  input  logic [3:0]                               gear_value,
  input  logic [3:0]                               lock_gear,
  input  logic [5:0]                               run_limit,
  input  logic [3:0]                               top_gear,
  input  logic                                     integrate,
  input  logic                                     bb,
  output logic [FINE_BITS+FRACTION_BITS-1:0]       accumulator,
  output logic [3:0]                               gear,
  output logic                                     rail_low,
  output logic                                     rail_high
);

  localparam int WIDTH = FINE_BITS + FRACTION_BITS;
  localparam logic [WIDTH-1:0] FULL_SCALE = '1;
  localparam logic [WIDTH-1:0] MID_SCALE = WIDTH'(1) << (WIDTH - 1);

  logic [WIDTH-1:0]        step;
  logic [WIDTH:0]          raised;
  logic [WIDTH-1:0]        stepped;
  logic signed [WIDTH+1:0] moved_wide;
  logic [WIDTH-1:0]        moved;
  logic                    last_bb;
  logic                    last_valid;
  logic [5:0]              run_length;
  logic                    climbing;
  logic                    fresh;
  logic [5:0]              run_needed;

  // Step by 2^gear in 1/2^FRACTION_BITS LSB, saturating at both ends
  assign step   = WIDTH'(1) << gear;
  assign raised = {1'b0, accumulator} + {1'b0, step};

  assign stepped = bb ? (raised[WIDTH] ? FULL_SCALE : raised[WIDTH-1:0])
                      : (accumulator < step ? '0 : accumulator - step);

  // Move by a signed amount (band steps), saturating
  assign moved_wide = $signed({2'b00, accumulator}) + $signed({move_value[WIDTH], move_value});

  assign moved = moved_wide < 0                             ? '0
               : moved_wide > $signed({2'b00, FULL_SCALE}) ? FULL_SCALE
               :                                             moved_wide[WIDTH-1:0];

  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n)       accumulator <= MID_SCALE;
    else if (load)      accumulator <= load_value;
    else if (move)      accumulator <= moved;
    else if (integrate) accumulator <= stepped;
  end

  // Halve the gear at every BB reversal down to the lock gear. A run of equal BB samples longer
  // than a limit cycle's doubles it again, up to the acquisition gear, and every quarter of that
  // run length after it doubles once more while the run lasts, so the code can follow a supply or
  // temperature ramp before the P-path runs out of range. No limit cycle has formed before the
  // first reversal after a new gear, so half the run length starts the climb there. A hop on an
  // entry that a supply and temperature move left 0.35 % off then settles within 2 us.
  assign run_needed = climbing ? {2'b00, run_limit[5:2]}
                    : fresh    ? {1'b0, run_limit[5:1]}
                    :            run_limit;

  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      gear       <= 4'd0;
      last_bb    <= 1'b0;
      last_valid <= 1'b0;
      run_length <= 6'd0;
      climbing   <= 1'b0;
      fresh      <= 1'b0;
    end else if (gear_set) begin
      gear       <= gear_value;
      last_valid <= 1'b0;
      run_length <= 6'd0;
      climbing   <= 1'b0;
      fresh      <= 1'b1;
    end else if (integrate && !load && !move) begin
      last_bb    <= bb;
      last_valid <= 1'b1;
      if (last_valid && bb != last_bb) begin
        run_length <= 6'd0;
        climbing   <= 1'b0;
        fresh      <= 1'b0;
        if (gear > lock_gear) gear <= gear - 4'd1;
      end else if (run_limit != 6'd0 && run_length + 6'd1 >= run_needed) begin
        run_length <= 6'd0;
        climbing   <= 1'b1;
        if (gear < top_gear) gear <= gear + 4'd1;
      end else begin
        run_length <= run_length + 6'd1;
      end
    end
  end

  // Report the rails
  assign rail_low  = accumulator == '0;
  assign rail_high = accumulator == FULL_SCALE;

endmodule
