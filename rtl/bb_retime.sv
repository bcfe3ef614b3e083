// Bang-bang sample retiming

module bb_retime (
  input  logic clock,
  input  logic reset_n,
  input  logic bb,
  output logic bb_retimed
);

  logic bb_falling;

  // BB changes a few hundred ps after a DIV edge that sits within picoseconds of REF's rising
  // edge in lock, so it is first sampled half a cycle later, on REF's falling edge.
  always_ff @(negedge clock or negedge reset_n) begin
    if (!reset_n) bb_falling <= 1'b0;
    else          bb_falling <= bb;
  end

  // Move into the rising-edge domain
  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) bb_retimed <= 1'b0;
    else          bb_retimed <= bb_falling;
  end

endmodule
