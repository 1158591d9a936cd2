// First-order delta-sigma modulator from the integral word to the thermometer fine bank.
// The word plus the proportional offset is saturated to the bank's range, its fraction
// is accumulated each clk_ckd4 cycle, and the carry adds one unit to the integer part,
// so the mean code equals the word. Code c sets fine[c-1:0], from 0 to 64 units.

module delta_sigma #(
  parameter int WORD_BITS = 22,
  parameter int FRAC_BITS = 16,
  parameter int OFFSET_BITS = 24
) (
  input  logic                          clk,
  input  logic                          rst_n,
  input  logic                          load,
  input  logic [WORD_BITS-1:0]          word,
  input  logic signed [OFFSET_BITS-1:0] offset,
  output logic [63:0]                   fine
);

  localparam int INT_BITS = WORD_BITS - FRAC_BITS;
  localparam int SUM_BITS = OFFSET_BITS + 1;

  logic signed [SUM_BITS-1:0] sum;
  logic [WORD_BITS-1:0]       level;
  logic [FRAC_BITS-1:0]       accumulator;
  logic [FRAC_BITS:0]         accumulator_next;
  logic [INT_BITS:0]          code;
  logic [63:0]                thermometer;

  // word plus offset, saturated
  always_comb begin
    sum = $signed({{(SUM_BITS - WORD_BITS){1'b0}}, word}) + $signed({offset[OFFSET_BITS-1], offset});
    if (sum < 0)
      level = '0;
    else if (sum > $signed(SUM_BITS'({WORD_BITS{1'b1}})))
      level = '1;
    else
      level = sum[WORD_BITS-1:0];
  end

  // accumulate the fraction
  assign accumulator_next = {1'b0, accumulator} + {1'b0, level[FRAC_BITS-1:0]};
  assign code = {1'b0, level[WORD_BITS-1:FRAC_BITS]} + (INT_BITS + 1)'(load ? 1'b0 : accumulator_next[FRAC_BITS]);

  // thermometer decode
  always_comb begin
    for (int i = 0; i < 64; i++)
      thermometer[i] = (code > (INT_BITS + 1)'(i));
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      accumulator <= '0;
      fine        <= '0;
    end else if (load) begin
      accumulator <= '0;
      fine        <= thermometer;
    end else begin
      accumulator <= accumulator_next[FRAC_BITS-1:0];
      fine        <= thermometer;
    end
  end

endmodule
