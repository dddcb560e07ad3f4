* ==============================================================================
* kearam_header.sp
* Unit PMOS supply header for a switched rail
* ==============================================================================
* Headers are sized by repeating this unit. At 0.25 um the kit's PMOS passes
* about the same on-current per nA of leakage as at 0.5 um, with under a third
* of the gate area to swing on wake.

.subckt kearam_header rail off supply

xmp1  rail off supply supply  sg13_lv_pmos  w=8.00u l=0.25u as=2.720p ad=2.720p ps=16.68u pd=16.68u

.ends kearam_header
