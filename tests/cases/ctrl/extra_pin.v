// =============================================================================
// extra_pin.v
// Inverter connected to a pin it lacks
// =============================================================================

module extra_pin (a, b, y);
  input a, b;
  output y;

  sg13g2_inv_1 u_inv (.A(a), .B(b), .Y(y));
endmodule
