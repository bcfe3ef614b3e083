// Hop and restart sequencer

module sequencer #(
  parameter int ACSC_RESET_CYCLES = 12,
  parameter int HOLD_CYCLES = 2
) (
  input  logic       clock,
  input  logic       reset_n,
  input  logic [3:0] n_request,
  input  logic       entry_valid,
  input  logic       band_changed,
  output logic [2:0] requested,
  output logic [2:0] active,
  output logic       load,
  output logic       divider_run,
  output logic       acsc_reset,
  output logic       integrate
);

  typedef enum logic [2:0] {PARK, STOP, LOAD, HOLD, RUN} state_t;

  state_t     state;
  logic [3:0] n_sample;
  logic [3:0] hold_count;
  logic [1:0] release_count;
  logic       acsc_settled;

  assign load = state == LOAD && entry_valid;

  // Take a request for N = 8 to 15 once two samples agree, so a request that changes near
  // REF's edge cannot select a passing value
  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      n_sample  <= 4'd0;
      requested <= 3'd0;
    end else begin
      n_sample <= n_request;
      if (n_request == n_sample && n_request[3]) requested <= n_request[2:0];
    end
  end

  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      state         <= PARK;
      active        <= 3'd0;
      hold_count    <= 4'd0;
      release_count <= 2'd0;
      acsc_settled  <= 1'b0;
      divider_run   <= 1'b0;
      acsc_reset    <= 1'b0;
      integrate     <= 1'b0;
    end else begin
      case (state)

        // Wait with the divider held until the requested N has an entry
        PARK: begin
          active <= requested;
          if (entry_valid) state <= LOAD;
        end

        // Stop the divider and freeze the accumulator before the new entry loads
        STOP: begin
          divider_run <= 1'b0;
          acsc_reset  <= 1'b0;
          integrate   <= 1'b0;
          active      <= requested;
          if (entry_valid) state <= LOAD;
          else             state <= PARK;
        end

        // Reset the ACSC when the band changes or its last reset was cut short
        LOAD: begin
          active <= requested;
          if (!entry_valid) begin
            state <= PARK;
          end else if (band_changed || !acsc_settled) begin
            state        <= HOLD;
            acsc_reset   <= 1'b1;
            acsc_settled <= 1'b0;
            hold_count   <= 4'(ACSC_RESET_CYCLES - 1);
          end else begin
            state        <= HOLD;
            hold_count   <= 4'(HOLD_CYCLES - 1);
          end
        end

        // Release divider and PFD together right after a REF rising edge
        HOLD: begin
          if (requested != active) begin
            state <= STOP;
          end else if (hold_count == 4'd0) begin
            state         <= RUN;
            divider_run   <= 1'b1;
            acsc_reset    <= 1'b0;
            acsc_settled  <= 1'b1;
            release_count <= 2'd0;
          end else begin
            hold_count <= hold_count - 4'd1;
          end
        end

        // Integrate from the first BB of the restart: it follows REF's next rising edge and
        // reaches the retimed sample one cycle after that
        RUN: begin
          if (requested != active) begin
            state       <= STOP;
            divider_run <= 1'b0;
            integrate   <= 1'b0;
          end else begin
            if (release_count != 2'd2) release_count <= release_count + 2'd1;
            integrate <= release_count != 2'd0;
          end
        end

        default: state <= PARK;

      endcase
    end
  end

endmodule
