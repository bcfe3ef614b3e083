// doorail logic top

module doorail_logic #(
  parameter int FINE_BITS = 10,

  // Default P-path code ip(N), N = 15 down to 8, for g = 0.3 from each band's K_vdd*R_eff
  // measured at tt (osc bench, schematic): 1.15e11 Hz/A at N = 15 to 1.76e11 Hz/A at N = 8
  parameter logic [47:0] IP_DEFAULT = {6'd26, 6'd23, 6'd20, 6'd17, 6'd15, 6'd13, 6'd11, 6'd9}
) (
  input  logic                   ref_clk,
  input  logic                   rst_n,
  input  logic                   bb,
  input  logic                   div,
  input  logic [3:0]             n_req,
  input  logic                   tbl_we,
  input  logic [3:0]             tbl_band,
  input  logic [FINE_BITS-1:0]   tbl_fine,
  input  logic [5:0]             tbl_ip,
  input  logic                   reg_we,
  input  logic [1:0]             reg_addr,
  input  logic [7:0]             reg_data,
  output logic [14:0]            bandb,
  output logic [FINE_BITS-1:0]   fineb,
  output logic [5:0]             ipb,
  output logic                   rstb,
  output logic [2:0]             div_p,
  output logic                   acsc_rst,
  output logic                   acsc_en,
  output logic                   dcc_en,
  output logic                   bias_en,
  output logic                   lock,
  output logic                   cal_fail
);

  localparam int WIDTH = FINE_BITS + 6;

  logic                 reset_n;
  logic                 bb_retimed;
  logic [2:0]           requested;
  logic [2:0]           active;
  logic                 load;
  logic                 integrate;
  logic                 entry_valid;
  logic [3:0]           entry_band;
  logic [WIDTH-1:0]     entry_accumulator;
  logic [5:0]           entry_ip;
  logic [3:0]           band;
  logic [5:0]           ip;
  logic [WIDTH-1:0]     accumulator;
  logic [FINE_BITS-1:0] fine;
  logic                 rail_low;
  logic                 rail_high;
  logic                 acsc_enable;
  logic                 dcc_enable;
  logic                 bias_enable;
  logic [7:0]           lock_gain;

  // Synchronise the reset release to REF
  reset_sync reset_sync (
    .clock         (ref_clk),
    .reset_n_async (rst_n),
    .reset_n       (reset_n)
  );

  // Retime BB into the REF domain
  bb_retime bb_retime (
    .clock      (ref_clk),
    .reset_n    (reset_n),
    .bb         (bb),
    .bb_retimed (bb_retimed)
  );

  // Sequence restarts and hops
  sequencer sequencer (
    .clock        (ref_clk),
    .reset_n      (reset_n),
    .n_request    (n_req),
    .entry_valid  (entry_valid),
    .band_changed (entry_band != band),
    .requested    (requested),
    .active       (active),
    .load         (load),
    .divider_run  (rstb),
    .acsc_reset   (acsc_rst),
    .integrate    (integrate)
  );

  // Keep band, accumulator and ip for each N; preloads write the requested N's entry
  code_table #(
    .FINE_BITS  (FINE_BITS),
    .IP_DEFAULT (IP_DEFAULT)
  ) code_table (
    .clock             (ref_clk),
    .reset_n           (reset_n),
    .read_index        (requested),
    .read_valid        (entry_valid),
    .read_band         (entry_band),
    .read_accumulator  (entry_accumulator),
    .read_ip           (entry_ip),
    .write             (tbl_we),
    .write_index       (requested),
    .write_band        (tbl_band),
    .write_accumulator ({tbl_fine, 6'b100000}),
    .write_ip          (tbl_ip)
  );

  // Load band and ip with the entry
  always_ff @(posedge ref_clk or negedge reset_n) begin
    if (!reset_n) begin
      band <= 4'd0;
      ip   <= 6'd0;
    end else if (load) begin
      band <= entry_band;
      ip   <= entry_ip;
    end
  end

  // Integrate BB into the fine code
  integral_path #(
    .FINE_BITS (FINE_BITS),
    .GAIN_BITS (8)
  ) integral_path (
    .clock       (ref_clk),
    .reset_n     (reset_n),
    .load        (load),
    .load_value  (entry_accumulator),
    .integrate   (integrate),
    .bb          (bb_retimed),
    .gain        (lock_gain),
    .accumulator (accumulator),
    .fine        (fine),
    .rail_low    (rail_low),
    .rail_high   (rail_high)
  );

  // Hold the control registers
  register_block register_block (
    .clock       (ref_clk),
    .reset_n     (reset_n),
    .write       (reg_we),
    .address     (reg_addr),
    .data        (reg_data),
    .acsc_enable (acsc_enable),
    .dcc_enable  (dcc_enable),
    .bias_enable (bias_enable),
    .lock_gain   (lock_gain)
  );

  // Drive the blocks in their own formats
  code_outputs #(
    .FINE_BITS (FINE_BITS)
  ) code_outputs (
    .clock       (ref_clk),
    .reset_n     (reset_n),
    .band        (band),
    .fine        (fine),
    .ip          (ip),
    .n_index     (active),
    .acsc_enable (acsc_enable),
    .dcc_enable  (dcc_enable),
    .bias_enable (bias_enable),
    .locked      (1'b0),
    .failed      (1'b0),
    .bandb       (bandb),
    .fineb       (fineb),
    .ipb         (ipb),
    .div_p       (div_p),
    .acsc_en     (acsc_en),
    .dcc_en      (dcc_en),
    .bias_en     (bias_en),
    .lock        (lock),
    .cal_fail    (cal_fail)
  );

endmodule
