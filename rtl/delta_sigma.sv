// First-order delta-sigma modulator from the integral word to the thermometer fine bank.
// The fractions of the word and of the proportional offset are accumulated each clk_ckd4
// cycle, and the carries add to the sum of the integer parts, so the mean code equals the
// word plus the offset. Code c sets fine[c-1:0], clipped to 0 to 64 units.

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

  localparam int CODE_BITS = OFFSET_BITS - FRAC_BITS + 2;

  logic [FRAC_BITS-1:0]        accumulator;
  logic [FRAC_BITS+1:0]        fraction_sum;
  logic [1:0]                  carry;
  logic signed [CODE_BITS-1:0] whole;
  logic signed [CODE_BITS-1:0] code;
  logic [63:0]                 thermometer;

  // The integer and fraction parts are summed apart, so no adder spans the whole word
  // ahead of the accumulator.
  assign fraction_sum = (FRAC_BITS + 2)'(accumulator) + (FRAC_BITS + 2)'(word[FRAC_BITS-1:0]) +
                        (FRAC_BITS + 2)'(offset[FRAC_BITS-1:0]);
  assign carry = load ? 2'd0 : fraction_sum[FRAC_BITS+1:FRAC_BITS];
  assign whole = $signed(CODE_BITS'(word[WORD_BITS-1:FRAC_BITS])) +
                 CODE_BITS'($signed(offset[OFFSET_BITS-1:FRAC_BITS]));
  assign code = whole + $signed(CODE_BITS'(carry));

  // clipped thermometer decode
  always_comb begin
    for (int i = 0; i < 64; i++)
      thermometer[i] = (code > $signed(CODE_BITS'(i)));
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      accumulator <= '0;
      fine        <= '0;
    end else if (load) begin
      accumulator <= '0;
      fine        <= thermometer;
    end else begin
      accumulator <= fraction_sum[FRAC_BITS-1:0];
      fine        <= thermometer;
    end
  end

endmodule
