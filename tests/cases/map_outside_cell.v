// ============================================================================
// map_outside_cell.v  registered AND built from a kit cell outside the set
// ============================================================================

module map_outside_cell (
  input  wire clock,
  input  wire a,
  input  wire b,
  output reg  result
);

  wire product;

  sky130_fd_sc_hd__and2_1 gate (.A(a), .B(b), .X(product));

  always @(posedge clock)
    result <= product;

endmodule
