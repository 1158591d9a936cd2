// Measures the band step with the loop closed. After each band search we wait for a
// settled acquisition window, hop one band towards the side that keeps the word inside,
// wait for the next settled window and take the change of the window's mean integral word
// as the step, then hop back with it. A hop in tracking is measured the same way, from the
// word at the hop to the first settled window after it. Each measurement is handed to the
// BAND_STEP register through a request and acknowledge.

module step_cal #(
  parameter int WORD_BITS = 22,
  parameter int FRAC_BITS = 16
) (
  input  logic                 clk,
  input  logic                 rst_n,
  input  logic                 search,
  input  logic                 held,
  input  logic                 running,
  input  logic                 decide,
  input  logic [WORD_BITS-1:0] word,
  input  logic                 window_end,
  input  logic                 settled,
  input  logic                 tracking,
  input  logic                 moved,
  input  logic                 cal_moved,
  input  logic [5:0]           band,
  input  logic [WORD_BITS-1:0] step,
  input  logic                 step_ack,
  output logic                 hold,
  output logic                 cal_move,
  output logic                 cal_up,
  output logic                 step_req,
  output logic [15:0]          step_value,
  output logic                 step_done,
  output logic                 step_skipped
);

  localparam int SUM_BITS = WORD_BITS + 8;
  localparam logic [WORD_BITS:0] WORD_TOP = (WORD_BITS + 1)'(1) << WORD_BITS;
  localparam logic [WORD_BITS-1:0] WORD_HALF = WORD_BITS'(1) << (WORD_BITS - 1);

  // The moved word must keep 4 fine LSB from either end, more than the 2 LSB by which
  // the register can differ from the ring's step, so the end hops stay out of the pair.
  localparam logic [WORD_BITS:0] MARGIN = (WORD_BITS + 1)'(4) << FRAC_BITS;

  typedef enum logic [2:0] {IDLE, BEFORE, OUT, AFTER, BACK_SET, BACK} state_t;

  state_t               state;
  logic                 decided;
  logic                 needed;
  logic                 refining;
  logic [WORD_BITS-1:0] start_word;

  assign hold = needed;

  // Window mean of the integral word, aligned with the lock monitor's window. The mean and
  // the settled flag are registered, so the sum's adder and the compares below it take
  // separate cycles.
  logic [SUM_BITS-1:0]  sum;
  logic [SUM_BITS-1:0]  sum_next;
  logic [WORD_BITS-1:0] mean;
  logic                 mean_settled;

  assign sum_next = sum + (decided ? SUM_BITS'(word) : '0);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      decided      <= 1'b0;
      sum          <= '0;
      mean         <= '0;
      mean_settled <= 1'b0;
    end else begin
      decided      <= decide;
      mean_settled <= settled;
      if (window_end)
        mean <= sum_next[SUM_BITS-1:8];
      if (search || held || moved || window_end)
        sum <= '0;
      else
        sum <= sum_next;
    end
  end

  // side of the first hop
  logic can_down;
  logic can_up;
  logic go_down;

  always_comb begin
    can_down = (band != 6'd0) &&
               ((WORD_BITS + 1)'(mean) + (WORD_BITS + 1)'(step) + MARGIN <= WORD_TOP);
    can_up   = (band != 6'd63) && ((WORD_BITS + 1)'(mean) >= (WORD_BITS + 1)'(step) + MARGIN);
    go_down  = can_down && (mean < WORD_HALF || !can_up);
  end

  // measured step, rounded to the register's 2^-8 LSB
  logic [WORD_BITS-1:0] change;
  logic [WORD_BITS-8:0] rounded;
  logic                 measure;

  assign change  = (mean > start_word) ? mean - start_word : start_word - mean;
  assign rounded = (WORD_BITS - 7)'(((WORD_BITS + 1)'(change) + (WORD_BITS + 1)'(128)) >> 8);
  assign measure = mean_settled && (state == AFTER || (state == IDLE && refining));

  logic ordinary_move;

  assign ordinary_move = moved && !cal_moved;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state        <= IDLE;
      needed       <= 1'b0;
      refining     <= 1'b0;
      start_word   <= '0;
      cal_move     <= 1'b0;
      cal_up       <= 1'b0;
      step_done    <= 1'b0;
      step_skipped <= 1'b0;
    end else if (search) begin
      state        <= IDLE;
      needed       <= 1'b1;
      refining     <= 1'b0;
      cal_move     <= 1'b0;
      step_done    <= 1'b0;
      step_skipped <= 1'b0;
    end else if (held) begin
      state        <= IDLE;
      refining     <= 1'b0;
      cal_move     <= 1'b0;
    end else begin
      if (measure)
        step_done <= 1'b1;

      // hops in tracking
      if (ordinary_move) begin
        refining <= tracking && !needed;
        start_word   <= word;
      end else if (measure) begin
        refining <= 1'b0;
      end

      case (state)
        IDLE: begin
          if (needed && running)
            state <= BEFORE;
        end

        BEFORE: begin
          if (mean_settled) begin
            start_word <= mean;
            if (can_down || can_up) begin
              state    <= OUT;
              cal_move <= 1'b1;
              cal_up   <= !go_down;
            end else begin
              state        <= IDLE;
              needed       <= 1'b0;
              step_skipped <= 1'b1;
            end
          end
        end

        OUT: begin
          if (cal_moved) begin
            state    <= AFTER;
            cal_move <= 1'b0;
          end else if (ordinary_move) begin
            state    <= BEFORE;
            cal_move <= 1'b0;
          end
        end

        // An end hop within the pair means the step is beyond the word's reach. That hop
        // stands, and the calibration ends without a measurement.
        AFTER: begin
          if (ordinary_move) begin
            state  <= IDLE;
            needed <= 1'b0;
          end else if (mean_settled) begin
            state <= BACK_SET;
          end
        end

        // one edge for the new step to reach the filter
        BACK_SET: begin
          state    <= BACK;
          cal_move <= 1'b1;
          cal_up   <= !cal_up;
        end

        BACK: begin
          if (moved) begin
            state    <= IDLE;
            needed   <= 1'b0;
            cal_move <= 1'b0;
          end
        end

        default: state <= IDLE;
      endcase
    end
  end

  // register handshake
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      step_req   <= 1'b0;
      step_value <= '0;
    end else if (step_req) begin
      step_req <= !step_ack;
    end else if (measure && !step_ack && !search && !held) begin
      step_req   <= 1'b1;
      step_value <= 16'(rounded);
    end
  end

endmodule
