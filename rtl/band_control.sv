// Owns BAND in the clk_ckd4 domain. The band search loads it through a handshake, a fine
// word at either end moves it by one with the loop closed, and standby entry re-centres it
// when the word has too little room for a relock, each move shifting the word by the band
// step on the same edge. A hop back within 256 decisions, or one beyond the end band, asks
// the sequencer for a re-search instead. The band-step calibration's pair of moves takes
// the same slot as a hop and is exempt from the hop-back rule. Standby is taken only
// between hops and only while the loop holds lock (or cal_fail is set), so the held band
// and word always belong to a locked loop.

module band_control #(
  parameter int WORD_BITS = 22,
  parameter int FRAC_BITS = 16
) (
  input  logic                 clk,
  input  logic                 rst_n,
  input  logic                 restore,
  input  logic [5:0]           band_init,
  input  logic                 load,
  input  logic [5:0]           band_target,
  input  logic                 running,
  input  logic                 hops_allowed,
  input  logic                 decide,
  input  logic                 freeze,
  input  logic                 ready,
  input  logic                 search,
  input  logic                 cal_fail,
  input  logic                 cal_move,
  input  logic                 cal_up,
  input  logic [WORD_BITS-1:0] word,
  input  logic [WORD_BITS-1:0] room,
  output logic [5:0]           band,
  output logic [5:0]           band_current,
  output logic                 adjust,
  output logic                 adjust_up,
  output logic                 freeze_entry,
  output logic                 held,
  output logic                 freeze_ack,
  output logic                 research_req,
  output logic                 moved,
  output logic                 cal_moved
);

  localparam int INT_BITS = WORD_BITS - FRAC_BITS;
  localparam logic [INT_BITS-1:0] INT_MAX = '1;
  localparam logic [5:0] BAND_MAX = 6'd63;

  logic [5:0] band_q;
  logic [5:0] band_out;

  assign band_current = restore ? band_init : band_q;
  assign band         = restore ? band_init : band_out;

  // end flags straight from the registered word, room flags one edge behind it
  logic end_low;
  logic end_high;
  logic room_low;
  logic room_high;
  logic [WORD_BITS:0] room_upper;

  assign end_low  = (word[WORD_BITS-1:FRAC_BITS] == '0);
  assign end_high = (word[WORD_BITS-1:FRAC_BITS] == INT_MAX);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      room_upper <= '0;
      room_low   <= 1'b0;
      room_high  <= 1'b0;
    end else begin
      room_upper <= ((WORD_BITS + 1)'(1) << WORD_BITS) - (WORD_BITS + 1)'(room);
      room_low   <= (word < room);
      room_high  <= ((WORD_BITS + 1)'(word) > room_upper);
    end
  end

  // The word settles on the decide edge, and the hop check reads it on the next one. So
  // a hop's shift and its gear change land two edges before the next decision at M = 3,
  // and the filter forms that decision's steps in the new gear.
  logic decided;
  logic hop_check;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      decided <= 1'b0;
    else
      decided <= decide;
  end

  assign hop_check = decided && running;

  // Standby entry waits while a decision may still lead to a hop, so that a hop and its
  // word shift are never split by the filter's restart.
  logic recentre_check;
  logic recentred;

  assign freeze_entry = freeze && ready && !held && !decided;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      held           <= 1'b0;
      recentre_check <= 1'b0;
      recentred      <= 1'b0;
      freeze_ack     <= 1'b0;
    end else begin
      held           <= freeze && (held || freeze_entry);
      recentre_check <= freeze_entry;
      recentred      <= recentre_check;
      freeze_ack     <= freeze && (recentred || freeze_ack);
    end
  end

  // moves
  logic recentre_down;
  logic recentre_up;
  logic hop_down;
  logic hop_up;
  logic beyond_end;
  logic hop_back;
  logic recent_hop;
  logic recent_up;
  logic [7:0] hop_age;

  logic cal_down;
  logic cal_raise;

  always_comb begin
    recentre_down = recentre_check && room_low && band_q != 6'd0;
    recentre_up   = recentre_check && !room_low && room_high && band_q != BAND_MAX;

    hop_down   = 1'b0;
    hop_up     = 1'b0;
    beyond_end = 1'b0;
    hop_back   = 1'b0;
    cal_down   = 1'b0;
    cal_raise  = 1'b0;
    if (hop_check && running && hops_allowed) begin
      if (end_low) begin
        beyond_end = (band_q == 6'd0);
        hop_back   = recent_hop && recent_up;
        hop_down   = !beyond_end && !(hop_back && !cal_fail);
      end else if (end_high) begin
        beyond_end = (band_q == BAND_MAX);
        hop_back   = recent_hop && !recent_up;
        hop_up     = !beyond_end && !(hop_back && !cal_fail);
      end else if (cal_move) begin
        cal_down   = !cal_up && band_q != 6'd0;
        cal_raise  = cal_up && band_q != BAND_MAX;
      end
    end

    moved     = hop_down || hop_up || cal_down || cal_raise;
    cal_moved = cal_down || cal_raise;
    adjust    = recentre_down || recentre_up || moved;
    adjust_up = recentre_down || hop_down || cal_down;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      band_q       <= 6'd32;
      band_out     <= 6'd32;
      recent_hop   <= 1'b0;
      recent_up    <= 1'b0;
      hop_age      <= '0;
      research_req <= 1'b0;
    end else begin
      // band changes here, the fine bank one edge later, so the output is delayed to match
      band_out <= band_current;

      if (restore)
        band_q <= band_init;
      else if (load)
        band_q <= band_target;
      else if (adjust_up)
        band_q <= band_q - 6'd1;
      else if (adjust)
        band_q <= band_q + 6'd1;

      if (search || held) begin
        recent_hop <= 1'b0;
        hop_age    <= '0;
      end else if (hop_down || hop_up) begin
        recent_hop <= 1'b1;
        recent_up  <= hop_up;
        hop_age    <= '0;
      end else if (decided && recent_hop) begin
        hop_age    <= hop_age + 8'd1;
        recent_hop <= (hop_age != 8'd255);
      end

      if (search || cal_fail)
        research_req <= 1'b0;
      else if (beyond_end || hop_back)
        research_req <= 1'b1;
    end
  end

endmodule
