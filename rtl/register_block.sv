// Control registers

module register_block #(
  parameter int FINE_BITS = 12,
  parameter int FRACTION_BITS = 8,
  parameter int BAND_STEP_CODES = 3200
) (
  input  logic                                clock,
  input  logic                                reset_n,
  input  logic                                write,
  input  logic [3:0]                          address,
  input  logic [15:0]                         data,
  output logic [15:0]                         read_data,

  output logic                                enable,
  output logic                                acsc_allowed,
  output logic                                dcc_allowed,
  output logic [2:0]                          requested,
  output logic                                refused,
  output logic [3:0]                          acquisition_gear,
  output logic [3:0]                          hop_gear,
  output logic [3:0]                          lock_gear,
  output logic [5:0]                          run_limit,
  output logic [7:0]                          bias_cycles,
  output logic [7:0]                          settle_cycles,
  output logic [7:0]                          acsc_cycles,
  output logic                                step_write,
  output logic [FINE_BITS-1:0]                step_codes,
  output logic [2:0]                          read_index,

  output logic                                ip_write,
  output logic [2:0]                          ip_index,
  output logic [5:0]                          ip_value,
  output logic                                preload,
  output logic [2:0]                          preload_index,
  output logic [3:0]                          preload_band,
  output logic [FINE_BITS+FRACTION_BITS-1:0]  preload_accumulator,

  input  logic                                entry_valid,
  input  logic [3:0]                          entry_band,
  input  logic [FINE_BITS+FRACTION_BITS-1:0]  entry_accumulator,
  input  logic [5:0]                          entry_ip,
  input  logic [15:0]                         status,
  input  logic [15:0]                         window,
  input  logic [3:0]                          live_band,
  input  logic [FINE_BITS-1:0]                live_fine,
  input  logic [FINE_BITS-1:0]                learned_step
);

  localparam logic [3:0] CONTROL        = 4'd0;
  localparam logic [3:0] N_REQUEST      = 4'd1;
  localparam logic [3:0] GEARS          = 4'd2;
  localparam logic [3:0] IP             = 4'd3;
  localparam logic [3:0] PRELOAD_CODE   = 4'd4;
  localparam logic [3:0] PRELOAD_COMMIT = 4'd5;
  localparam logic [3:0] START_TIMES    = 4'd6;
  localparam logic [3:0] ACSC_RESET     = 4'd7;
  localparam logic [3:0] BAND_STEP      = 4'd8;
  localparam logic [3:0] READ_INDEX     = 4'd10;
  localparam logic [3:0] ENTRY_CODE     = 4'd11;
  localparam logic [3:0] ENTRY_FLAGS    = 4'd12;
  localparam logic [3:0] STATUS         = 4'd13;
  localparam logic [3:0] LIVE_CODE      = 4'd14;
  localparam logic [3:0] WINDOW         = 4'd15;

  logic [3:0]           staged_band;
  logic [FINE_BITS-1:0] staged_fine;
  logic                 n_valid;

  assign n_valid = data >= 16'd8 && data <= 16'd15;

  // Take writes on REF's rising edge
  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      enable           <= 1'b0;
      acsc_allowed     <= 1'b1;
      dcc_allowed      <= 1'b1;
      requested        <= 3'd0;
      refused          <= 1'b0;
      // Gears are powers of two in 1/256 fine LSB a cycle (32, 1 and 1/16 LSB). A fine LSB is
      // only 0.003 to 0.009 % of f, so a hop then moves f by under 0.01 % a cycle and the lock
      // gear by under 0.001 %.
      acquisition_gear <= 4'd13;
      hop_gear         <= 4'd8;
      lock_gear        <= 4'd4;
      run_limit        <= 6'd32;
      bias_cycles      <= 8'd32;
      settle_cycles    <= 8'd64;
      acsc_cycles      <= 8'd12;
      step_codes       <= FINE_BITS'(BAND_STEP_CODES);
      read_index       <= 3'd0;
      staged_band      <= 4'd0;
      staged_fine      <= '0;
    end else if (write) begin
      case (address)
        CONTROL:      {dcc_allowed, acsc_allowed, enable} <= data[2:0];
        GEARS: begin
          {lock_gear, hop_gear, acquisition_gear} <= data[11:0];
          run_limit <= {data[15:12], 2'b00};
        end
        PRELOAD_CODE: {staged_band, staged_fine} <= data;
        START_TIMES:  {settle_cycles, bias_cycles} <= data;
        ACSC_RESET:   acsc_cycles <= data[7:0];
        BAND_STEP:    step_codes <= data[FINE_BITS-1:0];
        READ_INDEX:   read_index <= data[2:0];
        N_REQUEST: begin
          refused <= !n_valid;
          if (n_valid) requested <= data[2:0];
        end
        default: ;
      endcase
    end
  end

  // Pass table writes on as one-cycle strobes
  assign ip_write            = write && address == IP;
  assign ip_index            = data[10:8];
  assign ip_value            = data[5:0];
  assign preload             = write && address == PRELOAD_COMMIT;
  assign preload_index       = data[2:0];
  assign preload_band        = staged_band;
  assign preload_accumulator = {staged_fine, data[15:8]};
  assign step_write          = write && address == BAND_STEP;

  // Read back the addressed register
  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      read_data <= 16'd0;
    end else begin
      case (address)
        CONTROL:      read_data <= {13'd0, dcc_allowed, acsc_allowed, enable};
        N_REQUEST:    read_data <= {11'd0, refused, 1'b1, requested};
        GEARS:        read_data <= {run_limit[5:2], lock_gear, hop_gear, acquisition_gear};
        IP:           read_data <= {10'd0, entry_ip};
        PRELOAD_CODE: read_data <= {staged_band, staged_fine};
        START_TIMES:  read_data <= {settle_cycles, bias_cycles};
        ACSC_RESET:   read_data <= {8'd0, acsc_cycles};
        BAND_STEP:    read_data <= {{(16 - FINE_BITS){1'b0}}, learned_step};
        READ_INDEX:   read_data <= {13'd0, read_index};
        ENTRY_CODE:   read_data <= {entry_band, entry_accumulator[FINE_BITS+FRACTION_BITS-1:FRACTION_BITS]};
        ENTRY_FLAGS:  read_data <= {entry_valid, 1'b0, entry_ip, entry_accumulator[FRACTION_BITS-1:0]};
        STATUS:       read_data <= status;
        LIVE_CODE:    read_data <= {live_band, live_fine};
        WINDOW:       read_data <= window;
        default:      read_data <= 16'd0;
      endcase
    end
  end

endmodule
