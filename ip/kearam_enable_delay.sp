* ==============================================================================
* kearam_enable_delay.sp
* Wordline enable delayed past the predecoder
* ==============================================================================
* The first three stages copy the predecoder's complement, NAND2 and output
* inverter. Three more inverters make the enable arrive last, so that no
* wordline pulses on the old address when the enable rises with it.

.subckt kearam_enable_delay en en_d vdd vss

* ------------------------------------------------------------------------------
* Predecoder copy
* ------------------------------------------------------------------------------
xmp0  en_n en   vdd vdd  sg13_lv_pmos  w=0.80u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xmn0  en_n en   vss vss  sg13_lv_nmos  w=0.40u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xmp1  s    en_n vdd vdd  sg13_lv_pmos  w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmp2  s    vdd  vdd vdd  sg13_lv_pmos  w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmn1  s    en_n t    vss  sg13_lv_nmos  w=0.80u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xmn2  t    vdd  vss  vss  sg13_lv_nmos  w=0.80u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xmp3  e1   s    vdd vdd  sg13_lv_pmos  w=2.00u l=0.13u as=0.680p ad=0.680p ps=4.68u pd=4.68u
xmn3  e1   s    vss vss  sg13_lv_nmos  w=1.00u l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u

* ------------------------------------------------------------------------------
* Margin stages
* ------------------------------------------------------------------------------
xmp4  e2   e1   vdd vdd  sg13_lv_pmos  w=0.80u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xmn4  e2   e1   vss vss  sg13_lv_nmos  w=0.40u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xmp5  e3   e2   vdd vdd  sg13_lv_pmos  w=1.20u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xmn5  e3   e2   vss vss  sg13_lv_nmos  w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
* sixteen NAND3 gates and the row-end line
xmp6  en_d e3   vdd vdd  sg13_lv_pmos  w=3.00u l=0.13u as=1.020p ad=1.020p ps=6.68u pd=6.68u
xmn6  en_d e3   vss vss  sg13_lv_nmos  w=1.50u l=0.13u as=0.510p ad=0.510p ps=3.68u pd=3.68u

.ends kearam_enable_delay
