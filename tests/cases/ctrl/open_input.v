// =============================================================================
// open_input.v
// Gate with an unconnected input
// =============================================================================

module open_input (a, y);
  input a;
  output y;

  sg13g2_nand2_1 u_nand (.A(a), .B(), .Y(y));
endmodule
