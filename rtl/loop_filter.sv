// Bang-bang PI filter with an acquisition and a tracking gear. Each decision steps the prop
// bank about its idle code and the integral word against the sign of LATE, so a late
// feedback edge speeds the DCO up. The tracking gear's prop step is beta half LSB. In
// acquisition both steps are boosted together (doubled on the 12th equal decision and every
// 4th after, up to 256 times, halved at each sign change), and the part of a prop step beyond
// the bank's range goes to the fine word as an offset. Band hops and re-centring shift the
// word by the band step. A restart, and standby while it lasts, sets the boost that the next
// acquisition starts from. After a wake the boost holds through the first two sign changes
// and doubles every 4th equal decision from the start.

module loop_filter #(
  parameter int WORD_BITS = 22,
  parameter int OFFSET_BITS = 24
) (
  input  logic                          clk,
  input  logic                          rst_n,
  input  logic                          restore,
  input  logic [WORD_BITS-1:0]          word_init,
  input  logic                          restart,
  input  logic [3:0]                    restart_boost,
  input  logic                          boost_load,
  input  logic                          adjust,
  input  logic                          adjust_up,
  input  logic [WORD_BITS-1:0]          band_step,
  input  logic                          track,
  input  logic [4:0]                    beta,
  input  logic signed [2:0]             dither,
  input  logic [15:0]                   prop_ratio,
  input  logic                          decide,
  input  logic                          late,
  output logic [4:0]                    prop,
  output logic [WORD_BITS-1:0]          word,
  output logic [WORD_BITS-1:0]          word_now,
  output logic [3:0]                    boost,
  output logic signed [OFFSET_BITS-1:0] offset
);

  localparam logic [4:0] PROP_IDLE = 5'd16;
  localparam logic [3:0] BOOST_MAX = 4'd8;
  localparam logic [3:0] RUN_DOUBLE = 4'd12;
  localparam logic [3:0] RUN_REARM = 4'd8;
  localparam logic [1:0] WAKE_GRACE = 2'd2;

  // integral steps in units of 2^-16 fine LSB
  localparam logic [15:0] ACQ_INTEGRAL = 16'd128;
  localparam logic [15:0] TRACK_INTEGRAL = 16'd16;
  localparam logic [3:0] ACQ_PROP = 4'd8;

  localparam logic [WORD_BITS-1:0] WORD_MAX = '1;

  // Restore makes the initial word the current one, so the first edge after reset can
  // already act on a decision.
  assign word_now = restore ? word_init : word;

  // equal decisions so far, boost as a shift
  logic [3:0] run;
  logic       last_late;

  // Bank scale factors depend only on quasi-static settings, so they are registered
  // here to keep the multiplier out of the decision path. Each gear has its own, selected
  // by the gear, because a hop can change the gear one edge before a decision.
  logic [19:0] acq_ratio;
  logic [19:0] track_ratio;
  logic [19:0] base_ratio;
  logic [19:0] limit_ratio_late;
  logic [19:0] limit_ratio_early;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      acq_ratio         <= '0;
      track_ratio       <= '0;
      limit_ratio_late  <= '0;
      limit_ratio_early <= '0;
    end else begin
      acq_ratio         <= 20'(ACQ_PROP) * 20'(prop_ratio);
      track_ratio       <= 20'((21'(beta) * 21'(prop_ratio)) >> 1);
      limit_ratio_late  <= 20'(prop_ratio) << 4;
      limit_ratio_early <= (20'(prop_ratio) << 4) - 20'(prop_ratio);
    end
  end

  assign base_ratio = track ? track_ratio : acq_ratio;

  // run length and boost
  logic       same;
  logic [3:0] run_next;
  logic [3:0] boost_next;

  // The first decisions after a wake see the wake preset's own error (up to 150 ps at ff), not
  // the drift, so their signs say little. For WAKE_GRACE decisions a sign change keeps the
  // boost and rearms the doubling at once, so the boost still climbs before the drift has
  // run the phase out.
  logic [1:0] grace;

  always_comb begin
    same       = (run != 4'd0) && (late == last_late);
    run_next   = run;
    boost_next = boost;
    if (!same) begin
      run_next   = (grace != 2'd0) ? RUN_REARM : 4'd1;
      boost_next = (boost == 4'd0 || run == 4'd0 || grace != 2'd0) ? boost : boost - 4'd1;
    end else if (run == RUN_DOUBLE - 4'd1) begin
      run_next   = RUN_REARM;
      boost_next = (boost == BOOST_MAX) ? BOOST_MAX : boost + 4'd1;
    end else begin
      run_next   = run + 4'd1;
    end
    if (track)
      boost_next = 4'd0;
  end

  // gain calibration chip, tracking only
  logic [4:0] chip;

  assign chip = track ? {{2{dither[2]}}, dither} : 5'd0;

  // The half LSB of an odd beta goes on the decisions where a coin from a sequence of its own
  // (x^17 + x^14 + 1) is set, so the mean step is exactly beta/2 LSB. A plain alternation would
  // line up with alternating decisions and offset the prop code, and a bit of the chip's
  // sequence would correlate with the chip.
  logic [16:0] coin_sequence;
  logic        coin;
  logic [4:0]  track_step;

  assign coin       = coin_sequence[16];
  assign track_step = {1'b0, beta[4:1]} + {4'd0, beta[0] & coin};

  // proportional step and its excess
  logic [11:0] step;
  logic [11:0] limit;
  logic [27:0] excess_scaled;
  logic [27:0] limit_scaled;
  logic [27:0] excess;
  logic [4:0]  prop_next;

  always_comb begin
    step          = track ? 12'(track_step) : 12'(ACQ_PROP) << boost_next;
    limit         = late ? 12'd16 : 12'd15;
    excess_scaled = 28'(base_ratio) << boost_next;
    limit_scaled  = 28'(late ? limit_ratio_late : limit_ratio_early);
    if (step > limit) begin
      prop_next = late ? 5'd0 : 5'd31;
      excess    = (excess_scaled > limit_scaled) ? excess_scaled - limit_scaled : '0;
    end else begin
      prop_next = (late ? PROP_IDLE - step[4:0] : PROP_IDLE + step[4:0]) + chip;
      excess    = '0;
    end
  end

  // saturating integral update
  logic [WORD_BITS:0] integral_step;
  logic [WORD_BITS:0] word_next;

  always_comb begin
    integral_step = (WORD_BITS + 1)'(track ? TRACK_INTEGRAL : ACQ_INTEGRAL) << boost_next;
    if (late) begin
      word_next = {1'b0, word_now} - integral_step;
      if (word_next[WORD_BITS])
        word_next = '0;
    end else begin
      word_next = {1'b0, word_now} + integral_step;
      if (word_next[WORD_BITS])
        word_next = {1'b0, WORD_MAX};
    end
  end

  // band step shift, saturating
  logic [WORD_BITS:0] word_adjusted;

  always_comb begin
    if (adjust_up) begin
      word_adjusted = {1'b0, word_now} + {1'b0, band_step};
      if (word_adjusted[WORD_BITS])
        word_adjusted = {1'b0, WORD_MAX};
    end else begin
      word_adjusted = {1'b0, word_now} - {1'b0, band_step};
      if (word_adjusted[WORD_BITS])
        word_adjusted = '0;
    end
  end

  // Offsets beyond the word's full range are clipped, which the fine bank's own clipping
  // hides anyway.
  localparam logic [27:0] OFFSET_CLIP = 28'(1) << (OFFSET_BITS - 2);
  logic [OFFSET_BITS-1:0] offset_magnitude;

  assign offset_magnitude = (excess >= OFFSET_CLIP) ? OFFSET_BITS'(OFFSET_CLIP)
                                                    : OFFSET_BITS'(excess);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      prop      <= PROP_IDLE;
      word      <= '0;
      offset    <= '0;
      run       <= '0;
      last_late <= 1'b0;
    end else if (restart) begin
      prop      <= PROP_IDLE;
      word      <= word_now;
      offset    <= '0;
      run       <= '0;
      last_late <= 1'b0;
    end else if (adjust) begin
      word      <= word_adjusted[WORD_BITS-1:0];
    end else if (decide) begin
      prop      <= prop_next;
      word      <= word_next[WORD_BITS-1:0];
      offset    <= late ? -$signed(offset_magnitude) : $signed(offset_magnitude);
      run       <= run_next;
      last_late <= late;
    end else begin
      word      <= word_now;
    end
  end

  // Standby loads the wake boost through to the wake, so a write in standby still counts.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      boost <= '0;
    else if (restart || boost_load)
      boost <= restart_boost;
    else if (decide && !adjust)
      boost <= boost_next;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      coin_sequence <= '1;
    else if (decide)
      coin_sequence <= {coin_sequence[15:0], coin_sequence[16] ^ coin_sequence[13]};
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      grace <= '0;
    else if (restart || boost_load)
      grace <= (restart_boost != 4'd0) ? WAKE_GRACE : 2'd0;
    else if (decide && !adjust && grace != 2'd0)
      grace <= grace - 2'd1;
  end

endmodule
