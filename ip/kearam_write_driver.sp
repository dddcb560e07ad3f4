* ==============================================================================
* kearam_write_driver.sp
* Write bitline driver, low only while writing 0
* ==============================================================================
* The data inverter runs from the headed vddp. The bitline pull-ups sit on
* the unheaded vdd, so that wbl stays at vdd through standby with wde
* clamped low. A floating wbl struck low would open n6 in every cell of
* the column.

.subckt kearam_write_driver din wde wbl vddp vdd vss

* ------------------------------------------------------------------------------
* Data inverter
* ------------------------------------------------------------------------------
xmp1  din_n din vddp vddp  sg13_lv_pmos  w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmn1  din_n din vss  vss   sg13_lv_nmos  w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* ------------------------------------------------------------------------------
* Bitline NAND2: wbl = !(wde & !din)
* ------------------------------------------------------------------------------
* series pull-down, 32 access junctions and 10 fF of wire
xmn2  wbl   wde   n1  vss  sg13_lv_nmos  w=3.00u l=0.13u as=1.020p ad=1.020p ps=6.68u pd=6.68u
xmn3  n1    din_n vss vss  sg13_lv_nmos  w=3.00u l=0.13u as=1.020p ad=1.020p ps=6.68u pd=6.68u
* holds wbl at vdd outside a write 0
xmp2  wbl   wde   vdd vdd  sg13_lv_pmos  w=2.00u l=0.13u as=0.680p ad=0.680p ps=4.68u pd=4.68u
xmp3  wbl   din_n vdd vdd  sg13_lv_pmos  w=2.00u l=0.13u as=0.680p ad=0.680p ps=4.68u pd=4.68u

.ends kearam_write_driver
