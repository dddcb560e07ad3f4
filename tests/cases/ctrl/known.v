// =============================================================================
// known.v
// Flops, inverter and tie cell with known SPICE
// =============================================================================

module known (clk, rst_n, d, q, q_n);
  input clk, rst_n;
  input [1:0] d;
  output [1:0] q;
  output q_n;
  wire \d_b.0 ;
  wire tie;

  sg13g2_inv_1 u_inv (
    .Y(\d_b.0 ),
    .A(d[1])
  );

  sg13g2_dfrbp_1 u_flop0 (
    .RESET_B(rst_n),
    .D(\d_b.0 ),
    .CLK(clk),
    .Q_N(q_n),
    .Q(q[0])
  );

  sg13g2_dfrbp_1 u_flop1 (
    .Q_N(),
    .RESET_B(tie),
    .D(d[0]),
    .CLK(clk),
    .Q(q[1])
  );

  sg13g2_tiehi u_tie (
    .L_HI(tie)
  );
endmodule
