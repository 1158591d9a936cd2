// Gear schedule and lock detection on signed sums of decisions over 256 reference cycles.
// Acquisition hands over to tracking after a window in which both the boost and the sum
// stayed within their limits, and lock asserts after one more window within the
// loss-of-lock limit. lol_windows tracking windows in a row beyond that limit return the
// loop to acquisition. The integral word is never tested, since it follows drift in lock.

module lock_monitor (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       clear,
  input  logic       decide,
  input  logic       decision,
  input  logic [3:0] boost,
  input  logic [2:0] boost_limit,
  input  logic [8:0] handover_limit,
  input  logic [8:0] lol_limit,
  input  logic [2:0] lol_windows,
  output logic       tracking,
  output logic       lock,
  output logic       lol
);

  logic [7:0]        count;
  logic signed [9:0] sum;
  logic              calm;
  logic              evaluate;
  logic [2:0]        strikes;

  // The last decision of a window lands on the edge before evaluate, and the next
  // decision is at least three edges away, so the compare gets a cycle of its own.
  logic [8:0] magnitude;
  logic       over;

  assign over = (boost > {1'b0, boost_limit});

  assign magnitude = sum[9] ? 9'(-sum) : sum[8:0];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      count     <= '0;
      sum       <= '0;
      calm <= 1'b1;
      evaluate  <= 1'b0;
      strikes   <= '0;
      tracking  <= 1'b0;
      lock      <= 1'b0;
      lol       <= 1'b0;
    end else if (clear) begin
      count     <= '0;
      sum       <= '0;
      calm <= 1'b1;
      evaluate  <= 1'b0;
      strikes   <= '0;
      tracking  <= 1'b0;
      lock      <= 1'b0;
    end else if (decide) begin
      count     <= count + 8'd1;
      sum       <= decision ? sum + 10'sd1 : sum - 10'sd1;
      calm <= calm && !over;
      evaluate  <= (count == 8'd255);
    end else if (evaluate) begin
      evaluate  <= 1'b0;
      sum       <= '0;
      calm <= !over;
      if (!tracking) begin
        tracking <= calm && (magnitude <= handover_limit);
        strikes  <= '0;
      end else if (magnitude <= lol_limit) begin
        strikes  <= '0;
        lock     <= 1'b1;
        lol      <= 1'b0;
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
