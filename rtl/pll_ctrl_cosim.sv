// pll_ctrl behind one input and one output vector for ngspice d_cosim. The register port
// is tied off, so the registers keep their reset values.

module pll_ctrl_cosim (
  input  logic [38:0] cosim_in,
  output logic [88:0] cosim_out
);

  logic [5:0]  band;
  logic [63:0] fine;
  logic [4:0]  prop;
  logic        div_m;
  logic [1:0]  div_s;
  logic        div_rst;
  logic        dco_en;
  logic        buf_en;
  logic        pfd_rst;
  logic [3:0]  div_p;
  logic        lock;
  logic        lol;
  logic        cal_fail;

  /* verilator lint_off PINCONNECTEMPTY */
  pll_ctrl u_pll_ctrl (
    .clk_ckd4      (cosim_in[0]),
    .div_tc        (cosim_in[1]),
    .late          (cosim_in[2]),
    .rst_n         (cosim_in[3]),
    .clk_ref       (cosim_in[4]),
    .standby       (cosim_in[5]),
    .preset_band   (cosim_in[11:6]),
    .preset_div_m  (cosim_in[12]),
    .preset_div_s  (cosim_in[14:13]),
    .preset_word   (cosim_in[36:15]),
    .preset_track  (cosim_in[37]),
    .preset_enable (cosim_in[38]),
    .reg_addr      (4'd0),
    .reg_wdata     (16'd0),
    .reg_we        (1'b0),
    .reg_rdata     (),
    .band          (band),
    .fine          (fine),
    .prop          (prop),
    .dco_en        (dco_en),
    .buf_en        (buf_en),
    .pfd_rst       (pfd_rst),
    .div_m         (div_m),
    .div_s         (div_s),
    .div_rst       (div_rst),
    .div_p         (div_p),
    .lock          (lock),
    .lol           (lol),
    .cal_fail      (cal_fail)
  );
  /* verilator lint_on PINCONNECTEMPTY */

  assign cosim_out = {cal_fail, lol, lock, div_p, pfd_rst, buf_en, dco_en, div_rst, div_s, div_m,
                      prop, fine, band};

endmodule
