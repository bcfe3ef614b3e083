// Start-up, hop, tracking and table sequencer

module sequencer #(
  parameter int FINE_BITS = 12,
  parameter int FRACTION_BITS = 8,
  parameter int THRESHOLD_CODES = 128,
  parameter int HOLD_CYCLES = 2,
  parameter int REFRESH_CYCLES = 256,
  parameter int SETTLED_WINDOWS = 4,
  parameter int RAIL_STEPS = 2,
  parameter int REPLICA_BITS = 4,

  // The replica's copy is refreshed once the live code lies this far outside its span
  parameter int COPY_SLACK = 128
) (
  input  logic                                    clock,
  input  logic                                    reset_n,

  input  logic                                    enable,
  input  logic [2:0]                              requested,
  input  logic [7:0]                              bias_cycles,
  input  logic [7:0]                              settle_cycles,
  input  logic [7:0]                              acsc_cycles,
  input  logic [3:0]                              acquisition_gear,
  input  logic [3:0]                              hop_gear,
  input  logic [5:0]                              loss_run,
  input  logic                                    step_write,
  input  logic [FINE_BITS-1:0]                    step_codes,

  input  logic                                    entry_valid,
  input  logic                                    entry_written,
  input  logic [3:0]                              entry_band,
  input  logic [FINE_BITS+FRACTION_BITS-1:0]      entry_accumulator,

  input  logic                                    search_done,
  input  logic [3:0]                              search_band,
  input  logic [FINE_BITS-1:0]                    search_fine,
  output logic                                    search_start,
  output logic                                    search_abort,

  input  logic [FINE_BITS+FRACTION_BITS-1:0]      accumulator,
  input  logic                                    rail_low,
  input  logic                                    rail_high,
  input  logic [5:0]                              run_length,
  output logic                                    load,
  output logic [FINE_BITS+FRACTION_BITS-1:0]      load_value,
  output logic                                    move,
  output logic signed [FINE_BITS+FRACTION_BITS:0] move_value,
  output logic                                    gear_set,
  output logic [3:0]                              gear_value,
  output logic [3:0]                              top_value,
  output logic [3:0]                              locked_top,
  output logic                                    integrate,

  input  logic                                    lock_found,
  input  logic                                    lock_lost,
  input  logic [3:0]                              settled_windows,
  output logic                                    restart,
  output logic                                    short_windows,
  output logic                                    band_step,

  input  logic                                    entry_pending,
  output logic                                    write,
  output logic [2:0]                              write_index,
  output logic [3:0]                              write_band,
  output logic [FINE_BITS+FRACTION_BITS-1:0]      write_accumulator,
  output logic                                    invalidate,
  output logic [2:0]                              invalidate_index,
  output logic                                    drift_start,
  output logic signed [23:0]                      drift_delta,
  output logic [2:0]                              drift_skip,
  output logic [FINE_BITS+FRACTION_BITS-1:0]      band_step_size,

  output logic [3:0]                              state_code,
  output logic [2:0]                              active,
  output logic [3:0]                              band,
  output logic                                    ip_off,
  output logic                                    bias_on,
  output logic                                    analog_on,
  output logic                                    clock_enable,
  output logic                                    acsc_reset,
  output logic [REPLICA_BITS-1:0]                 replica_copy,
  output logic                                    divider_run,
  output logic                                    locked,
  output logic                                    failed,
  output logic [1:0]                              rail_steps
);

  localparam int WIDTH = FINE_BITS + FRACTION_BITS;
  localparam logic [WIDTH-1:0] MID_SCALE = WIDTH'(1) << (WIDTH - 1);
  localparam logic [FINE_BITS-1:0] LOW_THRESHOLD = FINE_BITS'(THRESHOLD_CODES);
  localparam logic [FINE_BITS-1:0] HIGH_THRESHOLD = FINE_BITS'((1 << FINE_BITS) - 1 - THRESHOLD_CODES);

  typedef enum logic [3:0] {OFF, BIAS, SWITCH, SEARCH, HOLD, RUN, FAIL} state_t;

  state_t                  state;
  logic [7:0]              wait_count;
  logic [8:0]              settle_count;
  logic                    settling;
  logic [7:0]              acsc_count;
  logic                    acsc_hold;
  logic [1:0]              release_count;
  logic                    steady;
  logic [FINE_BITS-1:0]    fine;
  logic [FINE_BITS-1:0]    fine_before;
  logic                    cross_low;
  logic                    cross_high;
  logic [7:0]              refresh_count;
  logic [3:0]              snapshot_band;
  logic [WIDTH-1:0]        snapshot_accumulator;
  logic                    snapshot_valid;
  logic signed [4:0]       bands_moved;
  logic signed [25:0]      band_drift;
  logic signed [25:0]      code_drift;
  logic signed [25:0]      drift;
  logic                    learning;
  logic                    learn_up;
  logic [1:0]              capture_landing;
  logic [3:0]              band_next;
  logic                    known_code;
  logic                    follow;
  logic [WIDTH-1:0]        landing;
  logic signed [WIDTH+2:0] landing_error;
  logic signed [WIDTH+2:0] learned;
  logic [WIDTH-1:0]        step_nominal;
  logic                    plausible;
  logic                    reload_step;
  logic                    settled;
  logic                    quiet;
  logic                    hop;
  logic                    entry_ready;
  logic                    copy_changes;
  logic [FINE_BITS:0]      copy_low;
  logic [FINE_BITS:0]      copy_high;
  logic                    copy_stale;
  logic                    copy_refresh;
  logic                    entry_load;

  assign state_code = 4'(state);
  assign fine       = accumulator[WIDTH-1:FRACTION_BITS];
  assign hop        = requested != active;
  assign settled    = settled_windows >= 4'(SETTLED_WINDOWS) && !band_step;
  assign acsc_reset = acsc_hold || acsc_count != 8'd0;

  // Track outward crossings of the thresholds a from either rail
  assign cross_low  = fine_before >= LOW_THRESHOLD && fine < LOW_THRESHOLD;
  assign cross_high = fine_before <= HIGH_THRESHOLD && fine > HIGH_THRESHOLD;

  // Drift of the entries as DCR conductance in 1/2^FRACTION_BITS fine codes. The snapshot keeps
  // band and code apart and its bands are counted at the present band step, so a BAND_STEP
  // write never reads as drift.
  assign bands_moved = $signed({1'b0, band}) - $signed({1'b0, snapshot_band});
  assign band_drift  = bands_moved * $signed({1'b0, band_step_size});
  assign code_drift  = $signed({6'd0, accumulator}) - $signed({6'd0, snapshot_accumulator});
  assign drift       = band_drift + code_drift;

  // Judge rails and crossings only on a code the integral path has stepped to itself
  assign quiet = steady && !load && !move && !gear_set;

  // Judge LOCK on short windows while relocking from a known code: an entry, or the code held
  // when a long one-sided run lost lock
  assign short_windows = known_code && !locked;

  // Write the active entry and move the others by its drift together, from a lock with no band
  // step still being learned, so a later relock of this N never counts one supply move twice
  assign follow = locked && !learning;

  // In lock, allow one gear higher than a relock, so the code keeps up with the fastest supply
  // and temperature ramp, which asks up to 6 fine codes a cycle in band 1 and 25 in band 9
  assign locked_top = top_gear(band) + 4'd1;

  // A hop loads its entry only once the mover has passed it, so a second request that comes
  // while the mover runs never loads a code that the drift has not moved yet
  assign entry_ready = !drift_start && !entry_pending;
  assign entry_load  = enable && state == SWITCH && !hop && entry_ready && entry_valid;

  // The ACSC replica copies the rows and a held copy of the upper fine bits, so a hop that
  // changes either leaves a residual on the ACSC and needs its reset, even within one band
  assign copy_changes = entry_band != band
                     || entry_accumulator[WIDTH-1 -: REPLICA_BITS] != replica_copy;

  // Hold the copy while the live code stays within COPY_SLACK of its span. A limit cycle across
  // a multiple of the span then never switches the replica, whose ACSC residual would move the
  // code by tens of codes for microseconds.
  assign copy_low   = (FINE_BITS+1)'({replica_copy, (FINE_BITS-REPLICA_BITS)'(0)});
  assign copy_high  = copy_low + (FINE_BITS+1)'(1 << (FINE_BITS - REPLICA_BITS));
  assign copy_stale = (FINE_BITS+1)'(fine) + (FINE_BITS+1)'(COPY_SLACK) < copy_low
                   || (FINE_BITS+1)'(fine) >= copy_high + (FINE_BITS+1)'(COPY_SLACK);

  // Refresh the copy from the live code while the ACSC is in reset, which clears the residual
  // of the step, and without a reset once the code has left the copy's span by COPY_SLACK. The
  // REPB outputs are registered once more, so the copy is taken only while more than one reset
  // cycle remains. Its last change then leaves the logic on the edge on which the reset falls,
  // never after it. The copy skips the edge that applies a load or a band step, which still sees
  // the old code, and a hop takes it from the entry it loads, so a short reset still covers it.
  assign copy_refresh = (acsc_hold || acsc_count > 8'd1) && !load && !move;

  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n)                        replica_copy <= MID_SCALE[WIDTH-1 -: REPLICA_BITS];
    else if (entry_load)                 replica_copy <= entry_accumulator[WIDTH-1 -: REPLICA_BITS];
    else if (copy_refresh || copy_stale) replica_copy <= fine[FINE_BITS-1 -: REPLICA_BITS];
  end

  // Move the learned band step halfway toward what the integral path did after the last step,
  // within an eighth of the nominal step so a supply ramp cannot run it away
  assign step_nominal  = WIDTH'(step_codes) << FRACTION_BITS;
  assign landing_error = $signed({3'b000, accumulator}) - $signed({3'b000, landing});
  assign plausible = landing_error <= $signed({3'b000, band_step_size >> 4})
                  && landing_error >= -$signed({3'b000, band_step_size >> 4});

  always_comb begin
    learned = $signed({3'b000, band_step_size}) + (learn_up ? -(landing_error >>> 1) : (landing_error >>> 1));
    if (learned > $signed({3'b000, step_nominal + (step_nominal >> 3)}))
      learned = $signed({3'b000, step_nominal + (step_nominal >> 3)});
    else if (learned < $signed({3'b000, step_nominal - (step_nominal >> 3)}))
      learned = $signed({3'b000, step_nominal - (step_nominal >> 3)});
  end

  // Raise the clock enable once the corrector has settled after its first enable; the count
  // starts a cycle before DCC_EN reaches its pin, so it runs one cycle past the settle time. It
  // is a bit wider than the field, so a settle time of 255 still ends.
  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      settle_count <= 9'd0;
      clock_enable <= 1'b0;
    end else if (state == OFF) begin
      settle_count <= 9'd0;
      clock_enable <= 1'b0;
    end else if (settling && !clock_enable) begin
      if (settle_count > {1'b0, settle_cycles}) clock_enable <= 1'b1;
      else                                       settle_count <= settle_count + 9'd1;
    end
  end

  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      state             <= OFF;
      wait_count        <= 8'd0;
      settling          <= 1'b0;
      acsc_count        <= 8'd0;
      acsc_hold         <= 1'b0;
      release_count     <= 2'd0;
      steady            <= 1'b0;
      fine_before       <= '0;
      refresh_count     <= 8'd0;
      snapshot_band     <= 4'd0;
      snapshot_accumulator <= '0;
      snapshot_valid    <= 1'b0;
      learning          <= 1'b0;
      learn_up          <= 1'b0;
      capture_landing   <= 2'd0;
      landing           <= '0;
      band_next         <= 4'd0;
      known_code        <= 1'b0;
      band_step_size    <= WIDTH'(0);
      reload_step       <= 1'b1;
      active            <= 3'd0;
      band              <= 4'd0;
      ip_off            <= 1'b1;
      bias_on           <= 1'b0;
      analog_on         <= 1'b0;
      divider_run       <= 1'b0;
      locked            <= 1'b0;
      failed            <= 1'b0;
      rail_steps        <= 2'd0;
      search_start      <= 1'b0;
      search_abort      <= 1'b0;
      load              <= 1'b0;
      load_value        <= MID_SCALE;
      move              <= 1'b0;
      move_value        <= '0;
      gear_set          <= 1'b0;
      gear_value        <= 4'd0;
      top_value         <= 4'd0;
      integrate         <= 1'b0;
      restart           <= 1'b0;
      band_step         <= 1'b0;
      write             <= 1'b0;
      write_index       <= 3'd0;
      write_band        <= 4'd0;
      write_accumulator <= MID_SCALE;
      invalidate        <= 1'b0;
      invalidate_index  <= 3'd0;
      drift_start       <= 1'b0;
      drift_delta       <= '0;
      drift_skip        <= 3'd0;
    end else begin

      // Clear the strobes
      search_start <= 1'b0;
      search_abort <= 1'b0;
      load         <= 1'b0;
      move         <= 1'b0;
      gear_set     <= 1'b0;
      restart      <= 1'b0;
      band_step    <= 1'b0;
      write        <= 1'b0;
      invalidate   <= 1'b0;
      drift_start  <= 1'b0;

      if (acsc_count != 8'd0) acsc_count <= acsc_count - 8'd1;
      steady      <= !load && !move;
      fine_before <= fine;

      // Take a new band step size from the register a cycle after its write
      reload_step <= step_write;
      if (reload_step) band_step_size <= step_nominal;

      // Change the band on the edge that applies the accumulator's move, so the DCR never runs
      // a whole band off for a cycle
      if (move) band <= band_next;

      // Record where a tracking step landed, once its move has been applied
      capture_landing <= {capture_landing[0], 1'b0};
      if (capture_landing[1]) landing <= accumulator;

      if (!enable && state != OFF) begin
        state          <= OFF;
        bias_on        <= 1'b0;
        analog_on      <= 1'b0;
        settling       <= 1'b0;
        acsc_hold      <= 1'b0;
        acsc_count     <= 8'd0;
        divider_run    <= 1'b0;
        integrate      <= 1'b0;
        locked         <= 1'b0;
        failed         <= 1'b0;
        ip_off         <= 1'b1;
        snapshot_valid <= 1'b0;
        learning       <= 1'b0;
        known_code     <= 1'b0;
        search_abort   <= 1'b1;
      end else begin
        case (state)

          // Wait for the enable
          OFF: begin
            if (enable) begin
              state      <= BIAS;
              bias_on    <= 1'b1;
              wait_count <= bias_cycles;
            end
          end

          // Let the bias settle, then start the ACSC in reset and the corrector
          BIAS: begin
            if (wait_count != 8'd0) begin
              wait_count <= wait_count - 8'd1;
            end else begin
              state     <= SWITCH;
              analog_on <= 1'b1;
              settling  <= 1'b1;
              acsc_hold <= 1'b1;
              active    <= requested;
            end
          end

          // Load the requested entry once the mover has passed it, or search without one
          SWITCH: begin
            active <= requested;
            if (!hop && entry_ready) begin
              ip_off <= 1'b0;
              if (entry_valid) begin
                state      <= HOLD;
                wait_count <= 8'(HOLD_CYCLES - 1);
                band       <= entry_band;
                load       <= 1'b1;
                load_value <= entry_accumulator;
                gear_set   <= 1'b1;
                gear_value <= hop_gear;
                top_value  <= top_gear(entry_band);
                known_code <= 1'b1;
                rail_steps <= 2'd0;

                // Measure the drift of this N from where the loop last stored its entry. A
                // preloaded entry's error is its own, not drift, so its first lock moves no
                // other entry.
                snapshot_band        <= entry_band;
                snapshot_accumulator <= entry_accumulator;
                snapshot_valid       <= entry_written;
                if (copy_changes || acsc_reset) begin
                  acsc_hold  <= 1'b0;
                  acsc_count <= acsc_cycles;
                end
              end else begin
                state          <= SEARCH;
                search_start   <= 1'b1;
                snapshot_valid <= 1'b0;
                known_code     <= 1'b0;
                ip_off       <= 1'b1;
                acsc_hold    <= 1'b1;
                divider_run  <= 1'b1;
                load         <= 1'b1;
                load_value   <= MID_SCALE;
              end
            end
          end

          // Follow the search's bands with the ACSC held in reset and the P-path off, then
          // restart the divider on the band and code found, in the acquisition gear
          SEARCH: begin
            band <= search_band;
            if (hop) begin
              state        <= SWITCH;
              search_abort <= 1'b1;
              divider_run  <= 1'b0;
              active       <= requested;
            end else if (search_done) begin
              state       <= HOLD;
              load        <= 1'b1;
              load_value  <= {search_fine, 1'b1, (FRACTION_BITS - 1)'(0)};
              wait_count  <= 8'(HOLD_CYCLES - 1);
              divider_run <= 1'b0;
              ip_off      <= 1'b0;
              acsc_hold   <= 1'b0;
              acsc_count  <= acsc_cycles;
              gear_set    <= 1'b1;
              gear_value  <= acquisition_gear;
              top_value   <= acquisition_gear;
              rail_steps  <= 2'd0;
            end
          end

          // Hold divider and PFD, then release them together just after a REF rising edge
          HOLD: begin
            if (hop) begin
              state  <= SWITCH;
              active <= requested;
            end else if (wait_count != 8'd0) begin
              wait_count <= wait_count - 8'd1;
            end else if (acsc_count <= 8'd1) begin
              state         <= RUN;
              divider_run   <= 1'b1;
              restart       <= 1'b1;
              release_count <= 2'd0;
              refresh_count <= 8'd0;
            end
          end

          // Integrate from the first BB after the release, track, declare and keep the lock
          RUN: begin
            if (release_count != 2'd2) release_count <= release_count + 2'd1;
            integrate <= release_count != 2'd0;
            refresh_count <= refresh_count + 8'd1;

            if (hop) begin
              // Refresh the old entry and move the others by its drift, then hold for the new one
              if (follow) begin
                write             <= 1'b1;
                write_index       <= active;
                write_band        <= band;
                write_accumulator <= accumulator;
                if (snapshot_valid) begin
                  drift_start <= 1'b1;
                  drift_skip  <= active;
                  drift_delta <= clamp_drift(drift);
                end
              end
              state          <= SWITCH;
              divider_run    <= 1'b0;
              integrate      <= 1'b0;
              locked         <= 1'b0;
              snapshot_valid <= 1'b0;
              learning       <= 1'b0;
              known_code     <= 1'b0;
              active         <= requested;

            end else if (integrate && (lock_lost || (locked && run_length >= loss_run))) begin
              // A count off in a locked window, or a one-sided BB run longer than any tracking
              // step leaves, is a loss of lock: reacquire by rail steps. A count off is a slipped
              // cycle and restarts the acquisition gear; a long run keeps the gear it has climbed
              // to, because a restart there would throw the phase about by nanoseconds.
              locked           <= 1'b0;
              invalidate       <= 1'b1;
              invalidate_index <= active;
              gear_set         <= lock_lost;
              gear_value       <= acquisition_gear;
              top_value        <= acquisition_gear;
              rail_steps       <= 2'd0;
              snapshot_valid   <= 1'b0;
              learning         <= 1'b0;
              known_code       <= !lock_lost;

            end else if (integrate && quiet && (rail_low || rail_high)) begin
              if ((rail_high && band == 4'd15) || (rail_low && band == 4'd0)) begin
                // Only the first and last bands' rails lose lock; unlocked there, calibration fails
                if (locked) begin
                  locked           <= 1'b0;
                  invalidate       <= 1'b1;
                  invalidate_index <= active;
                  gear_set         <= 1'b1;
                  gear_value       <= acquisition_gear;
                  top_value        <= acquisition_gear;
                  rail_steps       <= 2'd0;
                  snapshot_valid   <= 1'b0;
                  learning         <= 1'b0;
                  known_code       <= 1'b0;
                end else begin
                  state     <= FAIL;
                  failed    <= 1'b1;
                  integrate <= 1'b0;
                end
              end else if (rail_steps != 2'(RAIL_STEPS)) begin
                // Step the band toward the rail and reacquire
                rail_steps <= rail_steps + 2'd1;
                band_next  <= rail_high ? band + 4'd1 : band - 4'd1;
                move       <= 1'b1;
                move_value <= rail_high ? -$signed({1'b0, band_step_size}) : $signed({1'b0, band_step_size});
                gear_set   <= 1'b1;
                gear_value <= acquisition_gear;
                top_value  <= acquisition_gear;
                acsc_count <= acsc_cycles;
                band_step  <= 1'b1;
                learning   <= 1'b0;
                known_code <= 1'b0;
                if (locked) begin
                  locked           <= 1'b0;
                  invalidate       <= 1'b1;
                  invalidate_index <= active;
                  snapshot_valid   <= 1'b0;
                end
              end else begin
                state     <= FAIL;
                failed    <= 1'b1;
                locked    <= 1'b0;
                integrate <= 1'b0;
              end

            end else if (integrate && quiet && (locked || known_code)
                         && ((cross_high && band != 4'd15) || (cross_low && band != 4'd0))) begin
              // Track supply and temperature by a band step with LOCK held; a relock from a known
              // code steps the same way instead of walking to the rail. The gear and the BB run
              // carry on, because the phase runs on across the step.
              band_next       <= cross_high ? band + 4'd1 : band - 4'd1;
              move            <= 1'b1;
              move_value      <= cross_high ? -$signed({1'b0, band_step_size}) : $signed({1'b0, band_step_size});
              acsc_count      <= acsc_cycles;
              band_step       <= 1'b1;
              learning        <= locked;
              learn_up        <= cross_high;
              capture_landing <= 2'b01;

            end else if ((lock_found && !locked)
                         || (follow && settled && refresh_count == 8'(REFRESH_CYCLES - 1))) begin
              // Declare lock or refresh from a settled lock: write the entry and move the others
              // by its drift since it was loaded or last written
              if (!locked) begin
                locked        <= 1'b1;
                rail_steps    <= 2'd0;
                refresh_count <= 8'd1;
              end
              write             <= 1'b1;
              write_index       <= active;
              write_band        <= band;
              write_accumulator <= accumulator;
              snapshot_band        <= band;
              snapshot_accumulator <= accumulator;
              snapshot_valid       <= 1'b1;
              if (snapshot_valid) begin
                drift_start <= 1'b1;
                drift_skip  <= active;
                drift_delta <= clamp_drift(drift);
              end

            end else if (learning && settled && capture_landing == 2'd0) begin
              // Learn the band step from where the integral path took the code; a move larger
              // than a sixteenth of a step is drift, not step error, and is not learned
              learning <= 1'b0;
              if (plausible) begin
                band_step_size       <= learned[WIDTH-1:0];
                snapshot_band        <= band;
                snapshot_accumulator <= accumulator;
              end
            end
          end

          // Park after a failed calibration until N changes or the enable drops
          FAIL: begin
            if (hop) begin
              state       <= SWITCH;
              failed      <= 1'b0;
              divider_run <= 1'b0;
              active      <= requested;
              rail_steps  <= 2'd0;
            end
          end

          default: state <= OFF;

        endcase
      end
    end
  end

  // Give a climb after a hop a top gear that moves f by about 0.06 % a cycle in any band. A fine
  // code is about 70 / G of f, with G the DCR's conductance in fine codes (5900 at band 0 to
  // 53900 at band 15), so the top step grows with the band.
  function automatic logic [3:0] top_gear(input logic [3:0] entry);
    logic [3:0] top;
    top = 4'd10 + 4'(entry >= 4'd1) + 4'(entry >= 4'd3) + 4'(entry >= 4'd7);
    top_gear = top > acquisition_gear ? acquisition_gear : top;
  endfunction

  // Limit the drift passed to the mover
  function automatic logic signed [23:0] clamp_drift(input logic signed [25:0] value);
    if (value > 26'sd8388607)       clamp_drift = 24'sd8388607;
    else if (value < -26'sd8388607) clamp_drift = -24'sd8388607;
    else                            clamp_drift = value[23:0];
  endfunction

endmodule
