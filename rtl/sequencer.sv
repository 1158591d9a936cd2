// Start-up, band search and standby on clk_ref. After reset it starts the ring, releases
// the dividers and finds BAND by a binary search from 32, counting CKD4 edges over 32
// reference cycles against 8N, then measures the two bands either side of the boundary
// and keeps the closer. Standby waits until the loop holds lock in tracking (or cal_fail
// is set), freezes the clk_ckd4 domain through a handshake before the ring stops, and wake
// releases DCO_EN and DIV_RST on one REF edge. The loop closes after a search through the
// same wake step, with the ring left running. A pending ratio starts a search from the
// loop, restarts one in progress, or turns a wake into a cold start, and the divider and
// the search target take it only there.

module sequencer (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       enable,
  input  logic       standby,
  input  logic       count_ack,
  input  logic       band_ack,
  input  logic       freeze_ack,
  input  logic       research,
  input  logic       loop_locked,
  input  logic [9:0] count,
  input  logic [5:0] loop_band,
  input  logic [4:0] ratio,
  input  logic       ratio_pending,
  output logic       ratio_take,
  output logic [4:0] div_ratio,
  output logic       dco_en,
  output logic       buf_en,
  output logic       div_rst,
  output logic       pfd_rst,
  output logic       search,
  output logic       freeze,
  output logic       count_gate,
  output logic       band_load,
  output logic [5:0] band_target,
  output logic       div_m,
  output logic [1:0] div_s,
  output logic       cal_fail,
  output logic [3:0] state_code,
  output logic [9:0] last_count
);

  typedef enum logic [3:0] {
    OFF, START, RELEASE, SET, LOAD, LOAD_WAIT, LOAD_DONE, COUNT, COUNT_WAIT,
    EVAL, DECIDE, CLOSE, LOOP, FREEZE, STANDBY, WAKE
  } state_t;

  localparam logic [5:0] START_CYCLES = 6'd8;
  localparam logic [5:0] RELEASE_CYCLES = 6'd4;
  localparam logic [5:0] WINDOW_CYCLES = 6'd32;
  localparam logic [5:0] TIMEOUT_CYCLES = 6'd63;
  localparam logic [3:0] STEP_LOW = 4'd6;
  localparam logic [3:0] STEP_HIGH = 4'd7;
  localparam logic [3:0] STEP_CLOSE = 4'd8;

  state_t     state;
  logic [5:0] timer;
  logic [3:0] step;
  logic [5:0] result;
  logic [5:0] best;
  logic [9:0] count_low;
  logic [9:0] count_high;
  logic       ack_seen;
  logic       researching;
  logic [5:0] failed_band;
  logic [5:0] searched_band;

  assign state_code = state;

  // divider ratio, N = 4M + S
  logic       ratio_high;
  logic [1:0] swallow;

  assign ratio_high = (div_ratio >= 5'd16);
  assign swallow    = ratio_high ? 2'(div_ratio - 5'd16) : 2'(div_ratio - 5'd12);

  // trial band for each step
  logic [5:0] pair_low;
  logic [5:0] trial;

  assign pair_low = (result == 6'd63) ? 6'd62 : result;

  always_comb begin
    if (step < STEP_LOW)
      trial = result | (6'd32 >> step);
    else if (step == STEP_LOW)
      trial = pair_low;
    else if (step == STEP_HIGH)
      trial = pair_low + 6'd1;
    else
      trial = best;
  end

  // closer band of the pair, and the pair's spacing in counts
  logic [10:0] target;
  logic [10:0] error_low;
  logic [10:0] error_high;
  logic [10:0] error_best;
  logic [10:0] spacing;
  logic [5:0]  chosen;

  always_comb begin
    target     = {3'd0, div_ratio, 3'd0};
    error_low  = (11'(count_low) > target) ? 11'(count_low) - target : target - 11'(count_low);
    error_high = (11'(count_high) > target) ? 11'(count_high) - target : target - 11'(count_high);
    spacing    = (count_low > count_high) ? 11'(count_low - count_high) : 11'd1;
    if (error_high < error_low) begin
      chosen     = pair_low + 6'd1;
      error_best = error_high;
    end else begin
      chosen     = pair_low;
      error_best = error_low;
    end
  end

  logic timed_out;

  assign timed_out = (timer == TIMEOUT_CYCLES);

  // Every search start takes the ratio register, and a pending ratio at the start of a
  // search step restarts the search with it.
  logic loop_freeze;
  logic loop_search;
  logic search_start;

  assign loop_freeze  = standby && !freeze_ack && (loop_locked || cal_fail);
  assign loop_search  = !loop_freeze && (ratio_pending || (research && !cal_fail && !search));
  assign search_start = (state == RELEASE && timer == RELEASE_CYCLES - 6'd1) ||
                        (state == SET && ratio_pending) || (state == LOOP && loop_search);
  assign ratio_take   = search_start;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state         <= OFF;
      timer         <= '0;
      step          <= '0;
      result        <= '0;
      best          <= 6'd32;
      count_low     <= '0;
      count_high    <= '0;
      ack_seen      <= 1'b0;
      researching   <= 1'b0;
      failed_band   <= '0;
      searched_band <= 6'd32;
      last_count    <= '0;
      div_ratio     <= 5'd16;
      dco_en        <= 1'b0;
      buf_en        <= 1'b0;
      div_rst       <= 1'b1;
      pfd_rst       <= 1'b1;
      search        <= 1'b1;
      freeze        <= 1'b0;
      count_gate    <= 1'b0;
      band_load     <= 1'b0;
      band_target   <= 6'd32;
      div_m         <= 1'b1;
      div_s         <= 2'd0;
      cal_fail      <= 1'b0;
    end else begin
      div_m <= ratio_high;
      timer <= timed_out ? timer : timer + 6'd1;

      if (search_start) begin
        div_ratio <= ratio;
        if (ratio_pending)
          cal_fail <= 1'b0;
      end

      case (state)
        OFF: begin
          if (enable) begin
            state  <= START;
            dco_en <= 1'b1;
            buf_en <= 1'b1;
            timer  <= '0;
          end
        end

        // ring start, then the dividers
        START: begin
          if (timer == START_CYCLES - 6'd1) begin
            state   <= RELEASE;
            div_rst <= 1'b0;
            timer   <= '0;
          end
        end

        RELEASE: begin
          if (timer == RELEASE_CYCLES - 6'd1) begin
            state  <= SET;
            step   <= '0;
            result <= '0;
          end
        end

        // band handshake
        SET: begin
          if (ratio_pending) begin
            step        <= '0;
            result      <= '0;
            researching <= 1'b0;
          end else begin
            state       <= LOAD;
            band_target <= trial;
          end
        end

        LOAD: begin
          state     <= LOAD_WAIT;
          band_load <= 1'b1;
          timer     <= '0;
        end

        LOAD_WAIT: begin
          if (band_ack || timed_out) begin
            state     <= LOAD_DONE;
            band_load <= 1'b0;
            cal_fail  <= cal_fail || !band_ack;
            timer     <= '0;
          end
        end

        LOAD_DONE: begin
          if (!band_ack || timed_out) begin
            timer <= '0;
            if (step == STEP_CLOSE) begin
              state <= CLOSE;
            end else begin
              state      <= COUNT;
              count_gate <= 1'b1;
              ack_seen   <= 1'b0;
            end
          end
        end

        // count window
        COUNT: begin
          ack_seen <= ack_seen || count_ack;
          if (timer == WINDOW_CYCLES - 6'd1) begin
            state      <= COUNT_WAIT;
            count_gate <= 1'b0;
            timer      <= '0;
          end
        end

        COUNT_WAIT: begin
          if (!count_ack || timed_out) begin
            state    <= EVAL;
            cal_fail <= cal_fail || !ack_seen || count_ack;
          end
        end

        EVAL: begin
          last_count <= count;
          step       <= step + 4'd1;
          if (step == STEP_HIGH)
            state <= DECIDE;
          else
            state <= SET;
          if (step < STEP_LOW && 11'(count) > target)
            result <= trial;
          if (step == STEP_LOW)
            count_low <= count;
          if (step == STEP_HIGH)
            count_high <= count;
        end

        // A re-search that returns the band the loop asked from, such as the end band it
        // could not leave, or the band the search before it returned, has found nothing
        // new. It fails, because another would end the same way.
        DECIDE: begin
          state         <= SET;
          best          <= chosen;
          searched_band <= chosen;
          if (error_best > spacing)
            cal_fail <= 1'b1;
          if (researching && (chosen == failed_band || chosen == searched_band))
            cal_fail <= 1'b1;
        end

        // The loop closes through the wake sequence. The dividers restart on a REF edge, so
        // the first FB lands near the next one and its comparison is acted on.
        CLOSE: begin
          state   <= WAKE;
          div_rst <= 1'b1;
          div_s   <= swallow;
        end

        LOOP: begin
          search      <= 1'b0;
          researching <= 1'b0;
          div_s       <= swallow;
          // a new freeze waits until the last one's acknowledge has fallen
          if (loop_freeze) begin
            state  <= FREEZE;
            freeze <= 1'b1;
            timer  <= '0;
          end else if (loop_search) begin
            state       <= SET;
            pfd_rst     <= 1'b1;
            search      <= 1'b1;
            div_s       <= 2'd0;
            researching <= !ratio_pending;
            failed_band <= loop_band;
            step        <= '0;
            result      <= '0;
          end
        end

        // The clk_ckd4 domain takes the freeze only in lock, so a hop just before the
        // request delays it. The time-out counts only while lock is seen, and a re-search
        // that the loop needs before it can lock again sends us back to start it.
        FREEZE: begin
          if (freeze_ack || timed_out) begin
            state   <= STANDBY;
            dco_en  <= 1'b0;
            buf_en  <= 1'b0;
            div_rst <= 1'b1;
            pfd_rst <= 1'b1;
          end else if (!loop_locked && !cal_fail) begin
            timer <= '0;
            if (research) begin
              state  <= LOOP;
              freeze <= 1'b0;
            end
          end
        end

        // A ratio written in standby wakes through the cold start, so its search runs
        // with the ring started as after reset.
        STANDBY: begin
          if (!standby) begin
            freeze <= 1'b0;
            if (ratio_pending) begin
              state  <= START;
              dco_en <= 1'b1;
              buf_en <= 1'b1;
              search <= 1'b1;
              div_s  <= 2'd0;
              timer  <= '0;
            end else begin
              state  <= WAKE;
            end
          end
        end

        WAKE: begin
          state   <= LOOP;
          dco_en  <= 1'b1;
          buf_en  <= 1'b1;
          div_rst <= 1'b0;
          pfd_rst <= 1'b0;
          search  <= 1'b0;
        end

        default: state <= OFF;
      endcase

      if (!enable)
        state <= OFF;
    end
  end

endmodule
