* ==============================================================================
* kearam_replica_timing.sp
* Replica inverter and sense enable tree
* ==============================================================================

.subckt kearam_replica_timing rblt rdone sae sae_n vdd vss

* ------------------------------------------------------------------------------
* Replica inverter
* ------------------------------------------------------------------------------
* strong pull-up, long pull-down: trips early on the falling timing bitline
xmp1  rdone rblt  vdd vdd  sg13_lv_pmos  w=3.00u l=0.13u as=1.020p ad=1.020p ps=6.68u pd=6.68u
xmn1  rdone rblt  vss vss  sg13_lv_nmos  w=0.30u l=0.30u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* ------------------------------------------------------------------------------
* Sense enable tree
* ------------------------------------------------------------------------------
* sae_n also ends the replica wordline, so the reference stops falling
* once the amplifiers have fired
xmp2  sae_n rdone vdd vdd  sg13_lv_pmos  w=4.00u l=0.13u as=1.360p ad=1.360p ps=8.68u pd=8.68u
xmn2  sae_n rdone vss vss  sg13_lv_nmos  w=2.00u l=0.13u as=0.680p ad=0.680p ps=4.68u pd=4.68u
* sixteen amplifier tails and 20 fF of line
xmp3  sae   sae_n vdd vdd  sg13_lv_pmos  w=16.0u l=0.13u as=5.440p ad=5.440p ps=32.68u pd=32.68u
xmn3  sae   sae_n vss vss  sg13_lv_nmos  w=8.00u l=0.13u as=2.720p ad=2.720p ps=16.68u pd=16.68u

.ends kearam_replica_timing
