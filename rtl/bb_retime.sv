// Bang-bang sample retiming

module bb_retime (
  input  logic clock,
  input  logic reset_n,
  input  logic bb,
  output logic bb_retimed
);

  // BB changes a few hundred ps after a DIV edge that sits within picoseconds of REF's rising
  // edge in lock, so it is sampled half a cycle later, on REF's falling edge. The rising-edge
  // logic takes the sample directly, a half-cycle path, because every cycle of delay in the
  // integral path adds to the overshoot of a gear climb.
  always_ff @(negedge clock or negedge reset_n) begin
    if (!reset_n) bb_retimed <= 1'b0;
    else          bb_retimed <= bb;
  end

endmodule
