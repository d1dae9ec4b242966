// ============================================================================
// xor8.v  registered 8-bit exclusive-or unit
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
    a_q    <= a;
    b_q    <= b;
    result <= a_q ^ b_q;
  end

endmodule
