// =============================================================================
// constant.v
// Output tied by a constant assign
// =============================================================================

module constant (a, y, z);
  input a;
  output y;
  output z;

  sg13g2_inv_1 u_inv (.A(a), .Y(y));

  assign z = 1'h0;
endmodule
