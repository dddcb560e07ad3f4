* ==============================================================================
* kearam_precharge.sp
* Read bitline precharge device
* ==============================================================================

.subckt kearam_precharge bl pre_n vdd

* restores 25 fF from 0.3 V of swing in 0.3 ns at ss, 1.08 V, -40 C
xmp1  bl  pre_n vdd vdd  sg13_lv_pmos  w=1.00u l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u

.ends kearam_precharge
