* ==============================================================================
* kearam_wl_header.sp
* Wordline driver supply header
* ==============================================================================
* The header stays on while the ce pin, the registered ce or either wordline
* enable is high. Following the pin alone would cut the drivers' supply
* under the last access when ce falls just after the capturing edge.

.subckt kearam_wl_header ce ce_q rd_en wr_en vddwl vdd vss

* ------------------------------------------------------------------------------
* NOR2 pair
* ------------------------------------------------------------------------------
xmp1  m1   ce    vdd  vdd  sg13_lv_pmos  w=0.80u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xmp2  n1   ce_q  m1   vdd  sg13_lv_pmos  w=0.80u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xmn1  n1   ce    vss  vss  sg13_lv_nmos  w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmn2  n1   ce_q  vss  vss  sg13_lv_nmos  w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

xmp3  m2   rd_en vdd  vdd  sg13_lv_pmos  w=0.80u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xmp4  n2   wr_en m2   vdd  sg13_lv_pmos  w=0.80u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xmn3  n2   rd_en vss  vss  sg13_lv_nmos  w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmn4  n2   wr_en vss  vss  sg13_lv_nmos  w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* ------------------------------------------------------------------------------
* AND2 to the header gate: low turns the header on
* ------------------------------------------------------------------------------
xmp5  s    n1    vdd  vdd  sg13_lv_pmos  w=0.40u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xmp6  s    n2    vdd  vdd  sg13_lv_pmos  w=0.40u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xmn5  s    n1    t    vss  sg13_lv_nmos  w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmn6  t    n2    vss  vss  sg13_lv_nmos  w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmp7  gate s     vdd  vdd  sg13_lv_pmos  w=2.00u l=0.13u as=0.680p ad=0.680p ps=4.68u pd=4.68u
xmn7  gate s     vss  vss  sg13_lv_nmos  w=1.00u l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u

* ------------------------------------------------------------------------------
* Header
* ------------------------------------------------------------------------------
* one wordline edge, the rail recharge; long for standby leakage
xmp8  vddwl gate vdd vdd  sg13_lv_pmos  w=16.0u l=0.15u as=5.440p ad=5.440p ps=32.68u pd=32.68u

.ends kearam_wl_header
