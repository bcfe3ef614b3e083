// Output decode and registers

module code_outputs #(
  parameter int FINE_BITS = 12,
  parameter int REPLICA_BITS = 4
) (
  input  logic                 clock,
  input  logic                 reset_n,
  input  logic [3:0]           band,
  input  logic [FINE_BITS-1:0] fine,
  input  logic [REPLICA_BITS-1:0] replica,
  input  logic [5:0]           ip,
  input  logic [2:0]           n_index,
  input  logic                 bias_on,
  input  logic                 acsc_on,
  input  logic                 dcc_on,
  output logic [14:0]          bandb,
  output logic [FINE_BITS-1:0] fineb,
  output logic [REPLICA_BITS-1:0] repb,
  output logic [5:0]           ipb,
  output logic [2:0]           div_p,
  output logic                 bias_en,
  output logic                 acsc_en,
  output logic                 dcc_en
);

  localparam logic [FINE_BITS-1:0] MID_SCALE = FINE_BITS'(1) << (FINE_BITS - 1);

  logic [14:0] rows;

  // Decode the band to a thermometer of conducting rows
  always_comb begin
    for (int k = 0; k < 15; k++) rows[k] = k < int'(band);
  end

  // Register every output, active low where the blocks want it
  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      bandb   <= '1;
      fineb   <= ~MID_SCALE;
      repb    <= ~MID_SCALE[FINE_BITS-1 -: REPLICA_BITS];
      ipb     <= '1;
      div_p   <= 3'd0;
      bias_en <= 1'b0;
      acsc_en <= 1'b0;
      dcc_en  <= 1'b0;
    end else begin
      bandb   <= ~rows;
      fineb   <= ~fine;
      repb    <= ~replica;
      ipb     <= ~ip;
      div_p   <= n_index;
      bias_en <= bias_on;
      acsc_en <= acsc_on;
      dcc_en  <= dcc_on;
    end
  end

endmodule
