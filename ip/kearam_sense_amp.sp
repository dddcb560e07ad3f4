* ==============================================================================
* kearam_sense_amp.sp
* StrongARM read sense amplifier
* ==============================================================================

.subckt kearam_sense_amp sae inp inn out1_n out0_n vdd vss

* ------------------------------------------------------------------------------
* Input pair
* ------------------------------------------------------------------------------
* One row, dummy | in1 | in0 | in0 | in1 | dummy: each unit has two fingers
* around a shared drain, every source diffusion is shared with the neighbour,
* and the dummies (gate tied to vss) close the row. Junctions are split to
* match that row.

Xdummy_l  tail    vss     vss     vss  sg13_lv_nmos  w=1.0u  l=0.26u  ng=1  ad=0.19p  as=0.34p  pd=1.38u  ps=2.68u  $ one finger, matches the row end
Xin1_a    drain1  inp     tail    vss  sg13_lv_nmos  w=2.0u  l=0.26u  ng=2  ad=0.38p  as=0.38p  pd=2.76u  ps=2.76u  $ 4 um x 0.26 um a side sets the offset
Xin0_a    drain0  inn     tail    vss  sg13_lv_nmos  w=2.0u  l=0.26u  ng=2  ad=0.38p  as=0.38p  pd=2.76u  ps=2.76u  $ same as in1
Xin0_b    drain0  inn     tail    vss  sg13_lv_nmos  w=2.0u  l=0.26u  ng=2  ad=0.38p  as=0.38p  pd=2.76u  ps=2.76u  $ same as in1
Xin1_b    drain1  inp     tail    vss  sg13_lv_nmos  w=2.0u  l=0.26u  ng=2  ad=0.38p  as=0.38p  pd=2.76u  ps=2.76u  $ same as in1
Xdummy_r  tail    vss     vss     vss  sg13_lv_nmos  w=1.0u  l=0.26u  ng=1  ad=0.19p  as=0.34p  pd=1.38u  ps=2.68u  $ one finger, matches the row end

* ------------------------------------------------------------------------------
* Tail and integration nodes
* ------------------------------------------------------------------------------
* The inputs sit near vdd, so the pair turns on hard and would dump drain1 and
* drain0 onto the tail before the latch engages, handing the decision to the
* latch transistors. The two gate capacitors hold those nodes up long enough
* for the pair to integrate in saturation; they halve the latch share of the
* offset for about 20 ps.

Xtail     tail    sae     vss     vss  sg13_lv_nmos  w=4.0u  l=0.13u  ng=2  ad=0.76p  as=1.36p  pd=4.76u  ps=9.36u  $ resolves 50 mV inside 0.2 ns at ss, 1.08 V, -40 C
Xhold1    vss     drain1  vss     vss  sg13_lv_nmos  w=2.0u  l=0.50u  ng=2  ad=0.38p  as=0.68p  pd=2.76u  ps=5.36u  $ about 14 fF on drain1
Xhold0    vss     drain0  vss     vss  sg13_lv_nmos  w=2.0u  l=0.50u  ng=2  ad=0.38p  as=0.68p  pd=2.76u  ps=5.36u  $ about 14 fF on drain0

* ------------------------------------------------------------------------------
* Cross-coupled inverters
* ------------------------------------------------------------------------------

Xlatch_n1 out1_n  out0_n  drain1  vss  sg13_lv_nmos  w=4.0u  l=0.20u  ng=2  ad=0.76p  as=1.36p  pd=4.76u  ps=9.36u  $ wide to hold drain1 up, 0.2 um for matching
Xlatch_n0 out0_n  out1_n  drain0  vss  sg13_lv_nmos  w=4.0u  l=0.20u  ng=2  ad=0.76p  as=1.36p  pd=4.76u  ps=9.36u  $ same as latch_n1
Xlatch_p1 out1_n  out0_n  vdd     vdd  sg13_lv_pmos  w=1.0u  l=0.13u  ng=1  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u  $ restores the losing output; larger only slows it
Xlatch_p0 out0_n  out1_n  vdd     vdd  sg13_lv_pmos  w=1.0u  l=0.13u  ng=1  ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u  $ same as latch_p1

* ------------------------------------------------------------------------------
* Reset
* ------------------------------------------------------------------------------

Xreset_o1 out1_n  sae     vdd     vdd  sg13_lv_pmos  w=0.3u  l=0.13u  ng=1  ad=0.102p as=0.102p pd=1.28u  ps=1.28u  $ small: sae stays low for nanoseconds
Xreset_o0 out0_n  sae     vdd     vdd  sg13_lv_pmos  w=0.3u  l=0.13u  ng=1  ad=0.102p as=0.102p pd=1.28u  ps=1.28u  $ same as reset_o1
Xreset_d1 drain1  sae     vdd     vdd  sg13_lv_pmos  w=0.3u  l=0.13u  ng=1  ad=0.102p as=0.102p pd=1.28u  ps=1.28u  $ recharges drain1 and hold1 within 0.5 ns
Xreset_d0 drain0  sae     vdd     vdd  sg13_lv_pmos  w=0.3u  l=0.13u  ng=1  ad=0.102p as=0.102p pd=1.28u  ps=1.28u  $ same as reset_d1

* ------------------------------------------------------------------------------
* Kickback compensation
* ------------------------------------------------------------------------------
* The pair pulls charge out of its gates as the tail falls; on a 25 fF bitline
* against a 350 fF reference that would shift the threshold by about 30 mV.
* Each input carries a gate capacitor whose channel, at sae potential, vanishes
* as sae rises and hands back about the same charge. Keep both devices or none.

Xkick1    sae     inp     sae     vss  sg13_lv_nmos  w=1.3u  l=0.26u  ng=1  ad=0.442p as=0.442p pd=3.28u  ps=3.28u  $ sized for zero offset on a floating bitline
Xkick0    sae     inn     sae     vss  sg13_lv_nmos  w=1.3u  l=0.26u  ng=1  ad=0.442p as=0.442p pd=3.28u  ps=3.28u  $ mirror of kick1 keeps the inputs alike

.ends kearam_sense_amp
