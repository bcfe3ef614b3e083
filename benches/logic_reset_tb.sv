// Logic reset test

module logic_reset_tb;

  localparam int FINE_BITS = 10;
  localparam int OUTPUT_BITS = 15 + FINE_BITS + 6 + 1 + 3 + 6;

  logic                 ref_clk = 1'b0;
  logic                 rst_n = 1'b1;
  logic                 bb = 1'b0;
  logic                 div = 1'b0;
  logic [3:0]           n_req = 4'd15;
  logic                 tbl_we = 1'b0;
  logic [3:0]           tbl_band = 4'd9;
  logic [FINE_BITS-1:0] tbl_fine = 10'd300;
  logic [5:0]           tbl_ip = 6'd40;
  logic                 reg_we = 1'b0;
  logic [1:0]           reg_addr = 2'd0;
  logic [7:0]           reg_data = 8'd0;

  logic [14:0]          bandb;
  logic [FINE_BITS-1:0] fineb;
  logic [5:0]           ipb;
  logic                 rstb;
  logic [2:0]           div_p;
  logic                 acsc_rst;
  logic                 acsc_en;
  logic                 dcc_en;
  logic                 bias_en;
  logic                 lock;
  logic                 cal_fail;

  logic [OUTPUT_BITS-1:0] outputs;
  logic [OUTPUT_BITS-1:0] unknown = '0;
  int                     checks = 0;
  int                     count;

  doorail_logic #(.FINE_BITS(FINE_BITS)) logic_top (.*);

  assign outputs = {bandb, fineb, ipb, rstb, div_p, acsc_rst, acsc_en, dcc_en, bias_en, lock,
                    cal_fail};

  // Run REF at 32 units a period and DIV at a fifteenth of it
  always #16 ref_clk = ~ref_clk;
  always #1 div = ~div;

  // Mark every output bit that is not 0 or 1
  task automatic check_outputs;
    for (int k = 0; k < OUTPUT_BITS; k++) begin
      if ($isunknown(outputs[k])) unknown[k] = 1'b1;
    end
    checks++;
  endtask

  // Check at every falling edge once reset is asserted
  always @(negedge ref_clk) begin
    if (checks > 0) check_outputs();
  end

  initial begin

    // Assert reset between clock edges
    #5 rst_n = 1'b0;
    #1 check_outputs();
    $display("reset asserted, outputs checked");

    // Hold reset for four cycles, then release
    repeat (4) @(posedge ref_clk);
    #3 rst_n = 1'b1;
    $display("reset released");

    // Preload the requested entry and let the restart run with BB toggling
    repeat (4) @(posedge ref_clk);
    #2 tbl_we = 1'b1;
    @(posedge ref_clk);
    #2 tbl_we = 1'b0;
    repeat (40) begin
      @(posedge ref_clk);
      #4 bb = ~bb;
    end
    $display("entry loaded, rstb %b, acsc_rst %b", rstb, acsc_rst);

    // Hop to an empty entry and back
    #2 n_req = 4'd8;
    repeat (8) @(posedge ref_clk);
    #2 n_req = 4'd15;
    repeat (24) @(posedge ref_clk);
    $display("hop and back done, rstb %b", rstb);

    // Count the output bits seen unknown
    count = 0;
    for (int k = 0; k < OUTPUT_BITS; k++) count += unknown[k];
    $display("output checks: %0d", checks);
    $display("unknown output bits: %0d", count);
    $finish;
  end

endmodule
