// doorail logic top

module doorail_logic #(
  parameter int FINE_BITS = 12,
  parameter int FRACTION_BITS = 8,

  // Band step in fine codes and the base row's conductance in fine codes
  parameter int BAND_STEP_CODES = 3200,
  parameter int BASE_CODES = 3840,

  // Upper fine bits that the ACSC replica copies
  parameter int REPLICA_BITS = 4,


  // Default P-path code ip(N), N = 15 down to 8, for g near 0.3 from the P-path gain of the
  // fitted tt, ss and ff model cards. The gain is taken from short pulses, which move the ring
  // 1.4 to 2.4 times more than the DC current predicts.
  parameter logic [47:0] IP_DEFAULT = {6'd30, 6'd23, 6'd18, 6'd14, 6'd11, 6'd8, 6'd6, 6'd5},

  // One-sided BB run after which the gear climbs, N = 15 down to 8, in REF cycles
  parameter logic [47:0] CLIMB_DEFAULT = {6'd26, 6'd24, 6'd24, 6'd23, 6'd23, 6'd22, 6'd22, 6'd22}
) (
  input  logic                 ref_clk,
  input  logic                 rst_n,
  input  logic                 bb,
  input  logic                 div,
  input  logic                 reg_we,
  input  logic [3:0]           reg_addr,
  input  logic [15:0]          reg_data,
  output logic [15:0]          reg_rdata,
  output logic [14:0]          bandb,
  output logic [FINE_BITS-1:0] fineb,
  output logic [REPLICA_BITS-1:0] repb,
  output logic [5:0]           ipb,
  output logic                 rstb,
  output logic [2:0]           div_p,
  output logic                 acsc_rst,
  output logic                 acsc_en,
  output logic                 dcc_en,
  output logic                 clk_en,
  output logic                 bias_en,
  output logic                 lock,
  output logic                 cal_fail,
  output logic                 refused
);

  localparam int WIDTH = FINE_BITS + FRACTION_BITS;

  logic                    reset_n;
  logic                    bb_retimed;
  logic [3:0]              edges;
  logic                    divider_run;
  logic                    divider_released;

  // Registers
  logic                    enable;
  logic                    acsc_allowed;
  logic                    dcc_allowed;
  logic [2:0]              requested;
  logic [3:0]              acquisition_gear;
  logic [3:0]              hop_gear;
  logic [3:0]              lock_gear;
  logic [5:0]              loss_run;
  logic [7:0]              bias_cycles;
  logic [7:0]              settle_cycles;
  logic [7:0]              acsc_cycles;
  logic                    step_write;
  logic [FINE_BITS-1:0]    step_codes;
  logic [2:0]              read_index;
  logic                    ip_write;
  logic [2:0]              ip_index;
  logic [5:0]              ip_value;
  logic                    climb_write;
  logic [2:0]              climb_index;
  logic [5:0]              climb_value;
  logic                    preload;
  logic [2:0]              preload_index;
  logic [3:0]              preload_band;
  logic [WIDTH-1:0]        preload_accumulator;

  // Table
  logic                    entry_valid;
  logic                    entry_written;
  logic [3:0]              entry_band;
  logic [WIDTH-1:0]        entry_accumulator;
  logic [5:0]              entry_ip;
  logic [5:0]              entry_climb;
  logic                    peek_valid;
  logic                    peek_written;
  logic [3:0]              peek_band;
  logic [WIDTH-1:0]        peek_accumulator;
  logic [5:0]              peek_ip;
  logic [5:0]              peek_climb;
  logic                    table_write;
  logic [2:0]              write_index;
  logic [3:0]              write_band;
  logic [WIDTH-1:0]        write_accumulator;
  logic                    invalidate;
  logic [2:0]              invalidate_index;
  logic                    drift_start;
  logic signed [23:0]      drift_delta;
  logic [2:0]              drift_skip;
  logic                    entry_pending;
  logic [WIDTH-1:0]        band_step_size;

  // Search, integral path and lock detector
  logic                    search_start;
  logic                    search_abort;
  logic                    search_busy;
  logic [3:0]              search_band;
  logic [FINE_BITS-1:0]    search_fine;
  logic                    search_done;
  logic                    load;
  logic [WIDTH-1:0]        load_value;
  logic                    move;
  logic signed [WIDTH:0]   move_value;
  logic                    gear_set;
  logic [3:0]              gear_value;
  logic [3:0]              top_value;
  logic [3:0]              locked_top;
  logic [5:0]              run_length;
  logic                    short_windows;
  logic                    integrate;
  logic [WIDTH-1:0]        accumulator;
  logic [3:0]              gear;
  logic                    rail_low;
  logic                    rail_high;
  logic                    restart;
  logic                    band_step;
  logic [7:0]              window_count;
  logic [2:0]              good_windows;
  logic [3:0]              settled_windows;
  logic                    lock_found;
  logic                    lock_lost;

  // Sequencer state
  logic [3:0]              state_code;
  logic [2:0]              active;
  logic [3:0]              band;
  logic [REPLICA_BITS-1:0] replica_copy;
  logic                    ip_off;
  logic                    bias_on;
  logic                    analog_on;
  logic [1:0]              rail_steps;
  logic [15:0]             status;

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

  // Count DIV edges between REF falling edges
  edge_counter edge_counter (
    .clock   (ref_clk),
    .reset_n (reset_n),
    .div     (div),
    .edges   (edges)
  );

  // Hold the control registers
  register_block #(
    .FINE_BITS       (FINE_BITS),
    .FRACTION_BITS   (FRACTION_BITS),
    .BAND_STEP_CODES (BAND_STEP_CODES)
  ) register_block (
    .clock               (ref_clk),
    .reset_n             (reset_n),
    .write               (reg_we),
    .address             (reg_addr),
    .data                (reg_data),
    .read_data           (reg_rdata),
    .enable              (enable),
    .acsc_allowed        (acsc_allowed),
    .dcc_allowed         (dcc_allowed),
    .requested           (requested),
    .refused             (refused),
    .acquisition_gear    (acquisition_gear),
    .hop_gear            (hop_gear),
    .lock_gear           (lock_gear),
    .loss_run            (loss_run),
    .bias_cycles         (bias_cycles),
    .settle_cycles       (settle_cycles),
    .acsc_cycles         (acsc_cycles),
    .step_write          (step_write),
    .step_codes          (step_codes),
    .read_index          (read_index),
    .ip_write            (ip_write),
    .ip_index            (ip_index),
    .ip_value            (ip_value),
    .climb_write         (climb_write),
    .climb_index         (climb_index),
    .climb_after         (climb_value),
    .preload             (preload),
    .preload_index       (preload_index),
    .preload_band        (preload_band),
    .preload_accumulator (preload_accumulator),
    .entry_valid         (peek_valid),
    .entry_written       (peek_written),
    .entry_band          (peek_band),
    .entry_accumulator   (peek_accumulator),
    .entry_ip            (peek_ip),
    .entry_climb         (peek_climb),
    .status              (status),
    .window              ({search_busy, good_windows, settled_windows, window_count}),
    .live_band           (band),
    .live_fine           (accumulator[WIDTH-1:FRACTION_BITS]),
    .learned_step        (band_step_size[WIDTH-1:FRACTION_BITS])
  );

  // Keep band, accumulator and ip for each N
  code_table #(
    .FINE_BITS       (FINE_BITS),
    .FRACTION_BITS   (FRACTION_BITS),
    .IP_DEFAULT      (IP_DEFAULT),
    .CLIMB_DEFAULT   (CLIMB_DEFAULT),
    .BAND_STEP_CODES (BAND_STEP_CODES),
    .BASE_CODES      (BASE_CODES)
  ) code_table (
    .clock               (ref_clk),
    .reset_n             (reset_n),
    .read_index          (requested),
    .read_valid          (entry_valid),
    .read_written        (entry_written),
    .read_band           (entry_band),
    .read_accumulator    (entry_accumulator),
    .read_ip             (entry_ip),
    .read_climb          (entry_climb),
    .read_pending        (entry_pending),
    .peek_index          (read_index),
    .peek_valid          (peek_valid),
    .peek_written        (peek_written),
    .peek_band           (peek_band),
    .peek_accumulator    (peek_accumulator),
    .peek_ip             (peek_ip),
    .peek_climb          (peek_climb),
    .write               (table_write),
    .write_index         (write_index),
    .write_band          (write_band),
    .write_accumulator   (write_accumulator),
    .invalidate          (invalidate),
    .invalidate_index    (invalidate_index),
    .preload             (preload),
    .preload_index       (preload_index),
    .preload_band        (preload_band),
    .preload_accumulator (preload_accumulator),
    .ip_write            (ip_write),
    .ip_index            (ip_index),
    .ip_value            (ip_value),
    .climb_write         (climb_write),
    .climb_index         (climb_index),
    .climb_value         (climb_value),
    .drift_start         (drift_start),
    .drift_delta         (drift_delta),
    .drift_band          (band),
    .drift_skip          (drift_skip),
    .drift_first         (requested),
    .band_step           (band_step_size)
  );

  // Search the band at mid code and estimate the code
  band_search #(
    .FINE_BITS       (FINE_BITS),
    .BAND_STEP_CODES (BAND_STEP_CODES)
  ) band_search (
    .clock   (ref_clk),
    .reset_n (reset_n),
    .start   (search_start),
    .abort   (search_abort),
    .edges   (edges),
    .busy    (search_busy),
    .band    (search_band),
    .fine    (search_fine),
    .done    (search_done)
  );

  // Integrate BB into the fine code
  integral_path #(
    .FINE_BITS     (FINE_BITS),
    .FRACTION_BITS (FRACTION_BITS)
  ) integral_path (
    .clock       (ref_clk),
    .reset_n     (reset_n),
    .load        (load),
    .load_value  (load_value),
    .move        (move),
    .move_value  (move_value),
    .gear_set    (gear_set),
    .gear_value  (gear_value),
    .top_value   (top_value),
    .lock_gear   (lock_gear),
    .locked_top  (locked_top),
    .climb_after (entry_climb),
    .integrate   (integrate),
    .relocking   (!lock),
    .bb          (bb_retimed),
    .accumulator (accumulator),
    .gear        (gear),
    .run_length  (run_length),
    .rail_low    (rail_low),
    .rail_high   (rail_high)
  );

  // Judge count windows for LOCK and its loss
  lock_detector #(
    .FINE_BITS (FINE_BITS)
  ) lock_detector (
    .clock           (ref_clk),
    .reset_n         (reset_n),
    .run             (divider_run),
    .restart         (restart),
    .short_windows   (short_windows),
    .edges           (edges),
    .sample          (integrate),
    .bb              (bb_retimed),
    .lock_gear       (gear <= lock_gear),
    .fine            (accumulator[WIDTH-1:FRACTION_BITS]),
    .locked          (lock),
    .band_step       (band_step),
    .count           (window_count),
    .good_windows    (good_windows),
    .settled_windows (settled_windows),
    .lock_found      (lock_found),
    .lock_lost       (lock_lost)
  );

  // Sequence start-up, search, hops, tracking and the table
  sequencer #(
    .FINE_BITS     (FINE_BITS),
    .FRACTION_BITS (FRACTION_BITS),
    .REPLICA_BITS  (REPLICA_BITS)
  ) sequencer (
    .clock             (ref_clk),
    .reset_n           (reset_n),
    .enable            (enable),
    .requested         (requested),
    .bias_cycles       (bias_cycles),
    .settle_cycles     (settle_cycles),
    .acsc_cycles       (acsc_cycles),
    .acquisition_gear  (acquisition_gear),
    .hop_gear          (hop_gear),
    .loss_run          (loss_run),
    .step_write        (step_write),
    .step_codes        (step_codes),
    .entry_valid       (entry_valid),
    .entry_written     (entry_written),
    .entry_band        (entry_band),
    .entry_accumulator (entry_accumulator),
    .search_done       (search_done),
    .search_band       (search_band),
    .search_fine       (search_fine),
    .search_start      (search_start),
    .search_abort      (search_abort),
    .accumulator       (accumulator),
    .rail_low          (rail_low),
    .rail_high         (rail_high),
    .run_length        (run_length),
    .load              (load),
    .load_value        (load_value),
    .move              (move),
    .move_value        (move_value),
    .gear_set          (gear_set),
    .gear_value        (gear_value),
    .top_value         (top_value),
    .locked_top        (locked_top),
    .integrate         (integrate),
    .lock_found        (lock_found),
    .lock_lost         (lock_lost),
    .settled_windows   (settled_windows),
    .restart           (restart),
    .short_windows     (short_windows),
    .band_step         (band_step),
    .entry_pending     (entry_pending),
    .write             (table_write),
    .write_index       (write_index),
    .write_band        (write_band),
    .write_accumulator (write_accumulator),
    .invalidate        (invalidate),
    .invalidate_index  (invalidate_index),
    .drift_start       (drift_start),
    .drift_delta       (drift_delta),
    .drift_skip        (drift_skip),
    .band_step_size    (band_step_size),
    .state_code        (state_code),
    .active            (active),
    .band              (band),
    .ip_off            (ip_off),
    .bias_on           (bias_on),
    .analog_on         (analog_on),
    .clock_enable      (clk_en),
    .acsc_reset        (acsc_rst),
    .replica_copy      (replica_copy),
    .divider_run       (divider_run),
    .locked            (lock),
    .failed            (cal_fail),
    .rail_steps        (rail_steps)
  );

  assign status = {state_code, gear, rail_steps, refused, cal_fail, lock, active};

  // Start the divider and PFD hold on REF's falling edge, where a locked PFD is idle, so the
  // hold never cuts an UP or DN pulse short; release them on the rising edge as the sequencer
  // asks, so the first DIV edge pairs with the next REF edge
  always_ff @(negedge ref_clk or negedge reset_n) begin
    if (!reset_n) divider_released <= 1'b0;
    else          divider_released <= divider_run;
  end

  assign rstb = divider_run || divider_released;

  // Drive the blocks in their own formats
  code_outputs #(
    .FINE_BITS    (FINE_BITS),
    .REPLICA_BITS (REPLICA_BITS)
  ) code_outputs (
    .clock   (ref_clk),
    .reset_n (reset_n),
    .band    (band),
    .fine    (accumulator[WIDTH-1:FRACTION_BITS]),
    .replica (replica_copy),
    .ip      (ip_off ? 6'd0 : entry_ip),
    .n_index (active),
    .bias_on (bias_on),
    .acsc_on (analog_on && acsc_allowed),
    .dcc_on  (analog_on && dcc_allowed),
    .bandb   (bandb),
    .fineb   (fineb),
    .repb    (repb),
    .ipb     (ipb),
    .div_p   (div_p),
    .bias_en (bias_en),
    .acsc_en (acsc_en),
    .dcc_en  (dcc_en)
  );

endmodule
