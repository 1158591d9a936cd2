// Background gain calibration in the tracking gear. Over each window of 256 decisions we
// count equal consecutive decisions and step beta by one towards the target share: long
// runs mean the loop is too slow for its jitter, alternation means it is too fast.

module gain_cal #(
  parameter logic [8:0] DEADBAND = 9'd8
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       load,
  input  logic [3:0] beta_init,
  input  logic       enable,
  input  logic       decide,
  input  logic       decision,
  input  logic [8:0] target,
  output logic [3:0] beta
);

  logic [7:0] count;
  logic [8:0] equal;
  logic       last;
  logic       primed;
  logic       evaluate;

  // limits, registered as they only follow the target register
  logic [9:0] upper;
  logic [9:0] lower;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      upper <= '0;
      lower <= '0;
    end else begin
      upper <= 10'(target) + 10'(DEADBAND);
      lower <= (target > DEADBAND) ? 10'(target - DEADBAND) : 10'd0;
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      beta     <= 4'd4;
      count    <= '0;
      equal    <= '0;
      last     <= 1'b0;
      primed   <= 1'b0;
      evaluate <= 1'b0;
    end else if (load || !enable) begin
      if (load)
        beta <= (beta_init == 4'd0) ? 4'd1 : beta_init;
      count    <= '0;
      equal    <= '0;
      primed   <= 1'b0;
      evaluate <= 1'b0;
    end else if (decide) begin
      count    <= count + 8'd1;
      equal    <= equal + 9'(primed && (decision == last));
      last     <= decision;
      primed   <= 1'b1;
      evaluate <= (count == 8'd255);
    end else if (evaluate) begin
      evaluate <= 1'b0;
      equal    <= '0;
      if (10'(equal) > upper && beta != 4'd15)
        beta <= beta + 4'd1;
      else if (10'(equal) < lower && beta != 4'd1)
        beta <= beta - 4'd1;
    end
  end

endmodule
