* ==============================================================================
* kearam_clamp.sp
* Always-on pull-down for a line whose driver is headed
* ==============================================================================
* On in standby with no drain bias, so it adds no leakage there. Off in
* operation, where its drain junction rides on the line, up to the write
* rail's peak on a write wordline.

.subckt kearam_clamp line iso vss

xmn1  line iso vss vss  sg13_lv_nmos  w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

.ends kearam_clamp
