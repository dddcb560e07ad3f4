// =============================================================================
// unknown_cell.v
// Instance of a cell the kit lacks
// =============================================================================

module unknown_cell (a, b, y);
  input a, b;
  output y;

  sg13g2_nand5_1 u_nand (.A(a), .B(b), .Y(y));
endmodule
