// =============================================================================
// garbled_chars.v
// Instance line with stray characters
// =============================================================================

module garbled_chars (a, y);
  input a;
  output y;

  sg13g2_inv_1 u_inv (.A(a), .Y(y)) @@;
endmodule
