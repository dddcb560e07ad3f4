* ==============================================================================
* kearam_sense_amp.sp
* StrongARM read sense amplifier
* ==============================================================================

.subckt kearam_sense_amp sae inp inn out1_n out0_n vdd vss

* ------------------------------------------------------------------------------
* Input pair
* ------------------------------------------------------------------------------
* One row, dummy | in1 | in0 | in0 | in1 | dummy. Each unit is two 1 um
* fingers around its own drain, every source diffusion is shared with the next
* unit, and the dummies (gate on vss) close the row on the tail diffusion.
* Junctions are split to match that row. The pair's 4 um by 0.26 um a side
* sets the offset.

Xdummy_l  tail    vss     vss     vss  sg13_lv_nmos  w=1.0u  l=0.26u  ng=1  ad=0.19p  as=0.34p  pd=1.38u  ps=2.68u
Xin1_a    drain1  inp     tail    vss  sg13_lv_nmos  w=2.0u  l=0.26u  ng=2  ad=0.38p  as=0.38p  pd=2.76u  ps=2.76u
Xin0_a    drain0  inn     tail    vss  sg13_lv_nmos  w=2.0u  l=0.26u  ng=2  ad=0.38p  as=0.38p  pd=2.76u  ps=2.76u
Xin0_b    drain0  inn     tail    vss  sg13_lv_nmos  w=2.0u  l=0.26u  ng=2  ad=0.38p  as=0.38p  pd=2.76u  ps=2.76u
Xin1_b    drain1  inp     tail    vss  sg13_lv_nmos  w=2.0u  l=0.26u  ng=2  ad=0.38p  as=0.38p  pd=2.76u  ps=2.76u
Xdummy_r  tail    vss     vss     vss  sg13_lv_nmos  w=1.0u  l=0.26u  ng=1  ad=0.19p  as=0.34p  pd=1.38u  ps=2.68u

* ------------------------------------------------------------------------------
* Tail
* ------------------------------------------------------------------------------
* Two fingers around the tail diffusion. The gate is each amplifier's whole
* load on sae, so it is kept to 2 um.

Xtail     tail    sae     vss     vss  sg13_lv_nmos  w=2.0u  l=0.13u  ng=2  ad=0.38p  as=0.68p  pd=2.76u  ps=5.36u

* ------------------------------------------------------------------------------
* Cross-coupled inverters
* ------------------------------------------------------------------------------

Xlatch_n1 out1_n  out0_n  drain1  vss  sg13_lv_nmos  w=2.0u  l=0.20u  ng=2  ad=0.38p  as=0.68p  pd=2.76u  ps=5.36u
Xlatch_n0 out0_n  out1_n  drain0  vss  sg13_lv_nmos  w=2.0u  l=0.20u  ng=2  ad=0.38p  as=0.68p  pd=2.76u  ps=5.36u
Xlatch_p1 out1_n  out0_n  vdd     vdd  sg13_lv_pmos  w=1.0u  l=0.13u  ng=1  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
Xlatch_p0 out0_n  out1_n  vdd     vdd  sg13_lv_pmos  w=1.0u  l=0.13u  ng=1  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u

* ------------------------------------------------------------------------------
* Reset
* ------------------------------------------------------------------------------

Xreset_o1 out1_n  sae     vdd     vdd  sg13_lv_pmos  w=0.3u  l=0.13u  ng=1  ad=0.102p as=0.102p pd=1.28u  ps=1.28u
Xreset_o0 out0_n  sae     vdd     vdd  sg13_lv_pmos  w=0.3u  l=0.13u  ng=1  ad=0.102p as=0.102p pd=1.28u  ps=1.28u
Xreset_d1 drain1  sae     vdd     vdd  sg13_lv_pmos  w=0.3u  l=0.13u  ng=1  ad=0.102p as=0.102p pd=1.28u  ps=1.28u
Xreset_d0 drain0  sae     vdd     vdd  sg13_lv_pmos  w=0.3u  l=0.13u  ng=1  ad=0.102p as=0.102p pd=1.28u  ps=1.28u

.ends kearam_sense_amp
