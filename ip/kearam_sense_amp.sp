* ==============================================================================
* kearam_sense_amp.sp
* StrongARM read sense amplifier
* ==============================================================================
* inp is the read bitline and inn the reference track, both near vdd. With
* sae low every internal node is reset to vdd. When sae rises, out1_n falls
* for inp above inn (a read of 1) and out0_n falls for inp below inn.

.subckt kearam_sense_amp sae inp inn out1_n out0_n vdd vss

* ------------------------------------------------------------------------------
* Tail
* ------------------------------------------------------------------------------
* resolves 50 mV within 0.2 ns at ss, 1.08 V, -40 C
xmt   tail   sae    vss  vss  sg13_lv_nmos  w=2.00u l=0.13u as=0.680p ad=0.680p ps=4.68u pd=4.68u

* ------------------------------------------------------------------------------
* Input pair, interdigitated with dummies
* ------------------------------------------------------------------------------
* two fingers a side, 4 um by 0.26 um in all; drawn d-a-b-a-b-d with the
* dummies' gates on vss
xmd1  tail   vss    tail vss  sg13_lv_nmos  w=2.00u l=0.26u as=0.680p ad=0.680p ps=4.68u pd=4.68u
xm1a  x1     inp    tail vss  sg13_lv_nmos  w=2.00u l=0.26u as=0.680p ad=0.680p ps=4.68u pd=4.68u
xm2a  x0     inn    tail vss  sg13_lv_nmos  w=2.00u l=0.26u as=0.680p ad=0.680p ps=4.68u pd=4.68u
xm1b  x1     inp    tail vss  sg13_lv_nmos  w=2.00u l=0.26u as=0.680p ad=0.680p ps=4.68u pd=4.68u
xm2b  x0     inn    tail vss  sg13_lv_nmos  w=2.00u l=0.26u as=0.680p ad=0.680p ps=4.68u pd=4.68u
xmd2  tail   vss    tail vss  sg13_lv_nmos  w=2.00u l=0.26u as=0.680p ad=0.680p ps=4.68u pd=4.68u

* ------------------------------------------------------------------------------
* Cross-coupled latch
* ------------------------------------------------------------------------------
* 0.26 um long: at minimum length the latch's own mismatch added to the
* offset
xm3   out1_n out0_n x1   vss  sg13_lv_nmos  w=1.00u l=0.26u as=0.340p ad=0.340p ps=2.68u pd=2.68u
xm4   out0_n out1_n x0   vss  sg13_lv_nmos  w=1.00u l=0.26u as=0.340p ad=0.340p ps=2.68u pd=2.68u
xm5   out1_n out0_n vdd  vdd  sg13_lv_pmos  w=1.00u l=0.26u as=0.340p ad=0.340p ps=2.68u pd=2.68u
xm6   out0_n out1_n vdd  vdd  sg13_lv_pmos  w=1.00u l=0.26u as=0.340p ad=0.340p ps=2.68u pd=2.68u

* ------------------------------------------------------------------------------
* Reset
* ------------------------------------------------------------------------------
* outputs and pair drains to vdd, so no charge is left from the last read
xm7   out1_n sae    vdd  vdd  sg13_lv_pmos  w=0.50u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
xm8   out0_n sae    vdd  vdd  sg13_lv_pmos  w=0.50u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
xm9   x1     sae    vdd  vdd  sg13_lv_pmos  w=0.50u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
xm10  x0     sae    vdd  vdd  sg13_lv_pmos  w=0.50u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u

.ends kearam_sense_amp
