// Binary band search

module band_search #(
  parameter int FINE_BITS = 12,
  parameter int BAND_STEP_CODES = 3200,
  parameter int WAIT_CYCLES = 8,
  parameter int COUNT_CYCLES = 32
) (
  input  logic                 clock,
  input  logic                 reset_n,
  input  logic                 start,
  input  logic                 abort,
  input  logic [3:0]           edges,
  output logic                 busy,
  output logic [3:0]           band,
  output logic [FINE_BITS-1:0] fine,
  output logic                 done
);

  localparam logic [7:0] TARGET = 8'(COUNT_CYCLES);
  localparam logic [5:0] LAST_CYCLE = 6'(WAIT_CYCLES + COUNT_CYCLES - 1);
  localparam logic [FINE_BITS-1:0] MID_CODE = FINE_BITS'(1 << (FINE_BITS - 1));
  localparam logic [17:0] HALF_STEP = 18'(BAND_STEP_CODES / 2);

  logic [5:0] cycle;
  logic [7:0] sum;
  logic [7:0] total;
  logic [3:0] bit_under_test;
  logic [3:0] kept;
  logic [7:0] below_count;
  logic [7:0] above_count;
  logic       below_tested;
  logic        deciding;
  logic        dividing;
  logic [4:0]  divide_count;
  logic [17:0] remainder;
  logic [17:0] quotient;
  logic [7:0]  divisor;
  logic [18:0] trial_remainder;
  logic [17:0] quotient_next;
  logic       slow;

  assign total = sum + 8'(edges);
  assign trial_remainder = {remainder, quotient[17]} - {11'd0, divisor};
  assign quotient_next = trial_remainder[18] ? {quotient[16:0], 1'b0} : {quotient[16:0], 1'b1};
  assign slow  = total <= TARGET;

  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      busy           <= 1'b0;
      band           <= 4'd0;
      done           <= 1'b0;
      cycle          <= 6'd0;
      sum            <= 8'd0;
      bit_under_test <= 4'd0;
      kept           <= 4'd0;
      below_count    <= 8'd0;
      above_count    <= 8'd0;
      below_tested   <= 1'b0;
      deciding       <= 1'b0;
      dividing       <= 1'b0;
      divide_count   <= 5'd0;
      remainder      <= 18'd0;
      quotient       <= 18'd0;
      divisor        <= 8'd1;
      fine           <= MID_CODE;
    end else begin
      done <= 1'b0;

      // Start with band 8 at mid code
      if (abort) begin
        busy     <= 1'b0;
        deciding <= 1'b0;
        dividing <= 1'b0;
      end else if (start) begin
        busy           <= 1'b1;
        band           <= 4'd8;
        cycle          <= 6'd0;
        sum            <= 8'd0;
        bit_under_test <= 4'd8;
        kept           <= 4'd0;
        below_tested   <= 1'b0;
        deciding       <= 1'b0;
        dividing       <= 1'b0;

      // Take the top band at mid code when every trial counted slow. When every trial counted
      // fast, even band 0 at mid code, start band 0 at its lowest code, so acquisition does not
      // rail before it reaches a target in the lower half of band 0.
      end else if (deciding) begin
        deciding <= 1'b0;
        if (kept == 4'd15 || !below_tested) begin
          busy <= 1'b0;
          done <= 1'b1;
          band <= kept;
          fine <= below_tested ? MID_CODE : '0;
        end else begin
          dividing     <= 1'b1;
          divide_count <= 5'd0;
          remainder    <= 18'd0;
          quotient     <= 18'(TARGET - below_count) * 18'(BAND_STEP_CODES);
          divisor      <= above_count - below_count;
        end

      // Place the target between the mid codes of the band kept and the one above it, in
      // proportion to their counts (a restoring division, one quotient bit a cycle), and start in
      // whichever band puts it nearer mid code
      end else if (dividing) begin
        divide_count <= divide_count + 5'd1;
        if (trial_remainder[18]) begin
          remainder <= {remainder[16:0], quotient[17]};
          quotient  <= {quotient[16:0], 1'b0};
        end else begin
          remainder <= trial_remainder[17:0];
          quotient  <= {quotient[16:0], 1'b1};
        end
        if (divide_count == 5'd17) begin
          dividing <= 1'b0;
          busy     <= 1'b0;
          done     <= 1'b1;
          if (quotient_next >= HALF_STEP) begin
            band <= kept + 4'd1;
            fine <= FINE_BITS'(18'(MID_CODE) + quotient_next - 18'(BAND_STEP_CODES));
          end else begin
            band <= kept;
            fine <= FINE_BITS'(18'(MID_CODE) + quotient_next);
          end
        end

      // Wait, then count DIV edges between REF falling edges
      end else if (busy && cycle != LAST_CYCLE) begin
        cycle <= cycle + 6'd1;
        if (cycle >= 6'(WAIT_CYCLES)) sum <= total;

      // Close a trial and set the next band
      end else if (busy) begin
        cycle <= 6'd0;
        sum   <= 8'd0;
        if (slow) begin
          kept         <= band;
          below_count  <= total;
          below_tested <= 1'b1;
        end else begin
          above_count <= total;
        end

        // Band 0 is never tried by the binary steps, so it gets a trial of its own when every
        // trial counted fast
        if (bit_under_test > 4'd1) begin
          bit_under_test <= bit_under_test >> 1;
          band           <= (slow ? band : kept) | (bit_under_test >> 1);
        end else if (bit_under_test == 4'd1 && !slow && !below_tested) begin
          bit_under_test <= 4'd0;
          band           <= 4'd0;
        end else begin
          deciding <= 1'b1;
        end
      end
    end
  end

endmodule
