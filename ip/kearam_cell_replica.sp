* ==============================================================================
* kearam_cell_replica.sp
* Replica-column cell with q and wwl tied low
* ==============================================================================
* The storage cell with two metal ties: q to vss, so the cell always reads 0,
* and wwl to vss, so no write reaches it. The replica column sets the role by
* its wiring: a timing cell has rbl on the timing bitline, a reference cell has
* rbl on the reference track, and a load cell has rwl on vss.

.subckt kearam_cell_replica rbl wbl rwl vdd vss

* ------------------------------------------------------------------------------
* Feedback drivers qb1, qb2
* ------------------------------------------------------------------------------
xmp1  qb1 a   vdd vdd  sg13_lv_pmos  w=0.15u l=0.50u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmp2  qb2 a   vdd vdd  sg13_lv_pmos  w=0.15u l=0.50u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmn1  qb1 b   vss vss  sg13_lv_nmos  w=0.40u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xmn2  qb2 b   vss vss  sg13_lv_nmos  w=0.40u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u

* ------------------------------------------------------------------------------
* Output stage, q tied to vss
* ------------------------------------------------------------------------------
xmp3  vss qb1 vdd vdd  sg13_lv_pmos  w=0.30u l=0.50u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmp4  vss qb2 vdd vdd  sg13_lv_pmos  w=0.30u l=0.50u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmn3  vss qb1 vss vss  sg13_lv_nmos  w=0.40u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xmn4  vss qb2 vss vss  sg13_lv_nmos  w=0.40u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u

* ------------------------------------------------------------------------------
* Loop closure
* ------------------------------------------------------------------------------
xmp5  a   qb2 vss vdd  sg13_lv_pmos  w=0.15u l=3.00u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmn5  b   qb2 vss vss  sg13_lv_nmos  w=0.15u l=3.00u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* ------------------------------------------------------------------------------
* Access, wwl tied to vss
* ------------------------------------------------------------------------------
xmn6  a   vss wbl vss  sg13_lv_nmos  w=0.50u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
xmn7  b   vss wbl vss  sg13_lv_nmos  w=0.50u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
* read device on q=0: the replica's and the reference's current
xmn8  rbl rwl vss vss  sg13_lv_nmos  w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

.ends kearam_cell_replica
