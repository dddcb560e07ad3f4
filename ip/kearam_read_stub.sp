* ==============================================================================
* kearam_read_stub.sp
* Access devices of a cell read at a fixed value
* ==============================================================================
* The hold load with q brought out, for a cell that is read but whose own
* nodes do not matter to the bench: q on vss reads 0, q on vdd reads 1.

.subckt kearam_read_stub rbl wbl rwl wwl q vss

* ------------------------------------------------------------------------------
* Access devices
* ------------------------------------------------------------------------------
* n6 and n7 as one device of their summed width, as in the hold load
xmn67 vss wwl wbl vss  sg13_lv_nmos  w=1.00u l=0.13u as=0.340p ad=0.340p ps=3.36u pd=3.36u
xmn8  rbl rwl q   vss  sg13_lv_nmos  w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

.ends kearam_read_stub
