* ==============================================================================
* kearam_wl_inverter.sp
* Wordline driver inverter on a switched supply
* ==============================================================================
* The pull-up's source and well sit on vsup, the headed supply for a read
* wordline or the write rail for a write wordline. A write row's NAND3 runs
* from the rail too, so that an idle driver's gate follows the boosted rail
* and its pull-up stays off. With the gate at vdd, the fifteen idle
* pull-ups drained the rail in a write.

.subckt kearam_wl_inverter a y vsup vss

* 16 cells of access gates and 19 fF of wire
xmp1  y   a   vsup vsup  sg13_lv_pmos  w=3.00u l=0.13u as=1.020p ad=1.020p ps=6.68u pd=6.68u
xmn1  y   a   vss  vss   sg13_lv_nmos  w=1.50u l=0.13u as=0.510p ad=0.510p ps=3.68u pd=3.68u

.ends kearam_wl_inverter
