* ==============================================================================
* kearam_bitline_control.sp
* Precharge and write-data enables for every column
* ==============================================================================
* Precharge stays off from the read enable's rise until the tracking
* wordline, driven as the data rows are, has fallen, so it never overlaps a
* read wordline. The write data enable holds until four gate delays after
* the delayed write enable falls, which is after the write wordline itself
* has fallen.

.subckt kearam_bitline_control rd_en rwlt wr_en wr_en_d pre_n wde vdd vss

* ------------------------------------------------------------------------------
* Precharge: pre_n = rd_en | rwlt
* ------------------------------------------------------------------------------
xmp1  m1    rd_en vdd vdd  sg13_lv_pmos  w=1.20u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xmp2  p_n   rwlt  m1  vdd  sg13_lv_pmos  w=1.20u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xmn1  p_n   rd_en vss vss  sg13_lv_nmos  w=0.40u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xmn2  p_n   rwlt  vss vss  sg13_lv_nmos  w=0.40u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
* eighteen precharge gates and 20 fF of line
xmp3  pre_n p_n   vdd vdd  sg13_lv_pmos  w=6.00u l=0.13u as=2.040p ad=2.040p ps=12.68u pd=12.68u
xmn3  pre_n p_n   vss vss  sg13_lv_nmos  w=3.00u l=0.13u as=1.020p ad=1.020p ps=6.68u pd=6.68u

* ------------------------------------------------------------------------------
* Write data hold: four inverters past wr_en_d
* ------------------------------------------------------------------------------
xmp4  d1    wr_en_d vdd vdd  sg13_lv_pmos  w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmn4  d1    wr_en_d vss vss  sg13_lv_nmos  w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmp5  d2    d1      vdd vdd  sg13_lv_pmos  w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmn5  d2    d1      vss vss  sg13_lv_nmos  w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmp6  d3    d2      vdd vdd  sg13_lv_pmos  w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmn6  d3    d2      vss vss  sg13_lv_nmos  w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmp7  d4    d3      vdd vdd  sg13_lv_pmos  w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmn7  d4    d3      vss vss  sg13_lv_nmos  w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* ------------------------------------------------------------------------------
* Write data enable: wde = wr_en | d4
* ------------------------------------------------------------------------------
xmp8  m2    wr_en vdd vdd  sg13_lv_pmos  w=1.20u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xmp9  w_n   d4    m2  vdd  sg13_lv_pmos  w=1.20u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xmn8  w_n   wr_en vss vss  sg13_lv_nmos  w=0.40u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xmn9  w_n   d4    vss vss  sg13_lv_nmos  w=0.40u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
* sixteen write driver gates and 20 fF of line
xmp10 wde   w_n   vdd vdd  sg13_lv_pmos  w=4.00u l=0.13u as=1.360p ad=1.360p ps=8.68u pd=8.68u
xmn10 wde   w_n   vss vss  sg13_lv_nmos  w=2.00u l=0.13u as=0.680p ad=0.680p ps=4.68u pd=4.68u

.ends kearam_bitline_control
