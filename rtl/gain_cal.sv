// Background gain calibration in the tracking gear. We add a chip of plus or minus A prop LSB
// from a 23-bit maximal-length sequence to the prop code at each decision, and correlate it
// with the decisions one and two comparisons later. LATE is sampled about 2 ns after FB, so the
// chip's step lands just before the next FB at N = 16 and 18 and just after it at N = 12, and in
// the loop model the correlation moves between those two lags as the loop state drifts while
// their sum holds. Over a window of 2^n decisions the sum times the step (beta half LSB) over A
// is the loop gain, and beta steps by one half LSB when it leaves the deadband about the target,
// a step back needing the hysteresis beyond it as well.

module gain_cal (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              load,
  input  logic [4:0]        beta_init,
  input  logic [4:0]        beta_min,
  input  logic [4:0]        beta_max,
  input  logic              enable,
  input  logic              decide,
  input  logic              decision,
  input  logic [1:0]        amplitude,
  input  logic [4:0]        window_log2,
  input  logic [11:0]       target,
  input  logic [7:0]        deadband,
  input  logic [7:0]        hysteresis,
  output logic [4:0]        beta,
  output logic signed [2:0] dither,
  output logic [11:0]       estimate,
  output logic [4:0]        estimate_beta,
  output logic              estimate_toggle
);

  localparam int WINDOW_MIN = 12;
  localparam int WINDOW_MAX = 24;
  localparam int SUM_BITS = WINDOW_MAX + 3;
  localparam logic [13:0] SCALED_MAX = 14'd12287;
  localparam logic [11:0] ESTIMATE_MAX = 12'd4095;

  // 2^16 / 3, rounded up, which divides exactly below 2^15
  localparam logic [15:0] THIRD = 16'd21846;

  typedef enum logic [1:0] {NONE, UP, DOWN} move_t;

  // Bounds and window length only follow the registers, so they are registered here. A
  // chip of A LSB on top of a step of up to (beta + 1)/2 LSB must stay within the bank, so
  // beta stays at or below 30 - 2A.
  localparam logic [4:0]  BETA_TOP = 5'd30;

  logic [4:0]             lower;
  logic [4:0]             upper;
  logic [4:0]             start;
  logic [4:0]             shift;
  logic [WINDOW_MAX-1:0]  window_top;
  logic signed [14:0]     band_low;
  logic signed [14:0]     band_high;
  logic signed [14:0]     band_low_wide;
  logic signed [14:0]     band_high_wide;

  logic [4:0] min_raised;
  logic [4:0] max_held;
  logic [4:0] min_held;
  logic [4:0] log2_held;
  logic [4:0] bank_top;

  always_comb begin
    bank_top   = BETA_TOP - {2'b00, amplitude, 1'b0};
    min_raised = (beta_min == 5'd0) ? 5'd1 : beta_min;
    max_held   = (beta_max > bank_top) ? bank_top : beta_max;
    if (max_held == 5'd0)
      max_held = 5'd1;
    min_held = (min_raised > max_held) ? max_held : min_raised;
    if (window_log2 < 5'(WINDOW_MIN))
      log2_held = 5'(WINDOW_MIN);
    else if (window_log2 > 5'(WINDOW_MAX))
      log2_held = 5'(WINDOW_MAX);
    else
      log2_held = window_log2;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      lower          <= 5'd1;
      upper          <= 5'd1;
      start          <= 5'd1;
      shift          <= '0;
      window_top     <= '0;
      band_low       <= '0;
      band_high      <= '0;
      band_low_wide  <= '0;
      band_high_wide <= '0;
    end else begin
      lower          <= min_held;
      upper          <= max_held;
      start          <= (beta_init > max_held) ? max_held
                      : (beta_init < min_held) ? min_held : beta_init;
      shift          <= log2_held - 5'(WINDOW_MIN - 1);
      window_top     <= WINDOW_MAX'((25'(1) << log2_held) - 25'(1));
      band_low       <= $signed(15'(target)) - $signed(15'(deadband));
      band_high      <= $signed(15'(target)) + $signed(15'(deadband));
      band_low_wide  <= $signed(15'(target)) - $signed(15'(deadband)) - $signed(15'(hysteresis));
      band_high_wide <= $signed(15'(target)) + $signed(15'(deadband)) + $signed(15'(hysteresis));
    end
  end

  // chip sequence, x^23 + x^18 + 1
  logic [22:0] lfsr;
  logic [1:0]  chips;
  logic        chip;

  assign chip   = lfsr[22];
  assign dither = (enable && amplitude != 2'd0) ? (chip ? $signed({1'b0, amplitude})
                                                        : -$signed({1'b0, amplitude}))
                                                : 3'sd0;

  // Correlation over the window with the chips one and two decisions back, once both
  // are tracking chips. Each decision adds -2, 0 or 2.
  logic [WINDOW_MAX-1:0]      count;
  logic signed [SUM_BITS-1:0] sum;
  logic signed [SUM_BITS-1:0] sum_next;
  logic signed [SUM_BITS-1:0] sum_done;
  logic [1:0]                 primed;
  logic                       counting;
  logic                       last;
  logic                       evaluate;
  logic [1:0]                 agree;

  assign agree    = {chips[1] == decision, chips[0] == decision};
  assign counting = (primed == 2'd2);
  assign last     = counting && (count == window_top);
  assign sum_next = sum + ((agree == 2'b11) ? SUM_BITS'(2)
                         : (agree == 2'b00) ? -SUM_BITS'(2) : SUM_BITS'(0));

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      lfsr     <= '1;
      chips    <= '0;
      count    <= '0;
      sum      <= '0;
      sum_done <= '0;
      primed   <= '0;
      evaluate <= 1'b0;
    end else begin
      evaluate <= enable && decide && last;
      if (!enable) begin
        count  <= '0;
        sum    <= '0;
        primed <= '0;
      end else if (decide) begin
        lfsr  <= {lfsr[21:0], lfsr[22] ^ lfsr[17]};
        chips <= {chips[0], chip};
        if (!counting) begin
          primed <= primed + 1'b1;
        end else if (last) begin
          count    <= '0;
          sum      <= '0;
          sum_done <= sum_next;
        end else begin
          count <= count + 1'b1;
          sum   <= sum_next;
        end
      end
    end
  end

  // Window-rate stages, one clock each: beta times the sum, the scale to 2^-12, the
  // division by A and the compare. Beta counts half LSB, so the scale shifts one bit further
  // than the window alone. The next decision is at least three edges away, so at most one
  // decision of the next window runs before beta moves.
  logic                       scale_stage;
  logic                       divide_stage;
  logic                       compare_stage;
  logic signed [SUM_BITS+5:0] product;
  logic signed [SUM_BITS+5:0] shifted;
  logic [13:0]                scaled;
  logic [11:0]                third;

  assign shifted = product >>> shift;
  assign third   = 12'((30'(scaled) * 30'(THIRD)) >> 16);

  move_t      last_move;
  logic       below;
  logic       above;
  logic [4:0] beta_next;

  assign below = $signed({3'b000, estimate}) < ((last_move == DOWN) ? band_low_wide : band_low);
  assign above = $signed({3'b000, estimate}) > ((last_move == UP) ? band_high_wide : band_high);

  always_comb begin
    beta_next = beta;
    if (compare_stage && amplitude != 2'd0) begin
      if (below && beta < upper)
        beta_next = beta + 5'd1;
      else if (above && beta > lower)
        beta_next = beta - 5'd1;
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      product         <= '0;
      scaled          <= '0;
      estimate        <= '0;
      estimate_beta   <= '0;
      estimate_toggle <= 1'b0;
      scale_stage     <= 1'b0;
      divide_stage    <= 1'b0;
      compare_stage   <= 1'b0;
    end else begin
      scale_stage   <= evaluate;
      divide_stage  <= scale_stage;
      compare_stage <= divide_stage;

      if (evaluate)
        product <= $signed({1'b0, beta}) * sum_done;

      if (scale_stage) begin
        if (shifted < 0)
          scaled <= '0;
        else if (shifted > $signed((SUM_BITS + 6)'(SCALED_MAX)))
          scaled <= SCALED_MAX;
        else
          scaled <= shifted[13:0];
      end

      if (divide_stage) begin
        case (amplitude)
          2'd1:    estimate <= (scaled > 14'(ESTIMATE_MAX)) ? ESTIMATE_MAX : scaled[11:0];
          2'd2:    estimate <= (scaled[13:1] > 13'(ESTIMATE_MAX)) ? ESTIMATE_MAX : scaled[12:1];
          2'd3:    estimate <= third;
          default: estimate <= '0;
        endcase
      end

      if (compare_stage) begin
        estimate_beta   <= load ? start : beta_next;
        estimate_toggle <= !estimate_toggle;
      end
    end
  end

  // beta, loaded at each search and held while the calibration is off
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      beta      <= 5'd1;
      last_move <= NONE;
    end else if (load) begin
      beta      <= start;
      last_move <= NONE;
    end else if (beta_next > beta) begin
      beta      <= beta_next;
      last_move <= UP;
    end else if (beta_next < beta) begin
      beta      <= beta_next;
      last_move <= DOWN;
    end else if (beta > upper) begin
      beta      <= upper;
    end else if (beta < lower) begin
      beta      <= lower;
    end
  end

endmodule
