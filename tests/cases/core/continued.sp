* Subcircuit with a continued pin list and comments
.subckt pair_cell in out
+ vdd vss
xmn1  out in vss vss  sg13_lv_nmos  w=0.30u l=0.13u  $ pull-down
xmp1  out in vdd vdd  sg13_lv_pmos  w=600n
+ l=0.13u
.ends pair_cell
