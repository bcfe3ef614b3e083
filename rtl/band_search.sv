// Binary band search

module band_search #(
  parameter int WAIT_CYCLES = 8,
  parameter int COUNT_CYCLES = 32
) (
  input  logic       clock,
  input  logic       reset_n,
  input  logic       start,
  input  logic       abort,
  input  logic [3:0] edges,
  output logic       busy,
  output logic [3:0] band,
  output logic       done
);

  localparam logic [7:0] TARGET = 8'(COUNT_CYCLES);
  localparam logic [5:0] LAST_CYCLE = 6'(WAIT_CYCLES + COUNT_CYCLES - 1);

  logic [5:0] cycle;
  logic [7:0] sum;
  logic [7:0] total;
  logic [3:0] bit_under_test;
  logic [3:0] kept;
  logic [7:0] below_count;
  logic [7:0] above_count;
  logic       below_tested;
  logic       deciding;
  logic       slow;

  assign total = sum + 8'(edges);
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
    end else begin
      done <= 1'b0;

      // Start with band 8 at mid code
      if (abort) begin
        busy     <= 1'b0;
        deciding <= 1'b0;
      end else if (start) begin
        busy           <= 1'b1;
        band           <= 4'd8;
        cycle          <= 6'd0;
        sum            <= 8'd0;
        bit_under_test <= 4'd8;
        kept           <= 4'd0;
        below_tested   <= 1'b0;
        deciding       <= 1'b0;

      // Take the band whose count at mid code lies nearer the target, the lower one on a tie.
      // The band above the one kept is always the lowest band that counted fast.
      end else if (deciding) begin
        busy     <= 1'b0;
        deciding <= 1'b0;
        done     <= 1'b1;
        if (kept == 4'd15 || !below_tested)                    band <= kept;
        else if (TARGET - below_count <= above_count - TARGET) band <= kept;
        else                                                   band <= kept + 4'd1;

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
