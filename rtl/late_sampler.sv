// Takes the arbiter decision once per reference cycle, at the divider's half count.
// LATE is asynchronous to clk_ckd4 and always passes two flops. The count restarts on the
// edge that sees div_tc, and the first flop takes the wanted sample on the next edge, two
// clk_ckd4 periods after div_tc was launched (about 1.7 ns after FB at N = 16). decide is
// high while the second flop holds that sample, so the filter applies it on the following
// edge. For M = 3 the sample falls two thirds into the cycle, still ahead of the next FB.
// While enable is low the count is parked, so a count stopped with the clock in standby
// cannot fire on a stale LATE after wake.

module late_sampler (
  input  logic clk,
  input  logic rst_n,
  input  logic enable,
  input  logic div_tc,
  input  logic late,
  output logic decide,
  output logic decision
);

  localparam logic [1:0] SAMPLE_COUNT = 2'd2;

  logic       late_meta;
  logic       late_sync;
  logic [1:0] count;

  // two-flop synchroniser
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      late_meta <= 1'b0;
      late_sync <= 1'b0;
    end else begin
      late_meta <= late;
      late_sync <= late_meta;
    end
  end

  // edges since div_tc, saturating
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      count <= 2'd3;
    else if (div_tc)
      count <= 2'd0;
    else if (!enable)
      count <= 2'd3;
    else if (count != 2'd3)
      count <= count + 2'd1;
  end

  assign decide   = enable && (count == SAMPLE_COUNT);
  assign decision = late_sync;

endmodule
