* ==============================================================================
* kearam_row_nand3.sp
* Row select NAND3, enable on the input nearest ground
* ==============================================================================
* The enable arrives last, so it sits at the bottom of the stack, where the
* upper nodes are already discharged and the output falls fastest.

.subckt kearam_row_nand3 a b en y vdd vss

* three in series, sized for the inverter's input
xmn1  y   a   n1  vss  sg13_lv_nmos  w=1.20u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xmn2  n1  b   n2  vss  sg13_lv_nmos  w=1.20u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xmn3  n2  en  vss vss  sg13_lv_nmos  w=1.20u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
* parallel pull-up, idle rows sit high
xmp1  y   a   vdd vdd  sg13_lv_pmos  w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmp2  y   b   vdd vdd  sg13_lv_pmos  w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmp3  y   en  vdd vdd  sg13_lv_pmos  w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

.ends kearam_row_nand3
