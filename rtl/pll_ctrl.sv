// PLL control logic. The sequencer, band search, register block and standby controller run
// on clk_ref. The loop runs on clk_ckd4: it samples LATE once per reference cycle, drives
// the prop bank and the integral word through the PI filter with its gears and gain
// calibration, and dithers the word onto the fine bank. Only slow levels and handshakes
// cross between the domains, each through a synchroniser.

module pll_ctrl #(
  // Boost shift of a wake's first acquisition decisions (7 is 128 times), from the loop model's
  // relock runs on the model bench's parameter files, each ratio with its own wake error, ten
  // seeds: 155, 145 and 158 cycles at worst at tt, ss and ff, against 192, 136 and 250 at 3
  // and 165, 145 and 195 at 5.
  parameter logic [3:0]  WAKE_BOOST_DEFAULT = 4'd7,
  // prop LSB over fine LSB (7.5 ppm / 0.08 %) in Q0.16
  parameter logic [15:0] PROP_RATIO_DEFAULT = 16'd614,
  // decisions after a hop in lock without a loss-of-lock strike (loop model hop runs)
  parameter logic [9:0]  HOP_REST_DEFAULT = 10'd512,
  // Gain calibration reset values, beta in half prop LSB and estimates in units of 2^-12, from
  // the loop model's gains tables at N = 16 (doc/runs/model). The deadband, 400 to 536, holds
  // beta 6 (3 LSB) at tt and ss and beta 7 at ff, with one step either side outside it. Its lower
  // edge sits well below tt's estimate at beta 6, because tt's windows scatter further in long
  // records than in the gains runs, and an edge at 410 let tt step to beta 7 in 5 of 40 transfer
  // records. Beta 10 keeps the tracking gear at 13 MHz or less.
  // The RTL harness's ideal DCO, which walks far more, builds the logic with its own values.
  parameter logic [4:0]  BETA_DEFAULT = 5'd6,
  parameter logic [4:0]  BETA_MIN_DEFAULT = 5'd4,
  parameter logic [4:0]  BETA_MAX_DEFAULT = 5'd10,
  parameter logic [11:0] CAL_TARGET_DEFAULT = 12'd468,
  parameter logic [7:0]  CAL_DEADBAND_DEFAULT = 8'd68
) (
  input  logic        clk_ref,
  input  logic        clk_ckd4,
  input  logic        rst_n,
  input  logic        div_tc,
  input  logic        late,
  input  logic        standby,

  input  logic [3:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  input  logic        reg_we,
  output logic [15:0] reg_rdata,

  input  logic        preset_enable,
  input  logic [5:0]  preset_band,
  input  logic [21:0] preset_word,
  input  logic        preset_track,
  input  logic        preset_div_m,
  input  logic [1:0]  preset_div_s,

  output logic [5:0]  band,
  output logic [63:0] fine,
  output logic [4:0]  prop,
  output logic        dco_en,
  output logic        buf_en,
  output logic        pfd_rst,
  output logic        div_m,
  output logic [1:0]  div_s,
  output logic        div_rst,
  output logic [3:0]  div_p,
  output logic        lock,
  output logic        lol,
  output logic        cal_fail
);

  localparam int WORD_BITS = 22;
  localparam int FRAC_BITS = 16;
  localparam int OFFSET_BITS = 24;
  localparam logic [WORD_BITS-1:0] WORD_MID = WORD_BITS'(32) << FRAC_BITS;

  // clk_ref domain
  logic rst_ref_n;

  reset_sync u_ref_reset (
    .clk        (clk_ref),
    .rst_n      (rst_n),
    .rst_sync_n (rst_ref_n)
  );

  // levels from the clk_ckd4 domain and the pin
  logic standby_ref;
  logic count_ack;
  logic count_ack_ref;
  logic band_ack;
  logic band_ack_ref;
  logic freeze_ack;
  logic freeze_ack_ref;
  logic research_req;
  logic research_ref;
  logic tracking;
  logic tracking_ref;
  logic lock_ref;
  logic lol_ref;
  logic step_req;
  logic step_req_ref;
  logic step_done;
  logic step_done_ref;
  logic step_skipped;
  logic step_skipped_ref;
  logic cal_toggle;
  logic cal_toggle_ref;

  level_sync u_standby_sync (
    .clk(clk_ref), .rst_n(rst_ref_n), .d(standby), .q(standby_ref)
  );
  level_sync u_count_ack_sync (
    .clk(clk_ref), .rst_n(rst_ref_n), .d(count_ack), .q(count_ack_ref)
  );
  level_sync u_band_ack_sync (
    .clk(clk_ref), .rst_n(rst_ref_n), .d(band_ack), .q(band_ack_ref)
  );
  level_sync u_freeze_ack_sync (
    .clk(clk_ref), .rst_n(rst_ref_n), .d(freeze_ack), .q(freeze_ack_ref)
  );
  level_sync u_research_sync (
    .clk(clk_ref), .rst_n(rst_ref_n), .d(research_req), .q(research_ref)
  );
  level_sync u_tracking_sync (
    .clk(clk_ref), .rst_n(rst_ref_n), .d(tracking), .q(tracking_ref)
  );
  level_sync u_lock_sync (
    .clk(clk_ref), .rst_n(rst_ref_n), .d(lock), .q(lock_ref)
  );
  level_sync u_lol_sync (
    .clk(clk_ref), .rst_n(rst_ref_n), .d(lol), .q(lol_ref)
  );
  level_sync u_step_req_sync (
    .clk(clk_ref), .rst_n(rst_ref_n), .d(step_req), .q(step_req_ref)
  );
  level_sync u_step_done_sync (
    .clk(clk_ref), .rst_n(rst_ref_n), .d(step_done), .q(step_done_ref)
  );
  level_sync u_step_skipped_sync (
    .clk(clk_ref), .rst_n(rst_ref_n), .d(step_skipped), .q(step_skipped_ref)
  );
  level_sync u_cal_toggle_sync (
    .clk(clk_ref), .rst_n(rst_ref_n), .d(cal_toggle), .q(cal_toggle_ref)
  );

  // registers
  logic [4:0]  ratio;
  logic [4:0]  beta_init;
  logic [4:0]  beta_min;
  logic [4:0]  beta_max;
  logic [11:0] cal_target;
  logic [7:0]  cal_deadband;
  logic [7:0]  cal_hysteresis;
  logic [1:0]  dither_amplitude;
  logic [4:0]  cal_window;
  logic [11:0] cal_estimate;
  logic [4:0]  cal_beta;
  logic [8:0]  handover_limit;
  logic [2:0]  boost_limit;
  logic [8:0]  lol_limit;
  logic [2:0]  lol_windows;
  logic [15:0] band_step;
  logic [15:0] drift_room;
  logic [15:0] overshoot_room;
  logic        cal_enable;
  logic [15:0] status;
  logic [9:0]  last_count;
  logic [9:0]  hop_rest;
  logic [15:0] step_value;
  logic        step_ack;
  logic        ratio_pending;
  logic        ratio_take;
  logic [4:0]  div_ratio;
  logic [4:0]  ratio_in_effect;
  logic [3:0]  wake_boost;

  assign ratio_in_effect = preset_enable ? {2'd0, preset_div_m, preset_div_s} + 5'd12
                                         : div_ratio;

  // Wake preset, fixed at design time. The first FB edge after a wake follows about P + 6
  // DCO periods, so P = N - 6 puts it near the next REF edge at every ratio. The model bench's
  // transistor wake runs give -152 to +98 ps over N = 12, 16 and 18 at tt, ss and ff.
  always_comb begin
    case (ratio_in_effect)
      5'd12:   div_p = 4'd6;
      5'd13:   div_p = 4'd7;
      5'd14:   div_p = 4'd8;
      5'd15:   div_p = 4'd9;
      5'd16:   div_p = 4'd10;
      5'd17:   div_p = 4'd11;
      5'd18:   div_p = 4'd12;
      default: div_p = 4'd10;
    endcase
  end

  ctrl_regs #(
    .WAKE_BOOST_DEFAULT   (WAKE_BOOST_DEFAULT),
    .HOP_REST_DEFAULT     (HOP_REST_DEFAULT),
    .BETA_DEFAULT         (BETA_DEFAULT),
    .BETA_MIN_DEFAULT     (BETA_MIN_DEFAULT),
    .BETA_MAX_DEFAULT     (BETA_MAX_DEFAULT),
    .CAL_TARGET_DEFAULT   (CAL_TARGET_DEFAULT),
    .CAL_DEADBAND_DEFAULT (CAL_DEADBAND_DEFAULT)
  ) u_regs (
    .clk            (clk_ref),
    .rst_n          (rst_ref_n),
    .addr           (reg_addr),
    .wdata          (reg_wdata),
    .we             (reg_we),
    .rdata          (reg_rdata),
    .status         (status),
    .last_count     (last_count),
    .step_done      (step_done_ref),
    .step_skipped   (step_skipped_ref),
    .div_ratio      (ratio_in_effect),
    .ratio_take     (ratio_take),
    .step_req       (step_req_ref),
    .step_value     (step_value),
    .cal_toggle     (cal_toggle_ref),
    .cal_estimate   (cal_estimate),
    .cal_beta       (cal_beta),
    .step_ack       (step_ack),
    .ratio_pending  (ratio_pending),
    .ratio          (ratio),
    .beta           (beta_init),
    .beta_min       (beta_min),
    .beta_max       (beta_max),
    .cal_target     (cal_target),
    .cal_deadband   (cal_deadband),
    .cal_hysteresis (cal_hysteresis),
    .dither_amplitude (dither_amplitude),
    .cal_window     (cal_window),
    .handover_limit (handover_limit),
    .boost_limit    (boost_limit),
    .lol_limit      (lol_limit),
    .lol_windows    (lol_windows),
    .band_step      (band_step),
    .drift_room     (drift_room),
    .overshoot_room (overshoot_room),
    .wake_boost     (wake_boost),
    .cal_enable     (cal_enable),
    .hop_rest       (hop_rest)
  );

  // sequencer
  logic       seq_dco_en;
  logic       seq_buf_en;
  logic       seq_div_rst;
  logic       seq_pfd_rst;
  logic       seq_search;
  logic       seq_freeze;
  logic       count_gate;
  logic       band_load;
  logic [5:0] band_target;
  logic       seq_div_m;
  logic [1:0] seq_div_s;
  logic [3:0] state_code;
  logic [9:0] band_count;
  logic [5:0] band_current;

  sequencer u_sequencer (
    .clk         (clk_ref),
    .rst_n       (rst_ref_n),
    .enable      (!preset_enable),
    .standby     (standby_ref),
    .count_ack   (count_ack_ref),
    .band_ack    (band_ack_ref),
    .freeze_ack  (freeze_ack_ref),
    .research    (research_ref),
    .loop_locked (lock_ref && tracking_ref),
    .count       (band_count),
    .loop_band   (band_current),
    .ratio       (ratio),
    .ratio_pending (ratio_pending),
    .ratio_take  (ratio_take),
    .div_ratio   (div_ratio),
    .dco_en      (seq_dco_en),
    .buf_en      (seq_buf_en),
    .div_rst     (seq_div_rst),
    .pfd_rst     (seq_pfd_rst),
    .search      (seq_search),
    .freeze      (seq_freeze),
    .count_gate  (count_gate),
    .band_load   (band_load),
    .band_target (band_target),
    .div_m       (seq_div_m),
    .div_s       (seq_div_s),
    .cal_fail    (cal_fail),
    .state_code  (state_code),
    .last_count  (last_count)
  );

  assign status = {band_target, state_code, 1'b0, tracking_ref, cal_fail, lol_ref, lock_ref,
                   standby_ref};

  // PFD_RST moves on the falling REF edge. On wake that releases the detector after the
  // last REF edge before the first comparison, so the comparison starts from idle.
  logic pfd_rst_q;

  always_ff @(negedge clk_ref or negedge rst_ref_n) begin
    if (!rst_ref_n)
      pfd_rst_q <= 1'b1;
    else
      pfd_rst_q <= seq_pfd_rst;
  end

  // pins
  assign dco_en  = preset_enable || seq_dco_en;
  assign buf_en  = preset_enable || seq_buf_en;
  assign pfd_rst = !preset_enable && pfd_rst_q;
  assign div_m   = preset_enable ? preset_div_m : seq_div_m;
  assign div_s   = preset_enable ? preset_div_s : seq_div_s;

  // In preset mode the divider leaves reset on the pin's release edge, which the bench
  // aligns to REF.
  assign div_rst = preset_enable ? !rst_n : seq_div_rst;

  // clk_ckd4 domain

  // This domain leaves reset straight from rst_n, which is still a synchronous release
  // because DIV_RST holds the prescaler, and so clk_ckd4, whenever rst_n rises. Until the
  // first edge the outputs show the initial codes, and that edge takes them as its state.
  logic seeded;

  always_ff @(posedge clk_ckd4 or negedge rst_n) begin
    if (!rst_n)
      seeded <= 1'b0;
    else
      seeded <= 1'b1;
  end

  // levels from the clk_ref domain
  logic search_sync;
  logic freeze_sync;
  logic gate_sync;
  logic load_sync;
  logic cal_fail_sync;
  logic step_ack_sync;

  level_sync #(.RESET_VALUE(1'b1)) u_search_sync (
    .clk(clk_ckd4), .rst_n(rst_n), .d(seq_search), .q(search_sync)
  );
  level_sync u_freeze_sync   (.clk(clk_ckd4), .rst_n(rst_n), .d(seq_freeze), .q(freeze_sync));
  level_sync u_gate_sync     (.clk(clk_ckd4), .rst_n(rst_n), .d(count_gate), .q(gate_sync));
  level_sync u_load_sync     (.clk(clk_ckd4), .rst_n(rst_n), .d(band_load),  .q(load_sync));
  level_sync u_cal_fail_sync (.clk(clk_ckd4), .rst_n(rst_n), .d(cal_fail),   .q(cal_fail_sync));
  level_sync u_step_ack_sync (.clk(clk_ckd4), .rst_n(rst_n), .d(step_ack),   .q(step_ack_sync));

  logic searching;
  logic frozen;
  logic held;
  logic running;
  logic restore;
  logic band_load_edge;

  // frozen is the request, held the standby taken between hops
  assign searching = !preset_enable && search_sync;
  assign frozen    = !preset_enable && freeze_sync;
  assign running   = !searching && !held && !research_req;
  assign restore   = !seeded || searching;

  always_ff @(posedge clk_ckd4 or negedge rst_n) begin
    if (!rst_n)
      band_ack <= 1'b0;
    else
      band_ack <= load_sync;
  end

  assign band_load_edge = load_sync && !band_ack;

  // Settings in word units. A measured step is used here from its measurement until the
  // register has taken it, so the register is read only while it holds still.
  logic [WORD_BITS-1:0] step_word;
  logic [WORD_BITS-1:0] room_word;

  always_ff @(posedge clk_ckd4 or negedge rst_n) begin
    if (!rst_n) begin
      step_word <= '0;
      room_word <= '0;
    end else begin
      step_word <= WORD_BITS'(step_req || step_ack_sync ? step_value : band_step) << 8;
      room_word <= WORD_BITS'(17'(drift_room) + 17'(overshoot_room)) << 8;
    end
  end

  // band search count
  edge_counter u_edge_counter (
    .clk   (clk_ckd4),
    .rst_n (rst_n),
    .gate  (gate_sync),
    .count (band_count),
    .ack   (count_ack)
  );

  // decision once per reference cycle
  logic decide;
  logic decision;

  late_sampler u_late_sampler (
    .clk      (clk_ckd4),
    .rst_n    (rst_n),
    .enable   (running),
    .div_tc   (div_tc),
    .late     (late),
    .decide   (decide),
    .decision (decision)
  );

  // gears and lock
  logic [3:0] boost;
  logic       track;
  logic       cal_hold;
  logic       moved;
  logic       window_end;
  logic       settled;

  lock_monitor u_lock_monitor (
    .clk            (clk_ckd4),
    .rst_n          (rst_n),
    .clear          (searching || held),
    .hold           (cal_hold),
    .move           (moved),
    .decide         (decide),
    .decision       (decision),
    .boost          (boost),
    .boost_limit    (boost_limit),
    .handover_limit (handover_limit),
    .lol_limit      (lol_limit),
    .lol_windows    (lol_windows),
    .rest_decisions (hop_rest),
    .window_end     (window_end),
    .settled        (settled),
    .tracking       (tracking),
    .lock           (lock),
    .lol            (lol)
  );

  assign track = preset_enable ? preset_track : tracking;

  logic [4:0]        beta;
  logic signed [2:0] dither;

  gain_cal u_gain_cal (
    .clk             (clk_ckd4),
    .rst_n           (rst_n),
    .load            (preset_enable || searching || !cal_enable),
    .beta_init       (beta_init),
    .beta_min        (beta_min),
    .beta_max        (beta_max),
    .enable          (!preset_enable && tracking && !held),
    .decide          (decide),
    .decision        (decision),
    .amplitude       (dither_amplitude),
    .window_log2     (cal_window),
    .target          (cal_target),
    .deadband        (cal_deadband),
    .hysteresis      (cal_hysteresis),
    .beta            (beta),
    .dither          (dither),
    .estimate        (cal_estimate),
    .estimate_beta   (cal_beta),
    .estimate_toggle (cal_toggle)
  );

  // band
  logic [WORD_BITS-1:0] word;
  logic [WORD_BITS-1:0] word_now;
  logic                 adjust;
  logic                 adjust_up;
  logic                 freeze_entry;
  logic                 cal_move;
  logic                 cal_up;
  logic                 cal_moved;

  band_control #(
    .WORD_BITS (WORD_BITS),
    .FRAC_BITS (FRAC_BITS)
  ) u_band_control (
    .clk          (clk_ckd4),
    .rst_n        (rst_n),
    .restore      (!seeded),
    .band_init    (preset_enable ? preset_band : band_target),
    .load         (band_load_edge && searching),
    .band_target  (band_target),
    .running      (running),
    .hops_allowed (!preset_enable),
    .decide       (decide),
    .freeze       (frozen),
    .ready        ((tracking && lock) || cal_fail_sync),
    .search       (searching),
    .cal_fail     (cal_fail_sync),
    .cal_move     (cal_move),
    .cal_up       (cal_up),
    .word         (word),
    .room         (room_word),
    .band         (band),
    .band_current (band_current),
    .adjust       (adjust),
    .adjust_up    (adjust_up),
    .freeze_entry (freeze_entry),
    .held         (held),
    .freeze_ack   (freeze_ack),
    .research_req (research_req),
    .moved        (moved),
    .cal_moved    (cal_moved)
  );

  // band step
  step_cal #(
    .WORD_BITS (WORD_BITS),
    .FRAC_BITS (FRAC_BITS)
  ) u_step_cal (
    .clk          (clk_ckd4),
    .rst_n        (rst_n),
    .search       (searching),
    .held         (held),
    .running      (running),
    .decide       (decide),
    .word         (word),
    .window_end   (window_end),
    .settled      (settled),
    .tracking     (tracking),
    .moved        (moved),
    .cal_moved    (cal_moved),
    .band         (band_current),
    .step         (step_word),
    .step_ack     (step_ack_sync),
    .hold         (cal_hold),
    .cal_move     (cal_move),
    .cal_up       (cal_up),
    .step_req     (step_req),
    .step_value   (step_value),
    .step_done    (step_done),
    .step_skipped (step_skipped)
  );

  // filter
  logic signed [OFFSET_BITS-1:0] offset;
  logic [WORD_BITS-1:0]          word_init;

  assign word_init = preset_enable ? preset_word : WORD_MID;

  loop_filter #(
    .WORD_BITS   (WORD_BITS),
    .OFFSET_BITS (OFFSET_BITS)
  ) u_loop_filter (
    .clk        (clk_ckd4),
    .rst_n      (rst_n),
    .restore    (restore),
    .word_init  (word_init),
    .restart    (searching || freeze_entry),
    .restart_boost (searching ? 4'd0 : wake_boost),
    .boost_load (held),
    .adjust     (adjust),
    .adjust_up  (adjust_up),
    .band_step  (step_word),
    .track      (track),
    .beta       (beta),
    .dither     (dither),
    .prop_ratio (PROP_RATIO_DEFAULT),
    .decide     (decide),
    .late       (decision),
    .prop       (prop),
    .word       (word),
    .word_now   (word_now),
    .boost      (boost),
    .offset     (offset)
  );

  // fine bank
  logic [63:0] fine_q;
  logic [63:0] fine_init;

  delta_sigma #(
    .WORD_BITS   (WORD_BITS),
    .FRAC_BITS   (FRAC_BITS),
    .OFFSET_BITS (OFFSET_BITS)
  ) u_delta_sigma (
    .clk       (clk_ckd4),
    .rst_n     (rst_n),
    .load      (!seeded),
    .word      (word_now),
    .offset    (offset),
    .fine      (fine_q)
  );

  always_comb begin
    for (int i = 0; i < 64; i++)
      fine_init[i] = (word_init[WORD_BITS-1:FRAC_BITS] > 6'(i));
  end

  assign fine = seeded ? fine_q : fine_init;

endmodule
