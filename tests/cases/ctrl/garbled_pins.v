// =============================================================================
// garbled_pins.v
// Pin list with a missing comma
// =============================================================================

module garbled_pins (a, y);
  input a;
  output y;

  sg13g2_inv_1 u_inv (.A(a) .Y(y));
endmodule
