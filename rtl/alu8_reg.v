// ============================================================================
// alu8_reg.v  8-bit datapath with input and output registers
// ============================================================================

module alu8_reg (
  input  wire       clock,
  input  wire [7:0] a,
  input  wire [7:0] b,
  input  wire       select_xor,
  output reg  [8:0] result
);

  reg [7:0] a_q;
  reg [7:0] b_q;
  reg       select_xor_q;

  always @(posedge clock) begin
    a_q          <= a;
    b_q          <= b;
    select_xor_q <= select_xor;
    result       <= select_xor_q ? {1'b0, a_q ^ b_q} : {1'b0, a_q} + {1'b0, b_q};
  end

endmodule
