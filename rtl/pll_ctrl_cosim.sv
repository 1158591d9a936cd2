// pll_ctrl behind one input and one output vector for ngspice d_cosim

module pll_ctrl_cosim (
  input  logic [35:0] cosim_in,
  output logic [79:0] cosim_out
);

  logic [4:0]  band;
  logic [4:0]  prop;
  logic [63:0] fine;
  logic        div_m;
  logic [1:0]  div_s;
  logic        div_rst;
  logic        dco_en;
  logic        buf_en;

  pll_ctrl u_pll_ctrl (
    .clk_ckd4      (cosim_in[0]),
    .div_tc        (cosim_in[1]),
    .late          (cosim_in[2]),
    .rst_n         (cosim_in[3]),
    .preset_band   (cosim_in[8:4]),
    .preset_div_m  (cosim_in[9]),
    .preset_div_s  (cosim_in[11:10]),
    .preset_word   (cosim_in[33:12]),
    .preset_track  (cosim_in[34]),
    .preset_enable (cosim_in[35]),
    .band          (band),
    .prop          (prop),
    .fine          (fine),
    .div_m         (div_m),
    .div_s         (div_s),
    .div_rst       (div_rst),
    .dco_en        (dco_en),
    .buf_en        (buf_en)
  );

  assign cosim_out = {buf_en, dco_en, div_rst, div_s, div_m, prop, fine, band};

endmodule
