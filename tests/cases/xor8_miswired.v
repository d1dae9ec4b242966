// ============================================================================
// xor8_miswired.v  xor8 whose first operand register takes a[1]
// ============================================================================

module xor8 (
  input  wire       clock,
  input  wire [7:0] a,
  input  wire [7:0] b,
  output reg  [7:0] result
);

  reg [7:0] a_q;
  reg [7:0] b_q;

  always @(posedge clock) begin
    a_q    <= {a[7:1], a[1]};
    b_q    <= b;
    result <= a_q ^ b_q;
  end

endmodule
