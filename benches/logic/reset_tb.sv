// Icarus reset test: every pll_ctrl output bit must be known during and after reset

`timescale 1ps/1ps

module reset_tb;

  logic clk_ref = 1'b0;
  logic clk_ckd4 = 1'b0;
  logic rst_n = 1'b1;
  logic div_tc = 1'b0;
  logic late = 1'b0;
  logic standby = 1'b0;
  logic [3:0] reg_addr = 4'hA;

  // clocks and loop inputs
  always #2000 clk_ref = !clk_ref;
  always #500 clk_ckd4 = !clk_ckd4;

  int edges = 0;

  always @(posedge clk_ckd4) begin
    edges  <= edges + 1;
    div_tc <= #50 (edges % 4 == 0);
    late   <= #50 (edges % 8 < 4);
  end

  // one instance in each preset state
  localparam int OUTPUT_BITS = 16 + 6 + 64 + 5 + 1 + 1 + 1 + 1 + 2 + 1 + 4 + 3;

  for (genvar mode = 0; mode < 2; mode++) begin : g_mode
    localparam logic PRESET = (mode == 1);

    logic [15:0] reg_rdata;
    logic [5:0]  band;
    logic [63:0] fine;
    logic [4:0]  prop;
    logic        dco_en;
    logic        buf_en;
    logic        pfd_rst;
    logic        div_m;
    logic [1:0]  div_s;
    logic        div_rst;
    logic [3:0]  div_p;
    logic        lock;
    logic        lol;
    logic        cal_fail;
    logic [OUTPUT_BITS-1:0] word;

    pll_ctrl u_dut (
      .clk_ref       (clk_ref),
      .clk_ckd4      (clk_ckd4),
      .rst_n         (rst_n),
      .div_tc        (div_tc),
      .late          (late),
      .standby       (standby),
      .reg_addr      (reg_addr),
      .reg_wdata     (16'h0000),
      .reg_we        (1'b0),
      .reg_rdata     (reg_rdata),
      .preset_enable (PRESET),
      .preset_band   (6'd20),
      .preset_word   (22'h200000),
      .preset_track  (1'b0),
      .preset_div_m  (1'b1),
      .preset_div_s  (2'd0),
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

    assign word = {reg_rdata, band, fine, prop, dco_en, buf_en, pfd_rst, div_m, div_s,
                            div_rst, div_p, lock, lol, cal_fail};
  end

  function automatic int unknown_bits(input logic [OUTPUT_BITS-1:0] value);
    int count = 0;
    for (int i = 0; i < OUTPUT_BITS; i++)
      if (value[i] !== 1'b0 && value[i] !== 1'b1)
        count++;
    return count;
  endfunction

  int total = 0;

  // every register is read too, STATUS last, as the ports see it
  localparam int REGISTERS = 14;

  task automatic check(input string phase);
    int count [2];
    int registers [2];
    registers = '{0, 0};
    for (int address = 0; address < REGISTERS; address++) begin
      reg_addr = 4'(address);
      #1;
      registers[0] += unknown_bits(OUTPUT_BITS'(g_mode[0].reg_rdata));
      registers[1] += unknown_bits(OUTPUT_BITS'(g_mode[1].reg_rdata));
    end
    reg_addr = 4'hA;
    #1;
    count[0] = unknown_bits(g_mode[0].word);
    count[1] = unknown_bits(g_mode[1].word);
    for (int mode = 0; mode < 2; mode++) begin
      $display("unknown output bits %s, preset_enable %0d: %0d of %0d, %0d in registers 0x0 to 0xD",
               phase, mode, count[mode], OUTPUT_BITS, registers[mode]);
      total += count[mode] + registers[mode];
    end
  endtask

  // the counter itself, on a known value
  initial begin
    logic [OUTPUT_BITS-1:0] known;
    known = '0;
    known[0] = 1'bx;
    known[7] = 1'bz;
    known[OUTPUT_BITS-1] = 1'bx;
    if (unknown_bits(known) != 3 || unknown_bits('1) != 0) begin
      $display("reset test: the unknown-bit count is wrong on a known value");
      $fatal(1);
    end
  end

  // reset asserted with the clocks running, then released
  initial begin
    #1000 rst_n = 1'b0;
    #30000 check("in reset");
    rst_n = 1'b1;
    #10000 check("after release");
    #400000 check("400 ns after release");
    $display("reset_unknowns = %0d", total);
    $display("reset test finished");
    $finish;
  end

endmodule
