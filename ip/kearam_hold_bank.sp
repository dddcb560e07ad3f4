* ==============================================================================
* kearam_hold_bank.sp
* Fourteen idle hold loads of one column, lumped
* ==============================================================================
* The access devices of 14 cells whose wordlines stay low for a whole run,
* as one device of their summed width each. Junction load and leakage onto
* the bitlines equal 14 hold loads, with 2 devices to evaluate, not 28.

.subckt kearam_hold_bank rbl wbl vdd vss

* ------------------------------------------------------------------------------
* Access devices, gates on vss
* ------------------------------------------------------------------------------
* 14 x (n6 + n7) of the cell
xmn67 vss vss wbl vss  sg13_lv_nmos  w=14.0u l=0.13u as=4.760p ad=4.760p ps=47.04u pd=47.04u
* 14 x n8 of the cell
xmn8  rbl vss vss vss  sg13_lv_nmos  w=2.10u l=0.13u as=0.714p ad=0.714p ps=13.72u pd=13.72u

.ends kearam_hold_bank
