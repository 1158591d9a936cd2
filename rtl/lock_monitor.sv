// Gear schedule and lock detection on signed sums of decisions over 256 reference cycles.
// Acquisition hands over to tracking after a window in which both the boost and the sum
// stayed steady their limits, and lock asserts after one more window steady the
// loss-of-lock limit. lol_windows windows in a row beyond that limit, with lock up, drop
// lock and return the loop to acquisition. A band move restarts the window, and a move in
// tracking returns to acquisition with lock kept until the loop settles again, the
// loss-of-lock test resting for rest_decisions decisions. The integral word is never
// tested, since it follows drift in lock.

module lock_monitor (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       clear,
  input  logic       hold,
  input  logic       move,
  input  logic       decide,
  input  logic       decision,
  input  logic [3:0] boost,
  input  logic [2:0] boost_limit,
  input  logic [8:0] handover_limit,
  input  logic [8:0] lol_limit,
  input  logic [2:0] lol_windows,
  input  logic [9:0] rest_decisions,
  output logic       window_end,
  output logic       settled,
  output logic       tracking,
  output logic       lock,
  output logic       lol
);

  logic [7:0]        count;
  logic signed [9:0] sum;
  logic              calm;
  logic              evaluate;
  logic [2:0]        strikes;
  logic [9:0]        rest;

  // The last decision of a window lands on the edge before evaluate, and the next
  // decision is at least three edges away, so the compare gets a cycle of its own.
  logic [8:0] magnitude;
  logic       over;
  logic       steady;
  logic       resting;

  assign over       = (boost > {1'b0, boost_limit});
  assign magnitude  = sum[9] ? 9'(-sum) : sum[8:0];
  assign steady     = (magnitude <= lol_limit);
  assign resting    = (rest != '0);
  // A band move on the evaluating edge restarts the window unjudged.
  assign window_end = evaluate && !move;
  assign settled    = window_end && !tracking && calm && (magnitude <= handover_limit);

  // window
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      count    <= '0;
      sum      <= '0;
      calm     <= 1'b1;
      evaluate <= 1'b0;
    end else if (clear || move) begin
      count    <= '0;
      sum      <= '0;
      calm     <= 1'b1;
      evaluate <= 1'b0;
    end else if (decide) begin
      count    <= count + 8'd1;
      sum      <= decision ? sum + 10'sd1 : sum - 10'sd1;
      calm     <= calm && !over;
      evaluate <= (count == 8'd255);
    end else if (evaluate) begin
      evaluate <= 1'b0;
      sum      <= '0;
      calm     <= !over;
    end
  end

  // gears, lock and the rest after a hop
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      strikes  <= '0;
      rest     <= '0;
      tracking <= 1'b0;
      lock     <= 1'b0;
      lol      <= 1'b0;
    end else if (clear) begin
      strikes  <= '0;
      rest     <= '0;
      tracking <= 1'b0;
      lock     <= 1'b0;
    end else if (move) begin
      tracking <= 1'b0;
      if (tracking || lock)
        rest <= rest_decisions;
    end else if (decide) begin
      if (resting)
        rest <= rest - 10'd1;
    end else if (evaluate) begin
      if (settled) begin
        tracking <= !hold;
        strikes  <= '0;
      end else if (!lock && !tracking) begin
        strikes  <= '0;
      end else if (steady) begin
        strikes  <= '0;
        lock     <= tracking || lock;
        lol      <= lol && !tracking;
      end else if (resting) begin
        strikes  <= '0;
      end else if (strikes + 3'd1 >= lol_windows) begin
        strikes  <= '0;
        tracking <= 1'b0;
        lock     <= 1'b0;
        lol      <= lol || lock;
      end else begin
        strikes  <= strikes + 3'd1;
      end
    end
  end

endmodule
