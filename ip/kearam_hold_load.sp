* ==============================================================================
* kearam_hold_load.sp
* Bitline and wordline load of an unsimulated cell
* ==============================================================================
* The three access devices of the cell with a, b and q on vss. This gives the
* bitlines their full junction load, the wordlines their gate load, and the
* worst read-1 leakage onto rbl.

.subckt kearam_hold_load rbl wbl rwl wwl vdd vss

* ------------------------------------------------------------------------------
* Access devices
* ------------------------------------------------------------------------------
* n6 and n7 of the cell as one device of their summed width and junctions:
* the same load on wbl and wwl, and one device less to evaluate
xmn67 vss wwl wbl vss  sg13_lv_nmos  w=1.00u l=0.13u as=0.340p ad=0.340p ps=3.36u pd=3.36u
xmn8  rbl rwl vss vss  sg13_lv_nmos  w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

.ends kearam_hold_load
