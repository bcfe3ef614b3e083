// Per-N code table

module code_table #(
  parameter int FINE_BITS = 10,
  parameter logic [47:0] IP_DEFAULT = '0
) (
  input  logic                   clock,
  input  logic                   reset_n,
  input  logic [2:0]             read_index,
  output logic                   read_valid,
  output logic [3:0]             read_band,
  output logic [FINE_BITS+5:0]   read_accumulator,
  output logic [5:0]             read_ip,
  input  logic                   write,
  input  logic [2:0]             write_index,
  input  logic [3:0]             write_band,
  input  logic [FINE_BITS+5:0]   write_accumulator,
  input  logic [5:0]             write_ip
);

  localparam int WIDTH = FINE_BITS + 6;
  localparam logic [WIDTH-1:0] MID_SCALE = WIDTH'(1) << (WIDTH - 1);

  logic [7:0]       valid;
  logic [3:0]       band [8];
  logic [WIDTH-1:0] accumulator [8];
  logic [5:0]       ip [8];

  // Write one entry, reset all to empty with the default ip
  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      for (int n = 0; n < 8; n++) begin
        valid[n]       <= 1'b0;
        band[n]        <= 4'd0;
        accumulator[n] <= MID_SCALE;
        ip[n]          <= IP_DEFAULT[6*n +: 6];
      end
    end else if (write) begin
      valid[write_index]       <= 1'b1;
      band[write_index]        <= write_band;
      accumulator[write_index] <= write_accumulator;
      ip[write_index]          <= write_ip;
    end
  end

  assign read_valid       = valid[read_index];
  assign read_band        = band[read_index];
  assign read_accumulator = accumulator[read_index];
  assign read_ip          = ip[read_index];

endmodule
