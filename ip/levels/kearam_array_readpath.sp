* ==============================================================================
* kearam_array_readpath.sp
* Read-path array beside the core, idle rows lumped
* ==============================================================================
* Written by scripts/gen_levels.py; edit the script, not this file.
* Plain capacitors named cw* are wire estimates at 0.2 fF/um. The drawn
* core (kearam_core) carries its extracted wires and no estimate.

.subckt kearam_array_readpath rwl14 rwl15 rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10
+ rbl11 rbl12 rbl13 rbl14 wbl0 wbl1 wbl2 wbl3 wbl4 wbl5 wbl6 wbl7 wbl8 wbl9 wbl10 wbl11 wbl12 wbl13
+ wbl14 vdd vss

* ------------------------------------------------------------------------------
* Idle rows 0 to 13
* ------------------------------------------------------------------------------
xbank0   rbl0 wbl0 vdd vss kearam_hold_bank
xbank1   rbl1 wbl1 vdd vss kearam_hold_bank
xbank2   rbl2 wbl2 vdd vss kearam_hold_bank
xbank3   rbl3 wbl3 vdd vss kearam_hold_bank
xbank4   rbl4 wbl4 vdd vss kearam_hold_bank
xbank5   rbl5 wbl5 vdd vss kearam_hold_bank
xbank6   rbl6 wbl6 vdd vss kearam_hold_bank
xbank7   rbl7 wbl7 vdd vss kearam_hold_bank
xbank8   rbl8 wbl8 vdd vss kearam_hold_bank
xbank9   rbl9 wbl9 vdd vss kearam_hold_bank
xbank10  rbl10 wbl10 vdd vss kearam_hold_bank
xbank11  rbl11 wbl11 vdd vss kearam_hold_bank
xbank12  rbl12 wbl12 vdd vss kearam_hold_bank
xbank13  rbl13 wbl13 vdd vss kearam_hold_bank
xbank14  rbl14 wbl14 vdd vss kearam_hold_bank

* ------------------------------------------------------------------------------
* Row 14
* ------------------------------------------------------------------------------
xr14c0   rbl0 wbl0 rwl14 vss vdd vss kearam_hold_load
xr14c1   rbl1 wbl1 rwl14 vss vdd vss kearam_hold_load
xr14c2   rbl2 wbl2 rwl14 vss vdd vss kearam_hold_load
xr14c3   rbl3 wbl3 rwl14 vss vdd vss kearam_hold_load
xr14c4   rbl4 wbl4 rwl14 vss vdd vss kearam_hold_load
xr14c5   rbl5 wbl5 rwl14 vss vdd vss kearam_hold_load
xr14c6   rbl6 wbl6 rwl14 vss vdd vss kearam_hold_load
xr14c7   rbl7 wbl7 rwl14 vss vdd vss kearam_hold_load
xr14c8   rbl8 wbl8 rwl14 vss vdd vss kearam_hold_load
xr14c9   rbl9 wbl9 rwl14 vss vdd vss kearam_hold_load
xr14c10  rbl10 wbl10 rwl14 vss vdd vss kearam_hold_load
xr14c11  rbl11 wbl11 rwl14 vss vdd vss kearam_hold_load
xr14c12  rbl12 wbl12 rwl14 vss vdd vss kearam_hold_load
xr14c13  rbl13 wbl13 rwl14 vss vdd vss kearam_hold_load
xr14c14  rbl14 wbl14 rwl14 vss vdd vss kearam_hold_load

* ------------------------------------------------------------------------------
* Row 15
* ------------------------------------------------------------------------------
* the checkerboard, 1 in even columns
xr15c0   rbl0 wbl0 rwl15 vss vdd vss kearam_read_stub
xr15c1   rbl1 wbl1 rwl15 vss vss vss kearam_read_stub
xr15c2   rbl2 wbl2 rwl15 vss vdd vss kearam_read_stub
xr15c3   rbl3 wbl3 rwl15 vss vss vss kearam_read_stub
xr15c4   rbl4 wbl4 rwl15 vss vdd vss kearam_read_stub
xr15c5   rbl5 wbl5 rwl15 vss vss vss kearam_read_stub
xr15c6   rbl6 wbl6 rwl15 vss vdd vss kearam_read_stub
xr15c7   rbl7 wbl7 rwl15 vss vss vss kearam_read_stub
xr15c8   rbl8 wbl8 rwl15 vss vdd vss kearam_read_stub
xr15c9   rbl9 wbl9 rwl15 vss vss vss kearam_read_stub
xr15c10  rbl10 wbl10 rwl15 vss vdd vss kearam_read_stub
xr15c11  rbl11 wbl11 rwl15 vss vss vss kearam_read_stub
xr15c12  rbl12 wbl12 rwl15 vss vdd vss kearam_read_stub
xr15c13  rbl13 wbl13 rwl15 vss vss vss kearam_read_stub
xr15c14  rbl14 wbl14 rwl15 vss vdd vss kearam_read_stub

* ------------------------------------------------------------------------------
* Wire estimates
* ------------------------------------------------------------------------------
cwrwl14        rwl14      vss  19.2f
cwrwl15        rwl15      vss  19.2f
cwrbl0         rbl0       vss  9.6f
cwwbl0         wbl0       vss  9.6f
cwrbl1         rbl1       vss  9.6f
cwwbl1         wbl1       vss  9.6f
cwrbl2         rbl2       vss  9.6f
cwwbl2         wbl2       vss  9.6f
cwrbl3         rbl3       vss  9.6f
cwwbl3         wbl3       vss  9.6f
cwrbl4         rbl4       vss  9.6f
cwwbl4         wbl4       vss  9.6f
cwrbl5         rbl5       vss  9.6f
cwwbl5         wbl5       vss  9.6f
cwrbl6         rbl6       vss  9.6f
cwwbl6         wbl6       vss  9.6f
cwrbl7         rbl7       vss  9.6f
cwwbl7         wbl7       vss  9.6f
cwrbl8         rbl8       vss  9.6f
cwwbl8         wbl8       vss  9.6f
cwrbl9         rbl9       vss  9.6f
cwwbl9         wbl9       vss  9.6f
cwrbl10        rbl10      vss  9.6f
cwwbl10        wbl10      vss  9.6f
cwrbl11        rbl11      vss  9.6f
cwwbl11        wbl11      vss  9.6f
cwrbl12        rbl12      vss  9.6f
cwwbl12        wbl12      vss  9.6f
cwrbl13        rbl13      vss  9.6f
cwwbl13        wbl13      vss  9.6f
cwrbl14        rbl14      vss  9.6f
cwwbl14        wbl14      vss  9.6f

.ends kearam_array_readpath
