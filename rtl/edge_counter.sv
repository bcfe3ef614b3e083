// DIV edge counter

module edge_counter (
  input  logic       clock,
  input  logic       reset_n,
  input  logic       div,
  output logic [3:0] edges
);

  logic [3:0] count;
  logic [3:0] gray;
  logic [3:0] gray_falling;
  logic [3:0] gray_sampled;
  logic [3:0] binary_now;
  logic [3:0] binary_before;

  // Count DIV rising edges in Gray code, so a sample taken during a change is one count off at most
  always_ff @(posedge div or negedge reset_n) begin
    if (!reset_n) begin
      count <= 4'd0;
      gray  <= 4'd0;
    end else begin
      count <= count + 4'd1;
      gray  <= (count + 4'd1) ^ ((count + 4'd1) >> 1);
    end
  end

  // Sample on REF's falling edge, half a period away from a locked DIV edge, then move the
  // sample into the rising-edge domain
  always_ff @(negedge clock or negedge reset_n) begin
    if (!reset_n) gray_falling <= 4'd0;
    else          gray_falling <= gray;
  end

  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) gray_sampled <= 4'd0;
    else          gray_sampled <= gray_falling;
  end

  // Convert to binary
  assign binary_now = {gray_sampled[3],
                       ^gray_sampled[3:2],
                       ^gray_sampled[3:1],
                       ^gray_sampled[3:0]};

  // Report the edges between the last two falling edges
  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      binary_before <= 4'd0;
      edges         <= 4'd0;
    end else begin
      binary_before <= binary_now;
      edges         <= binary_now - binary_before;
    end
  end

endmodule
