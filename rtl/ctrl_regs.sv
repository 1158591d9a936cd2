// Register block on clk_ref. A valid RATIO write is held pending until the sequencer
// takes it at a band search's start, and a refused one only raises RATIO_ERROR. BAND_STEP
// also takes every step that the loop measures, through a request and acknowledge.

module ctrl_regs #(
  parameter logic [3:0]  WAKE_BOOST_DEFAULT = 4'd7,
  parameter logic [9:0]  HOP_REST_DEFAULT = 10'd512,
  parameter logic [4:0]  BETA_DEFAULT = 5'd6,
  parameter logic [4:0]  BETA_MIN_DEFAULT = 5'd4,
  parameter logic [4:0]  BETA_MAX_DEFAULT = 5'd10,
  parameter logic [11:0] CAL_TARGET_DEFAULT = 12'd468,
  parameter logic [7:0]  CAL_DEADBAND_DEFAULT = 8'd68
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [3:0]  addr,
  input  logic [15:0] wdata,
  input  logic        we,
  output logic [15:0] rdata,

  input  logic [15:0] status,
  input  logic [9:0]  last_count,
  input  logic        step_done,
  input  logic        step_skipped,
  input  logic [4:0]  div_ratio,
  input  logic        ratio_take,
  input  logic        step_req,
  input  logic [15:0] step_value,
  input  logic        cal_toggle,
  input  logic [11:0] cal_estimate,
  input  logic [4:0]  cal_beta,
  output logic        step_ack,
  output logic        ratio_pending,

  output logic [4:0]  ratio,
  output logic [4:0]  beta,
  output logic [4:0]  beta_min,
  output logic [4:0]  beta_max,
  output logic [11:0] cal_target,
  output logic [7:0]  cal_deadband,
  output logic [7:0]  cal_hysteresis,
  output logic [1:0]  dither_amplitude,
  output logic [4:0]  cal_window,
  output logic [8:0]  handover_limit,
  output logic [2:0]  boost_limit,
  output logic [8:0]  lol_limit,
  output logic [2:0]  lol_windows,
  output logic [15:0] band_step,
  output logic [15:0] drift_room,
  output logic [15:0] overshoot_room,
  output logic [3:0]  wake_boost,
  output logic        cal_enable,
  output logic [9:0]  hop_rest
);

  localparam logic [3:0] ADDR_RATIO     = 4'h0;
  localparam logic [3:0] ADDR_BETA      = 4'h1;
  localparam logic [3:0] ADDR_CAL       = 4'h2;
  localparam logic [3:0] ADDR_HANDOVER  = 4'h3;
  localparam logic [3:0] ADDR_LOL       = 4'h4;
  localparam logic [3:0] ADDR_BAND_STEP = 4'h5;
  localparam logic [3:0] ADDR_DRIFT     = 4'h6;
  localparam logic [3:0] ADDR_OVERSHOOT = 4'h7;
  localparam logic [3:0] ADDR_WAKE      = 4'h8;
  localparam logic [3:0] ADDR_CONTROL   = 4'h9;
  localparam logic [3:0] ADDR_STATUS    = 4'hA;
  localparam logic [3:0] ADDR_COUNT     = 4'hB;
  localparam logic [3:0] ADDR_STATUS2   = 4'hC;
  localparam logic [3:0] ADDR_HOP_REST  = 4'hD;
  localparam logic [3:0] ADDR_CAL_BAND  = 4'hE;
  localparam logic [3:0] ADDR_CAL_READ  = 4'hF;

  // Estimates and the deadband are in units of 2^-12.
  localparam logic [7:0]  CAL_HYSTERESIS_DEFAULT = 8'd48;
  localparam logic [1:0]  DITHER_DEFAULT = 2'd2;
  localparam logic [4:0]  CAL_WINDOW_DEFAULT = 5'd19;

  localparam logic [15:0] RATIO_MIN = 16'd12;
  localparam logic [15:0] RATIO_MAX = 16'd18;
  localparam logic [3:0]  BOOST_MAX = 4'd8;

  logic ratio_write;
  logic ratio_valid;
  logic ratio_error;

  assign ratio_write = we && addr == ADDR_RATIO;
  assign ratio_valid = wdata >= RATIO_MIN && wdata <= RATIO_MAX;

  // Settings are quasi-static. The clk_ckd4 domain reads them without a synchroniser, so
  // they must be written in reset, in standby or before the sequencer starts.

  // With 0.5 ps of DCO walk a cycle, runs of 12 equal decisions, and so a doubled boost,
  // appear in almost every acquisition window at lock, so the handover allows a boost of
  // 4. The tracking gear can hold one sign for a whole window while it wanders, so loss
  // of lock takes two windows beyond 248, which a frequency error always gives. Fine LSB
  // figures are in units of 2^-8 LSB.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      ratio            <= 5'd16;
      beta             <= BETA_DEFAULT;
      beta_min         <= BETA_MIN_DEFAULT;
      beta_max         <= BETA_MAX_DEFAULT;
      cal_target       <= CAL_TARGET_DEFAULT;
      cal_deadband     <= CAL_DEADBAND_DEFAULT;
      cal_hysteresis   <= CAL_HYSTERESIS_DEFAULT;
      dither_amplitude <= DITHER_DEFAULT;
      cal_window       <= CAL_WINDOW_DEFAULT;
      handover_limit <= 9'd32;
      boost_limit    <= 3'd2;
      lol_limit      <= 9'd248;
      lol_windows    <= 3'd2;
      band_step      <= 16'd4681;
      drift_room     <= 16'd2880;
      overshoot_room <= 16'd1920;
      wake_boost     <= WAKE_BOOST_DEFAULT;
      cal_enable     <= 1'b1;
      hop_rest       <= HOP_REST_DEFAULT;
    end else begin
      if (we) begin
        case (addr)
          ADDR_RATIO: begin
            if (ratio_valid)
              ratio <= wdata[4:0];
          end
          ADDR_BETA: begin
            beta     <= wdata[4:0];
            beta_min <= wdata[9:5];
            beta_max <= wdata[14:10];
          end
          ADDR_CAL:       cal_target     <= wdata[11:0];
          ADDR_HANDOVER: begin
            handover_limit <= wdata[8:0];
            boost_limit    <= wdata[11:9];
          end
          ADDR_LOL: begin
            lol_limit   <= wdata[8:0];
            lol_windows <= wdata[11:9];
          end
          ADDR_BAND_STEP: band_step      <= wdata;
          ADDR_DRIFT:     drift_room     <= wdata;
          ADDR_OVERSHOOT: overshoot_room <= wdata;
          ADDR_WAKE:      wake_boost     <= (wdata[3:0] > BOOST_MAX) ? BOOST_MAX : wdata[3:0];
          ADDR_CONTROL: begin
            cal_enable       <= wdata[0];
            dither_amplitude <= wdata[2:1];
            cal_window       <= wdata[7:3];
          end
          ADDR_CAL_BAND: begin
            cal_deadband   <= wdata[7:0];
            cal_hysteresis <= wdata[15:8];
          end
          ADDR_HOP_REST:  hop_rest       <= wdata[9:0];
          default: ;
        endcase
      end

      // a measured step wins over a write on the same edge
      if (step_req && !step_ack)
        band_step <= step_value;
    end
  end

  // ratio flags and the step handshake
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      step_ack      <= 1'b0;
      ratio_error   <= 1'b0;
      ratio_pending <= 1'b0;
    end else begin
      step_ack <= step_req;
      if (ratio_write)
        ratio_error <= !ratio_valid;
      ratio_pending <= (ratio_write && ratio_valid) || (ratio_pending && !ratio_take);
    end
  end

  // The calibration's estimate and beta change once a window in the clk_ckd4 domain and
  // hold still long before the synchronised toggle announces them, so they are taken here
  // as they stand. Beta and the estimate share one read, so the estimate keeps 11 bits and
  // reads 2047 from there up, a loop gain far beyond any beta that the bounds allow.
  localparam logic [11:0] CAL_READ_MAX = 12'd2047;

  logic        cal_seen;
  logic [7:0]  cal_windows;
  logic [10:0] cal_estimate_held;
  logic [4:0]  cal_beta_held;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      cal_seen          <= 1'b0;
      cal_windows       <= '0;
      cal_estimate_held <= '0;
      cal_beta_held     <= '0;
    end else begin
      cal_seen <= cal_toggle;
      if (cal_toggle != cal_seen) begin
        cal_windows       <= cal_windows + 8'd1;
        cal_estimate_held <= (cal_estimate > CAL_READ_MAX) ? 11'(CAL_READ_MAX) : cal_estimate[10:0];
        cal_beta_held     <= cal_beta;
      end
    end
  end

  always_comb begin
    case (addr)
      ADDR_RATIO:     rdata = {11'd0, ratio};
      ADDR_BETA:      rdata = {1'b0, beta_max, beta_min, beta};
      ADDR_CAL:       rdata = {4'd0, cal_target};
      ADDR_HANDOVER:  rdata = {4'd0, boost_limit, handover_limit};
      ADDR_LOL:       rdata = {4'd0, lol_windows, lol_limit};
      ADDR_BAND_STEP: rdata = band_step;
      ADDR_DRIFT:     rdata = drift_room;
      ADDR_OVERSHOOT: rdata = overshoot_room;
      ADDR_WAKE:      rdata = {12'd0, wake_boost};
      ADDR_CONTROL:   rdata = {cal_windows, cal_window, dither_amplitude, cal_enable};
      ADDR_STATUS:    rdata = status;
      ADDR_COUNT:     rdata = {6'd0, last_count};
      ADDR_STATUS2:   rdata = {7'd0, div_ratio, step_skipped, step_done, ratio_pending,
                               ratio_error};
      ADDR_HOP_REST:  rdata = {6'd0, hop_rest};
      ADDR_CAL_BAND:  rdata = {cal_hysteresis, cal_deadband};
      ADDR_CAL_READ:  rdata = {cal_beta_held, cal_estimate_held};
      default:        rdata = '0;
    endcase
  end

endmodule
