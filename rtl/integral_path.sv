// Bang-bang integral accumulator

module integral_path #(
  parameter int FINE_BITS = 10,
  parameter int GAIN_BITS = 8
) (
  input  logic                   clock,
  input  logic                   reset_n,
  input  logic                   load,
  input  logic [FINE_BITS+5:0]   load_value,
  input  logic                   integrate,
  input  logic                   bb,
  input  logic [GAIN_BITS-1:0]   gain,
  output logic [FINE_BITS+5:0]   accumulator,
  output logic [FINE_BITS-1:0]   fine,
  output logic                   rail_low,
  output logic                   rail_high
);

  localparam int WIDTH = FINE_BITS + 6;
  localparam logic [WIDTH-1:0] FULL_SCALE = '1;
  localparam logic [WIDTH-1:0] MID_SCALE = WIDTH'(1) << (WIDTH - 1);

  logic [WIDTH:0]   raised;
  logic [WIDTH-1:0] step;
  logic [WIDTH-1:0] next;

  // Step by the gain in 1/64 LSB, saturating at both ends
  assign step   = WIDTH'(gain);
  assign raised = {1'b0, accumulator} + {1'b0, step};

  assign next = bb ? (raised[WIDTH] ? FULL_SCALE : raised[WIDTH-1:0])
                   : (accumulator < step ? '0 : accumulator - step);

  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n)       accumulator <= MID_SCALE;
    else if (load)      accumulator <= load_value;
    else if (integrate) accumulator <= next;
  end

  // Report the integer part and the rails
  assign fine      = accumulator[WIDTH-1:6];
  assign rail_low  = accumulator == '0;
  assign rail_high = accumulator == FULL_SCALE;

endmodule
