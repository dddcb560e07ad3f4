// =============================================================================
// alias.v
// Nets joined by assign statements
// =============================================================================

module alias (a, y, z);
  input a;
  output y;
  output [1:0] z;
  wire n1;
  wire n2;
  wire [1:0] pair;

  sg13g2_inv_1 u_first (.A(a), .Y(n1));
  sg13g2_buf_1 u_second (.A(n2), .X(pair[1]));
  sg13g2_inv_1 u_third (.A(y), .Y(pair[0]));

  assign n2 = n1;
  assign y = n2;
  assign {z[1], z[0]} = pair;
endmodule
