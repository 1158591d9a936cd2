// CKD4 edge count for the band search

module edge_counter #(
  parameter int COUNT_BITS = 10
) (
  input  logic                  clk,
  input  logic                  rst_n,
  input  logic                  gate,
  output logic [COUNT_BITS-1:0] count,
  output logic                  ack
);

  localparam logic [COUNT_BITS-1:0] COUNT_MAX = '1;

  // The gate comes through a synchroniser, so both ends of the window see the same
  // latency. ack follows the gate one edge later, so the count is stable once ack is low.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      count <= '0;
      ack   <= 1'b0;
    end else begin
      ack <= gate;
      if (gate && !ack)
        count <= COUNT_BITS'(1);
      else if (gate && count != COUNT_MAX)
        count <= count + COUNT_BITS'(1);
    end
  end

endmodule
