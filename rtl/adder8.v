// ============================================================================
// adder8.v  registered 8-bit adder with 9-bit sum
// ============================================================================

module adder8 (
  input  wire       clock,
  input  wire [7:0] a,
  input  wire [7:0] b,
  output reg  [8:0] sum
);

  reg [7:0] a_q;
  reg [7:0] b_q;

  always @(posedge clock) begin
    a_q <= a;
    b_q <= b;
    sum <= {1'b0, a_q} + {1'b0, b_q};
  end

endmodule
