* ==============================================================================
* kearam_predecoder.sp
* Two-to-four address predecoder
* ==============================================================================

.subckt kearam_predecoder a0 a1 p0 p1 p2 p3 vdd vss

* ------------------------------------------------------------------------------
* Address complements
* ------------------------------------------------------------------------------
xmp0  a0_n a0 vdd vdd  sg13_lv_pmos  w=0.80u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xmn0  a0_n a0 vss vss  sg13_lv_nmos  w=0.40u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xmp1  a1_n a1 vdd vdd  sg13_lv_pmos  w=0.80u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xmn1  a1_n a1 vss vss  sg13_lv_nmos  w=0.40u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u

* ------------------------------------------------------------------------------
* NAND2 per output
* ------------------------------------------------------------------------------
xmp10 s0 a0_n vdd vdd  sg13_lv_pmos  w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmp11 s0 a1_n vdd vdd  sg13_lv_pmos  w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmn10 s0 a0_n t0  vss  sg13_lv_nmos  w=0.80u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xmn11 t0 a1_n vss vss  sg13_lv_nmos  w=0.80u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u

xmp20 s1 a0   vdd vdd  sg13_lv_pmos  w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmp21 s1 a1_n vdd vdd  sg13_lv_pmos  w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmn20 s1 a0   t1  vss  sg13_lv_nmos  w=0.80u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xmn21 t1 a1_n vss vss  sg13_lv_nmos  w=0.80u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u

xmp30 s2 a0_n vdd vdd  sg13_lv_pmos  w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmp31 s2 a1   vdd vdd  sg13_lv_pmos  w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmn30 s2 a0_n t2  vss  sg13_lv_nmos  w=0.80u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xmn31 t2 a1   vss vss  sg13_lv_nmos  w=0.80u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u

xmp40 s3 a0   vdd vdd  sg13_lv_pmos  w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmp41 s3 a1   vdd vdd  sg13_lv_pmos  w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmn40 s3 a0   t3  vss  sg13_lv_nmos  w=0.80u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xmn41 t3 a1   vss vss  sg13_lv_nmos  w=0.80u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u

* ------------------------------------------------------------------------------
* Output inverters
* ------------------------------------------------------------------------------
* eight NAND3 gates and 10 fF of line each
xmp50 p0 s0 vdd vdd  sg13_lv_pmos  w=2.00u l=0.13u as=0.680p ad=0.680p ps=4.68u pd=4.68u
xmn50 p0 s0 vss vss  sg13_lv_nmos  w=1.00u l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
xmp51 p1 s1 vdd vdd  sg13_lv_pmos  w=2.00u l=0.13u as=0.680p ad=0.680p ps=4.68u pd=4.68u
xmn51 p1 s1 vss vss  sg13_lv_nmos  w=1.00u l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
xmp52 p2 s2 vdd vdd  sg13_lv_pmos  w=2.00u l=0.13u as=0.680p ad=0.680p ps=4.68u pd=4.68u
xmn52 p2 s2 vss vss  sg13_lv_nmos  w=1.00u l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
xmp53 p3 s3 vdd vdd  sg13_lv_pmos  w=2.00u l=0.13u as=0.680p ad=0.680p ps=4.68u pd=4.68u
xmn53 p3 s3 vss vss  sg13_lv_nmos  w=1.00u l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u

.ends kearam_predecoder
