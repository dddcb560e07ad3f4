* ==============================================================================
* kearam_out_latch.sp
* Set-reset output latch and dout buffer
* ==============================================================================
* out1_n low sets dout, out0_n low clears it, and both high hold it through
* writes and idle cycles. rst_n low clears dout at once.

.subckt kearam_out_latch out1_n out0_n rst_n dout vdd vss

* ------------------------------------------------------------------------------
* q = !(out1_n & q_n)
* ------------------------------------------------------------------------------
xmp1  q      out1_n vdd  vdd  sg13_lv_pmos  w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmp2  q      q_n    vdd  vdd  sg13_lv_pmos  w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmn1  q      out1_n n1   vss  sg13_lv_nmos  w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmn2  n1     q_n    vss  vss  sg13_lv_nmos  w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* ------------------------------------------------------------------------------
* q_n = !(out0_n & q & rst_n)
* ------------------------------------------------------------------------------
xmp3  q_n    out0_n vdd  vdd  sg13_lv_pmos  w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmp4  q_n    q      vdd  vdd  sg13_lv_pmos  w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmp5  q_n    rst_n  vdd  vdd  sg13_lv_pmos  w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmn3  q_n    out0_n n2   vss  sg13_lv_nmos  w=0.80u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xmn4  n2     q      n3   vss  sg13_lv_nmos  w=0.80u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xmn5  n3     rst_n  vss  vss  sg13_lv_nmos  w=0.80u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u

* ------------------------------------------------------------------------------
* dout buffer
* ------------------------------------------------------------------------------
xmp6  dout_n q      vdd  vdd  sg13_lv_pmos  w=1.00u l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
xmn6  dout_n q      vss  vss  sg13_lv_nmos  w=0.50u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
* one flop D pin and 10 fF of wire in about 100 ps
xmp7  dout   dout_n vdd  vdd  sg13_lv_pmos  w=3.00u l=0.13u as=1.020p ad=1.020p ps=6.68u pd=6.68u
xmn7  dout   dout_n vss  vss  sg13_lv_nmos  w=1.50u l=0.13u as=0.510p ad=0.510p ps=3.68u pd=3.68u

.ends kearam_out_latch
