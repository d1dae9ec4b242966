// ============================================================================
// alu8.v  8-bit add or exclusive-or datapath
// ============================================================================

module alu8 (
  input  wire [7:0] a,
  input  wire [7:0] b,
  input  wire       select_xor,
  output wire [8:0] result
);

  assign result = select_xor ? {1'b0, a ^ b} : {1'b0, a} + {1'b0, b};

endmodule
