// Control registers

module register_block #(
  parameter int FINE_BITS = 12,
  parameter int FRACTION_BITS = 8,
  parameter int BAND_STEP_CODES = 3200,
  parameter int TOP_GEAR = 13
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
  output logic [5:0]                          loss_run,
  output logic [7:0]                          bias_cycles,
  output logic [7:0]                          settle_cycles,
  output logic [7:0]                          acsc_cycles,
  output logic                                step_write,
  output logic [FINE_BITS-1:0]                step_codes,
  output logic [2:0]                          read_index,

  output logic                                ip_write,
  output logic [2:0]                          ip_index,
  output logic [5:0]                          ip_value,
  output logic                                climb_write,
  output logic [2:0]                          climb_index,
  output logic [5:0]                          climb_after,
  output logic                                preload,
  output logic [2:0]                          preload_index,
  output logic [3:0]                          preload_band,
  output logic [FINE_BITS+FRACTION_BITS-1:0]  preload_accumulator,

  input  logic                                entry_valid,
  input  logic                                entry_written,
  input  logic [3:0]                          entry_band,
  input  logic [FINE_BITS+FRACTION_BITS-1:0]  entry_accumulator,
  input  logic [5:0]                          entry_ip,
  input  logic [5:0]                          entry_climb,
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
  localparam logic [3:0] CLIMB          = 4'd9;
  localparam logic [3:0] READ_INDEX     = 4'd10;
  localparam logic [3:0] ENTRY_CODE     = 4'd11;
  localparam logic [3:0] ENTRY_FLAGS    = 4'd12;
  localparam logic [3:0] STATUS         = 4'd13;
  localparam logic [3:0] LIVE_CODE      = 4'd14;
  localparam logic [3:0] WINDOW         = 4'd15;

  logic [3:0]           staged_band;
  logic [FINE_BITS-1:0] staged_fine;
  logic                 accepted;

  // Check a write against its fields: a refused write changes nothing and sets REFUSED, an
  // accepted one clears it
  function automatic logic fits(input logic [3:0] where, input logic [15:0] value);
    case (where)
      CONTROL:        fits = value[15:3] == '0;
      N_REQUEST:      fits = value >= 16'd8 && value <= 16'd15;
      GEARS:          fits = value[11:8] <= value[7:4] && value[7:4] <= value[3:0]
                          && value[3:0] <= 4'(TOP_GEAR) && value[15:12] >= 4'd9;
      IP:             fits = value[15:11] == '0 && value[7:6] == '0;
      PRELOAD_CODE:   fits = 1'b1;
      PRELOAD_COMMIT: fits = value[7:3] == '0;
      START_TIMES:    fits = 1'b1;
      ACSC_RESET:     fits = value[15:8] == '0 && value[7:0] != '0;
      BAND_STEP:      fits = value[15:FINE_BITS] == '0 && value[FINE_BITS-1:0] != '0;
      CLIMB:          fits = value[15:11] == '0 && value[7:6] == '0 && value[5:0] != '0;
      READ_INDEX:     fits = value[15:3] == '0;
      default:        fits = 1'b0;
    endcase
  endfunction

  assign accepted = fits(address, data);

  // Take writes on REF's rising edge
  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      enable           <= 1'b0;
      acsc_allowed     <= 1'b1;
      dcc_allowed      <= 1'b1;
      requested        <= 3'd0;
      refused          <= 1'b0;
      // Gears are powers of two in 1/256 fine LSB a cycle (32 and 1/16 LSB). A hop starts in
      // the lock gear, because a phase step of an output period and more takes the P-path 12
      // to 25 cycles to settle, and a faster gear would carry the code several LSBs past its
      // value in that time. A one-sided run of 60 cycles outlasts any tracking step's.
      acquisition_gear <= 4'd13;
      hop_gear         <= 4'd4;
      lock_gear        <= 4'd4;
      loss_run         <= 6'd60;
      bias_cycles      <= 8'd32;
      settle_cycles    <= 8'd64;
      acsc_cycles      <= 8'd12;
      step_codes       <= FINE_BITS'(BAND_STEP_CODES);
      read_index       <= 3'd0;
      staged_band      <= 4'd0;
      staged_fine      <= '0;
    end else if (write) begin
      refused <= !accepted;
      if (accepted) begin
        case (address)
          CONTROL:      {dcc_allowed, acsc_allowed, enable} <= data[2:0];
          N_REQUEST:    requested <= data[2:0];
          GEARS: begin
            {lock_gear, hop_gear, acquisition_gear} <= data[11:0];
            loss_run <= {data[15:12], 2'b00};
          end
          PRELOAD_CODE: {staged_band, staged_fine} <= data;
          START_TIMES:  {settle_cycles, bias_cycles} <= data;
          ACSC_RESET:   acsc_cycles <= data[7:0];
          BAND_STEP:    step_codes <= data[FINE_BITS-1:0];
          READ_INDEX:   read_index <= data[2:0];
          default: ;
        endcase
      end
    end
  end

  // Pass table writes on as one-cycle strobes
  assign ip_write            = write && accepted && address == IP;
  assign ip_index            = data[10:8];
  assign ip_value            = data[5:0];
  assign climb_write         = write && accepted && address == CLIMB;
  assign climb_index         = data[10:8];
  assign climb_after         = data[5:0];
  assign preload             = write && accepted && address == PRELOAD_COMMIT;
  assign preload_index       = data[2:0];
  assign preload_band        = staged_band;
  assign preload_accumulator = {staged_fine, data[15:8]};
  assign step_write          = write && accepted && address == BAND_STEP;

  // Read back the addressed register
  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      read_data <= 16'd0;
    end else begin
      case (address)
        CONTROL:      read_data <= {13'd0, dcc_allowed, acsc_allowed, enable};
        N_REQUEST:    read_data <= {11'd0, refused, 1'b1, requested};
        GEARS:        read_data <= {loss_run[5:2], lock_gear, hop_gear, acquisition_gear};
        IP:           read_data <= {10'd0, entry_ip};
        PRELOAD_CODE: read_data <= {staged_band, staged_fine};
        START_TIMES:  read_data <= {settle_cycles, bias_cycles};
        ACSC_RESET:   read_data <= {8'd0, acsc_cycles};
        BAND_STEP:    read_data <= {{(16 - FINE_BITS){1'b0}}, learned_step};
        CLIMB:        read_data <= {5'd0, read_index, 2'b00, entry_climb};
        READ_INDEX:   read_data <= {13'd0, read_index};
        ENTRY_CODE:   read_data <= {entry_band, entry_accumulator[FINE_BITS+FRACTION_BITS-1:FRACTION_BITS]};
        ENTRY_FLAGS:  read_data <= {entry_valid, entry_written, entry_ip, entry_accumulator[FRACTION_BITS-1:0]};
        STATUS:       read_data <= status;
        LIVE_CODE:    read_data <= {live_band, live_fine};
        WINDOW:       read_data <= window;
        default:      read_data <= 16'd0;
      endcase
    end
  end

endmodule
