* ==============================================================================
* kearam_bitcell.sp
* Dual-driven separated-feedback 13T storage cell
* ==============================================================================
* Storage nodes: q (read), qb1 and qb2 (two feedback drivers), a and b (the
* separated feedback inputs). Hold 1: q=1, a=1, qb1=qb2=0, and b floats at
* its leakage level, 0.2 V to 0.35 V in this kit. Hold 0: q=0, b=0,
* qb1=qb2=1, and a floats at 0.7 V to 1.1 V. Bodies sit on the rails.

.subckt kearam_bitcell rbl wbl rwl wwl vdd vss

* ------------------------------------------------------------------------------
* Feedback drivers qb1, qb2
* ------------------------------------------------------------------------------
* long, narrow: loses to n1, n2 in a write 1 and an a strike; PMOS
* leakage falls with length
xmp1  qb1 a   vdd vdd  sg13_lv_pmos  w=0.15u l=0.50u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmp2  qb2 a   vdd vdd  sg13_lv_pmos  w=0.15u l=0.50u as=0.051p ad=0.051p ps=0.98u pd=0.98u
* off in hold 0: minimum length, where this kit's NMOS leaks least
* (7 nA/um at ff_hot against 30 at 0.25 um); the write rail's 1.4 V
* wordline at 1.08 V lifts b far enough for their higher threshold
xmn1  qb1 b   vss vss  sg13_lv_nmos  w=0.40u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xmn2  qb2 b   vss vss  sg13_lv_nmos  w=0.40u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u

* ------------------------------------------------------------------------------
* Output stage q
* ------------------------------------------------------------------------------
* q recovery after a strike; off in hold 0, so long for leakage
xmp3  q   qb1 vdd vdd  sg13_lv_pmos  w=0.30u l=0.50u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmp4  q   qb2 vdd vdd  sg13_lv_pmos  w=0.30u l=0.50u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* read current path and hold-1 leakage path, minimum length
xmn3  q   qb1 vss vss  sg13_lv_nmos  w=0.40u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xmn4  q   qb2 vss vss  sg13_lv_nmos  w=0.40u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u

* ------------------------------------------------------------------------------
* Weak loop closure
* ------------------------------------------------------------------------------
* W/L 0.05: a q strike moves a, b little, and n6, n7 win a write.
* Gate leakage grows with area (about 9 nA/um2 at ff_hot), so no longer
xmp5  a   qb2 q   vdd  sg13_lv_pmos  w=0.15u l=3.00u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmn5  b   qb2 q   vss  sg13_lv_nmos  w=0.15u l=3.00u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* ------------------------------------------------------------------------------
* Write and read access
* ------------------------------------------------------------------------------
* off in hold, minimum length; wide enough that b passes 0.8 V within
* 0.5 ns of the boosted wordline at ss_cold
xmn6  a   wwl wbl vss  sg13_lv_nmos  w=0.50u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
xmn7  b   wwl wbl vss  sg13_lv_nmos  w=0.50u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
* minimum size: 40 to 95 uA over corners with q bumping under 0.11 V.
* At 1.5 um it leaked 15 nA from the bitline at ff_hot in hold 0
xmn8  rbl rwl q   vss  sg13_lv_nmos  w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

.ends kearam_bitcell
