// Logic reset test

module logic_reset_tb;

  localparam int OUTPUT_BITS = 16 + 15 + 12 + 4 + 6 + 1 + 3 + 8 + 1;

  logic        ref_clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        bb = 1'b0;
  logic        div = 1'b0;
  logic        reg_we = 1'b0;
  logic [3:0]  reg_addr = 4'd0;
  logic [15:0] reg_data = 16'd0;

  logic [15:0] reg_rdata;
  logic [14:0] bandb;
  logic [11:0] fineb;
  logic [3:0]  repb;
  logic [5:0]  ipb;
  logic        rstb;
  logic [2:0]  div_p;
  logic        acsc_rst;
  logic        acsc_en;
  logic        dcc_en;
  logic        clk_en;
  logic        bias_en;
  logic        lock;
  logic        cal_fail;
  logic        refused;

  logic [OUTPUT_BITS-1:0] outputs;
  logic [OUTPUT_BITS-1:0] unknown = '0;
  int                     checks = 0;
  int                     count;

  doorail_logic logic_top (.*);

  assign outputs = {reg_rdata, bandb, fineb, repb, ipb, rstb, div_p, acsc_rst, acsc_en, dcc_en, clk_en,
                    bias_en, lock, cal_fail, refused};

  // Run REF at 32 units a period and DIV a little faster than REF divided by 15
  always #16 ref_clk = ~ref_clk;
  always #15 div = ~div;

  // Toggle BB on every DIV edge
  always @(posedge div) bb <= ~bb;

  // Mark every output bit that is not 0 or 1
  task automatic check_outputs;
    for (int k = 0; k < OUTPUT_BITS; k++) begin
      if ($isunknown(outputs[k])) unknown[k] = 1'b1;
    end
    checks++;
  endtask

  // Write a register between falling edges
  task automatic write_register(input logic [3:0] address, input logic [15:0] data);
    @(negedge ref_clk);
    reg_we   = 1'b1;
    reg_addr = address;
    reg_data = data;
    @(negedge ref_clk);
    reg_we = 1'b0;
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
    repeat (3) @(posedge ref_clk);
    $display("reset released");

    // Preload N = 15, start with short waits and read the status back
    write_register(4'd1, 16'd15);
    write_register(4'd4, {4'd9, 12'd1200});
    write_register(4'd5, {8'd128, 8'd7});
    write_register(4'd6, {8'd2, 8'd1});
    write_register(4'd0, 16'd7);
    reg_addr = 4'd13;
    repeat (40) @(posedge ref_clk);
    $display("entry loaded, rstb %b, acsc_rst %b, status %h", rstb, acsc_rst, reg_rdata);

    // Refuse an N outside 8 to 15
    write_register(4'd1, 16'd3);
    @(posedge ref_clk);
    $display("N = 3 written, refused %b", refused);

    // Hop to an empty entry, which searches, and assert reset in the middle of it
    write_register(4'd1, 16'd8);
    repeat (60) @(posedge ref_clk);
    $display("searching, status %h", reg_rdata);
    #5 rst_n = 1'b0;
    repeat (3) @(posedge ref_clk);
    #3 rst_n = 1'b1;
    repeat (8) @(posedge ref_clk);
    $display("reset during the search done, rstb %b, bias_en %b", rstb, bias_en);

    // Count the output bits seen unknown
    count = 0;
    for (int k = 0; k < OUTPUT_BITS; k++) count += unknown[k];
    $display("output checks: %0d", checks);
    $display("unknown output bits: %0d", count);
    $finish;
  end

endmodule
