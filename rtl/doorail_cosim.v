// Logic cosimulation top

module doorail_cosim (
  input  logic [24:0] in,
  output logic [15:0] out_read,
  output logic [30:0] out_codes,
  output logic [17:0] out_control
);

  // Keep every vector within 32 bits, because the d_cosim shim reaches a bit by shifting a 32-bit
  // int. vlnggen lists 16-bit vectors ahead of wider ones whatever their order here, so the read
  // vector is declared first to keep both orders the same; doorail/cosim.py checks it.
  doorail_logic logic_top (
    .ref_clk   (in[0]),
    .rst_n     (in[1]),
    .bb        (in[2]),
    .div       (in[3]),
    .reg_we    (in[4]),
    .reg_addr  (in[8:5]),
    .reg_data  (in[24:9]),
    .reg_rdata (out_read),
    .repb      (out_codes[30:27]),
    .bandb     (out_codes[26:12]),
    .fineb     (out_codes[11:0]),
    .ipb       (out_control[17:12]),
    .rstb      (out_control[11]),
    .div_p     (out_control[10:8]),
    .acsc_rst  (out_control[7]),
    .acsc_en   (out_control[6]),
    .dcc_en    (out_control[5]),
    .clk_en    (out_control[4]),
    .bias_en   (out_control[3]),
    .lock      (out_control[2]),
    .cal_fail  (out_control[1]),
    .refused   (out_control[0])
  );

endmodule
