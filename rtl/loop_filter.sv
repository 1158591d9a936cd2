// Bang-bang proportional-integral filter with an acquisition and a tracking gear.
// Each decision steps the proportional bank about its idle code and adds to the
// integral word, both against the sign of LATE (a late feedback edge lowers the codes,
// which speeds the DCO up). In acquisition both steps are boosted together: the boost
// doubles for every 4 equal decisions beyond 8, up to 256 times, and halves at each sign
// change. The part of a proportional step beyond the bank's range is handed to the fine
// word as an offset, scaled by the ratio of the two banks' LSBs.

module loop_filter #(
  parameter int WORD_BITS = 22,
  parameter int OFFSET_BITS = 24
) (
  input  logic                          clk,
  input  logic                          rst_n,
  input  logic                          load,
  input  logic [WORD_BITS-1:0]          word_init,
  input  logic                          enable,
  input  logic                          track,
  input  logic [3:0]                    beta,
  input  logic [15:0]                   prop_ratio,
  input  logic                          decide,
  input  logic                          late,
  output logic [4:0]                    prop,
  output logic [WORD_BITS-1:0]          word,
  output logic signed [OFFSET_BITS-1:0] offset
);

  localparam logic [4:0] PROP_IDLE = 5'd16;
  localparam logic [3:0] BOOST_MAX = 4'd8;
  localparam logic [3:0] RUN_DOUBLE = 4'd12;
  localparam logic [3:0] RUN_REARM = 4'd8;

  // integral steps in units of 2^-16 fine LSB
  localparam logic [15:0] ACQ_INTEGRAL = 16'd128;
  localparam logic [15:0] TRACK_INTEGRAL = 16'd16;
  localparam logic [3:0] ACQ_PROP = 4'd8;

  localparam logic [WORD_BITS-1:0] WORD_MAX = '1;

  // boost as a left shift, 0 to 8
  logic [3:0] boost;
  logic [3:0] run;
  logic       last_late;

  // Bank scale factors depend only on quasi-static settings, so they are registered
  // here to keep the multiplier out of the decision path.
  logic [19:0] base_ratio;
  logic [19:0] limit_ratio_late;
  logic [19:0] limit_ratio_early;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      base_ratio        <= '0;
      limit_ratio_late  <= '0;
      limit_ratio_early <= '0;
    end else begin
      base_ratio        <= 20'(track ? beta : ACQ_PROP) * 20'(prop_ratio);
      limit_ratio_late  <= 20'(prop_ratio) << 4;
      limit_ratio_early <= (20'(prop_ratio) << 4) - 20'(prop_ratio);
    end
  end

  // run length and boost
  logic       same;
  logic [3:0] run_next;
  logic [3:0] boost_next;

  always_comb begin
    same       = (run != 4'd0) && (late == last_late);
    run_next   = run;
    boost_next = boost;
    if (!same) begin
      run_next   = 4'd1;
      boost_next = (boost == 4'd0) ? 4'd0 : boost - 4'd1;
    end else if (run == RUN_DOUBLE - 4'd1) begin
      run_next   = RUN_REARM;
      boost_next = (boost == BOOST_MAX) ? BOOST_MAX : boost + 4'd1;
    end else begin
      run_next   = run + 4'd1;
    end
    if (track)
      boost_next = 4'd0;
  end

  // proportional step and its excess
  logic [11:0] step;
  logic [11:0] limit;
  logic [27:0] excess_scaled;
  logic [27:0] limit_scaled;
  logic [27:0] excess;
  logic [4:0]  prop_next;

  always_comb begin
    step          = 12'(track ? beta : ACQ_PROP) << boost_next;
    limit         = late ? 12'd16 : 12'd15;
    excess_scaled = 28'(base_ratio) << boost_next;
    limit_scaled  = 28'(late ? limit_ratio_late : limit_ratio_early);
    if (step > limit) begin
      prop_next = late ? 5'd0 : 5'd31;
      excess    = excess_scaled - limit_scaled;
    end else begin
      prop_next = late ? PROP_IDLE - step[4:0] : PROP_IDLE + step[4:0];
      excess    = '0;
    end
  end

  // saturating integral update
  logic [WORD_BITS:0] integral_step;
  logic [WORD_BITS:0] word_next;

  always_comb begin
    integral_step = (WORD_BITS + 1)'(track ? TRACK_INTEGRAL : ACQ_INTEGRAL) << boost_next;
    if (late) begin
      word_next = {1'b0, word} - integral_step;
      if (word_next[WORD_BITS])
        word_next = '0;
    end else begin
      word_next = {1'b0, word} + integral_step;
      if (word_next[WORD_BITS])
        word_next = {1'b0, WORD_MAX};
    end
  end

  // Offsets beyond the word's full range are clipped, which the delta-sigma sum
  // saturates anyway.
  localparam logic [27:0] OFFSET_CLIP = 28'(1) << (OFFSET_BITS - 2);
  logic [OFFSET_BITS-1:0] offset_magnitude;

  assign offset_magnitude = (excess >= OFFSET_CLIP) ? OFFSET_BITS'(OFFSET_CLIP)
                                                    : OFFSET_BITS'(excess);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      prop      <= PROP_IDLE;
      word      <= '0;
      offset    <= '0;
      boost     <= '0;
      run       <= '0;
      last_late <= 1'b0;
    end else if (load || !enable) begin
      prop      <= PROP_IDLE;
      offset    <= '0;
      boost     <= '0;
      run       <= '0;
      last_late <= 1'b0;
      if (load)
        word <= word_init;
    end else if (decide) begin
      prop      <= prop_next;
      word      <= word_next[WORD_BITS-1:0];
      offset    <= late ? -$signed(offset_magnitude) : $signed(offset_magnitude);
      boost     <= boost_next;
      run       <= run_next;
      last_late <= late;
    end
  end

endmodule
