// Reset synchroniser

module reset_sync (
  input  logic clock,
  input  logic reset_n_async,
  output logic reset_n
);

  logic stage;

  // Assert at once, release on the second rising edge
  always_ff @(posedge clock or negedge reset_n_async) begin
    if (!reset_n_async) begin
      stage   <= 1'b0;
      reset_n <= 1'b0;
    end else begin
      stage   <= 1'b1;
      reset_n <= stage;
    end
  end

endmodule
