// PLL control logic. The loop part runs on clk_ckd4: LATE is sampled once per reference
// cycle, the proportional-integral filter updates the prop bank and the integral word,
// and a delta-sigma modulator dithers the word onto the fine bank. Band, divider ratio,
// initial word, gear and enable are preset inputs for now, loaded while reset is active.
//
// The codes must be valid before clk_ckd4 runs, because the prescaler only starts once
// DIV_RST is released. So the outputs follow the presets combinationally while the
// synchronised reset is active, and the registers load the same presets on the two
// clk_ckd4 edges that release it, which keeps the switch-over free of code changes.

module pll_ctrl #(
  parameter logic [3:0]  BETA_DEFAULT = 4'd4,
  // prop LSB over fine LSB (7.5 ppm / 0.08 %) in Q0.16
  parameter logic [15:0] PROP_RATIO_DEFAULT = 16'd614
) (
  input  logic        clk_ckd4,
  input  logic        rst_n,
  input  logic        div_tc,
  input  logic        late,

  input  logic [4:0]  preset_band,
  input  logic        preset_div_m,
  input  logic [1:0]  preset_div_s,
  input  logic [21:0] preset_word,
  input  logic        preset_track,
  input  logic        preset_enable,

  output logic [4:0]  band,
  output logic [4:0]  prop,
  output logic [63:0] fine,
  output logic        div_m,
  output logic [1:0]  div_s,
  output logic        div_rst,
  output logic        dco_en,
  output logic        buf_en
);

  localparam int WORD_BITS = 22;
  localparam int FRAC_BITS = 16;
  localparam int OFFSET_BITS = 24;

  logic rst_sync_n;
  logic load;

  reset_sync u_reset_sync (
    .clk        (clk_ckd4),
    .rst_n      (rst_n),
    .rst_sync_n (rst_sync_n)
  );

  assign load = !rst_sync_n;

  // preset hold
  logic [4:0] band_q;
  logic       div_m_q;
  logic [1:0] div_s_q;
  logic       track_q;
  logic       enable_q;

  // These flops leave reset straight from the pin. That is safe because clk_ckd4 only
  // starts after DIV_RST falls, and load holds their inputs for two more edges.
  always_ff @(posedge clk_ckd4 or negedge rst_n) begin
    if (!rst_n) begin
      band_q   <= '0;
      div_m_q  <= 1'b0;
      div_s_q  <= '0;
      track_q  <= 1'b0;
      enable_q <= 1'b0;
    end else if (load) begin
      band_q   <= preset_band;
      div_m_q  <= preset_div_m;
      div_s_q  <= preset_div_s;
      track_q  <= preset_track;
      enable_q <= preset_enable;
    end
  end

  logic enable_now;

  assign enable_now = load ? preset_enable : enable_q;
  assign band       = load ? preset_band : band_q;
  assign div_m      = load ? preset_div_m : div_m_q;
  assign div_s      = load ? preset_div_s : div_s_q;
  assign dco_en     = enable_now;
  assign buf_en     = enable_now;

  // The divider leaves reset on the pin's release edge, which the bench aligns to REF.
  assign div_rst    = !rst_n || !enable_now;

  // decision once per reference cycle
  logic decide;
  logic decision;

  late_sampler u_late_sampler (
    .clk      (clk_ckd4),
    .rst_n    (rst_sync_n),
    .div_tc   (div_tc),
    .late     (late),
    .decide   (decide),
    .decision (decision)
  );

  // filter
  logic [WORD_BITS-1:0]          word;
  logic signed [OFFSET_BITS-1:0] offset;

  loop_filter #(
    .WORD_BITS   (WORD_BITS),
    .OFFSET_BITS (OFFSET_BITS)
  ) u_loop_filter (
    .clk        (clk_ckd4),
    .rst_n      (rst_n),
    .load       (load),
    .word_init  (preset_word),
    .enable     (enable_q),
    .track      (track_q),
    .beta       (BETA_DEFAULT),
    .prop_ratio (PROP_RATIO_DEFAULT),
    .decide     (decide),
    .late       (decision),
    .prop       (prop),
    .word       (word),
    .offset     (offset)
  );

  // fine bank
  logic [63:0] fine_q;
  logic [63:0] fine_preset;

  delta_sigma #(
    .WORD_BITS   (WORD_BITS),
    .FRAC_BITS   (FRAC_BITS),
    .OFFSET_BITS (OFFSET_BITS)
  ) u_delta_sigma (
    .clk    (clk_ckd4),
    .rst_n  (rst_n),
    .load   (load),
    .word   (load ? preset_word : word),
    .offset (offset),
    .fine   (fine_q)
  );

  always_comb begin
    for (int i = 0; i < 64; i++)
      fine_preset[i] = (preset_word[WORD_BITS-1:FRAC_BITS] > 6'(i));
  end

  assign fine = load ? fine_preset : fine_q;

endmodule
