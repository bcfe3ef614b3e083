// Control registers

module register_block (
  input  logic       clock,
  input  logic       reset_n,
  input  logic       write,
  input  logic [1:0] address,
  input  logic [7:0] data,
  output logic       acsc_enable,
  output logic       dcc_enable,
  output logic       bias_enable,
  output logic [7:0] lock_gain
);

  localparam logic [1:0] ENABLES = 2'd0;
  localparam logic [1:0] GAIN = 2'd1;

  // Enables at address 0, K_I in 1/64 LSB a cycle at address 1
  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      acsc_enable <= 1'b1;
      dcc_enable  <= 1'b1;
      bias_enable <= 1'b1;
      lock_gain   <= 8'd1;
    end else if (write) begin
      case (address)
        ENABLES: {bias_enable, dcc_enable, acsc_enable} <= data[2:0];
        GAIN:    lock_gain <= data;
        default: ;
      endcase
    end
  end

endmodule
