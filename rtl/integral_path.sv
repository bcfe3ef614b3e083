// Bang-bang integral path with gears

module integral_path #(
  parameter int FINE_BITS = 12,
  parameter int FRACTION_BITS = 8,

  // A reversal reaches the accumulator about four cycles after the code has crossed its value:
  // two for the phase error to turn and two through the BB sample and the code register
  parameter int LAG_CYCLES = 4,

  // In lock, above the lock gear, a run climbs again after this many cycles to keep up with a
  // ramp. It outlasts the 13-cycle half swing that a 12-cycle re-climb sustained at band 0, but
  // under a slow ramp at band 1 a swing of about 45 cycles still goes on for some microseconds.
  parameter int RAMP_CYCLES = 16,

  // After a hop the code holds for up to this many cycles, until BB first reverses
  parameter int HOLD_CYCLES = 12
) (
  input  logic                                     clock,
  input  logic                                     reset_n,
  input  logic                                     load,
  input  logic [FINE_BITS+FRACTION_BITS-1:0]       load_value,
  input  logic                                     move,
  input  logic signed [FINE_BITS+FRACTION_BITS:0]  move_value,
  input  logic                                     gear_set,
  input  logic [3:0]                               gear_value,
  input  logic [3:0]                               top_value,
  input  logic [3:0]                               lock_gear,
  input  logic [3:0]                               locked_top,
  input  logic [5:0]                               climb_after,
  input  logic                                     integrate,
  input  logic                                     relocking,
  input  logic                                     bb,
  output logic [FINE_BITS+FRACTION_BITS-1:0]       accumulator,
  output logic [3:0]                               gear,
  output logic [5:0]                               run_length,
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
  logic                    climbing;
  logic [3:0]              top;
  logic                    reversal;
  logic                    retract;
  logic                    found;
  logic [3:0]              ceiling;
  logic [5:0]              needed;
  logic [4:0]              at_top;
  logic                    boost;
  logic                    waiting;
  logic                    hold;
  logic [WIDTH-1:0]        history_accumulator [LAG_CYCLES];
  logic [3:0]              history_gear [LAG_CYCLES];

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

  assign reversal = last_valid && bb != last_bb;

  // In a relock, at the first reversal after a climb out of the lock gear, take the code back to
  // where it stood LAG_CYCLES ago, which undoes the steps taken after it had crossed its value.
  // In lock the code may be following a supply or temperature ramp, which a retract would work
  // against, so there and at later reversals the gear only halves.
  assign retract = integrate && !gear_set && reversal && found && relocking;

  // Climb to the band's top gear in a relock, where the retract undoes the last steps. In lock,
  // climb to one gear below LOCKED_TOP, and to LOCKED_TOP only once a run has lasted RAMP_CYCLES
  // there, so the code keeps up with the fastest supply and temperature ramp but a tracking step
  // or a slow drift never meets the larger steps
  assign boost   = at_top >= 5'(RAMP_CYCLES);
  assign ceiling = relocking ? top : boost ? locked_top : locked_top - 4'd1;
  assign needed  = !relocking && gear > lock_gear && climb_after > 6'(RAMP_CYCLES) ? 6'(RAMP_CYCLES)
                 : climb_after;

  // After a gear set into the lock gear, as at a hop, hold the code for HOLD_CYCLES or until BB
  // first reverses. The restart's phase error settles through the P-path meanwhile, and a code
  // walked then is an error that the loop must walk back, 16 cycles a code in the lock gear,
  // which in the lowest bands outlasts the short LOCK windows.
  assign hold = waiting && !reversal && run_length < 6'(HOLD_CYCLES);

  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n)                  waiting <= 1'b0;
    else if (gear_set)             waiting <= gear_value <= lock_gear;
    else if (integrate && !load && !move && !hold) waiting <= 1'b0;
  end

  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n)               accumulator <= MID_SCALE;
    else if (load)              accumulator <= load_value;
    else if (move)              accumulator <= moved;
    else if (retract)           accumulator <= history_accumulator[LAG_CYCLES-1];
    else if (integrate && !hold) accumulator <= stepped;
  end

  // Keep the last codes and gears of the integral path; a load, a band step or a retract
  // starts the history afresh, so a retract never reaches back across one
  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      for (int k = 0; k < LAG_CYCLES; k++) begin
        history_accumulator[k] <= MID_SCALE;
        history_gear[k]        <= 4'd0;
      end
    end else if (load || move || retract) begin
      for (int k = 0; k < LAG_CYCLES; k++) begin
        history_accumulator[k] <= load ? load_value : move ? moved : history_accumulator[LAG_CYCLES-1];
        history_gear[k]        <= retract ? history_gear[LAG_CYCLES-1] : gear;
      end
    end else begin
      history_accumulator[0] <= accumulator;
      history_gear[0]        <= gear;
      for (int k = 1; k < LAG_CYCLES; k++) begin
        history_accumulator[k] <= history_accumulator[k-1];
        history_gear[k]        <= history_gear[k-1];
      end
    end
  end

  // A one-sided BB run first lets the P-path settle a phase step on its own: the gear climbs
  // only once the run has lasted CLIMB_AFTER cycles, which outlasts that settling,
  // and then doubles every cycle up to the top gear. In a relock the first reversal after it
  // quarters the gear from where it stood LAG_CYCLES earlier, and every other reversal halves it,
  // down to the lock gear. The run is counted whatever the gear, for loss of lock.

  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      gear       <= 4'd0;
      top        <= 4'd0;
      last_bb    <= 1'b0;
      last_valid <= 1'b0;
      run_length <= 6'd0;
      climbing   <= 1'b0;
      found      <= 1'b0;
      at_top     <= 5'd0;
    end else if (gear_set) begin
      gear       <= gear_value;
      top        <= top_value;
      last_valid <= 1'b0;
      run_length <= 6'd0;
      climbing   <= 1'b0;
      found      <= 1'b0;
      at_top     <= 5'd0;
    end else if (integrate && !load && !move) begin
      last_bb    <= bb;
      last_valid <= 1'b1;
      if (reversal) begin
        run_length <= 6'd1;
        climbing   <= 1'b0;
        found      <= 1'b0;
        at_top     <= 5'd0;
        if (retract)
          gear <= history_gear[LAG_CYCLES-1] > lock_gear + 4'd2 ? history_gear[LAG_CYCLES-1] - 4'd2 : lock_gear;
        else if (gear > lock_gear)
          gear <= gear - 4'd1;
      end else begin
        if (run_length != 6'd63) run_length <= run_length + 6'd1;
        if (gear >= locked_top - 4'd1 && !boost) at_top <= at_top + 5'd1;
        if (climbing || run_length + 6'd1 >= needed) begin
          climbing <= 1'b1;
          if (!climbing && gear <= lock_gear) found <= 1'b1;
          if (gear < ceiling) gear <= gear + 4'd1;
        end
      end
    end
  end

  // Report the rails
  assign rail_low  = accumulator == '0;
  assign rail_high = accumulator == FULL_SCALE;

endmodule
