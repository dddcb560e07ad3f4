* known from known.json, written by ctrl_netlist.py
* Kit cell subcircuits are not included here: the simulation harness
* supplies them from sg13g2_stdcell.spice.

.subckt known clk rst_n d0 d1 q0 q1 q_n vdd vss
Xu_inv d_b_0 d1 vdd vss sg13g2_inv_1
Xu_flop0 q0 q_n clk d_b_0 rst_n vdd vss sg13g2_dfrbp_1
Xu_flop1 q1 nc_u_flop1_Q_N clk d0 tie vdd vss sg13g2_dfrbp_1
Xu_tie tie vdd vss sg13g2_tiehi
.ends known
