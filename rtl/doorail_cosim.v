// Logic cosimulation top

module doorail_cosim #(
  parameter int FINE_BITS = 10
) (
  input  logic [FINE_BITS+18:0] in,
  output logic [9:0]            out_status,
  output logic [FINE_BITS+20:0] out_codes
);

  // Keep each vector within 32 bits: the d_cosim shim shifts a 32-bit int to reach each bit.
  // The generated model lists the 10-bit status ahead of the 32-bit codes, so an instance's
  // output list reads status then codes, MSB first.
  if (FINE_BITS + 21 > 32) begin : width_check
    $error("out_codes is wider than 32 bits");
  end

  doorail_logic #(
    .FINE_BITS (FINE_BITS)
  ) logic_top (
    .ref_clk  (in[0]),
    .rst_n    (in[1]),
    .bb       (in[2]),
    .div      (in[3]),
    .n_req    (in[7:4]),
    .tbl_we   (in[8]),
    .tbl_band (in[12:9]),
    .tbl_fine (in[FINE_BITS+12:13]),
    .tbl_ip   (in[FINE_BITS+18:FINE_BITS+13]),
    .reg_we   (1'b0),
    .reg_addr (2'd0),
    .reg_data (8'd0),
    .bandb    (out_codes[14:0]),
    .fineb    (out_codes[FINE_BITS+14:15]),
    .ipb      (out_codes[FINE_BITS+20:FINE_BITS+15]),
    .rstb     (out_status[0]),
    .div_p    (out_status[3:1]),
    .acsc_rst (out_status[4]),
    .acsc_en  (out_status[5]),
    .dcc_en   (out_status[6]),
    .bias_en  (out_status[7]),
    .lock     (out_status[8]),
    .cal_fail (out_status[9])
  );

endmodule
