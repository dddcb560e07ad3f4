* ==============================================================================
* kearam_array_critical_outer.sp
* Columns 0 to 14 with the critical row as cells
* ==============================================================================
* Written by scripts/gen_levels.py; edit the script, not this file.
* Plain capacitors named cw* are wire estimates at 0.2 fF/um. The drawn
* core (kearam_core) carries its extracted wires and no estimate.

.subckt kearam_array_critical_outer rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11
+ rwl12 rwl13 rwl14 rwl15 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13
+ wwl14 wwl15 rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 wbl0
+ wbl1 wbl2 wbl3 wbl4 wbl5 wbl6 wbl7 wbl8 wbl9 wbl10 wbl11 wbl12 wbl13 wbl14 vdd vss

* ------------------------------------------------------------------------------
* Row 0
* ------------------------------------------------------------------------------
xr0c0   rbl0 wbl0 rwl0 wwl0 vdd vss kearam_hold_load
xr0c1   rbl1 wbl1 rwl0 wwl0 vdd vss kearam_hold_load
xr0c2   rbl2 wbl2 rwl0 wwl0 vdd vss kearam_hold_load
xr0c3   rbl3 wbl3 rwl0 wwl0 vdd vss kearam_hold_load
xr0c4   rbl4 wbl4 rwl0 wwl0 vdd vss kearam_hold_load
xr0c5   rbl5 wbl5 rwl0 wwl0 vdd vss kearam_hold_load
xr0c6   rbl6 wbl6 rwl0 wwl0 vdd vss kearam_hold_load
xr0c7   rbl7 wbl7 rwl0 wwl0 vdd vss kearam_hold_load
xr0c8   rbl8 wbl8 rwl0 wwl0 vdd vss kearam_hold_load
xr0c9   rbl9 wbl9 rwl0 wwl0 vdd vss kearam_hold_load
xr0c10  rbl10 wbl10 rwl0 wwl0 vdd vss kearam_hold_load
xr0c11  rbl11 wbl11 rwl0 wwl0 vdd vss kearam_hold_load
xr0c12  rbl12 wbl12 rwl0 wwl0 vdd vss kearam_hold_load
xr0c13  rbl13 wbl13 rwl0 wwl0 vdd vss kearam_hold_load
xr0c14  rbl14 wbl14 rwl0 wwl0 vdd vss kearam_hold_load

* ------------------------------------------------------------------------------
* Row 1
* ------------------------------------------------------------------------------
xr1c0   rbl0 wbl0 rwl1 wwl1 vdd vss kearam_hold_load
xr1c1   rbl1 wbl1 rwl1 wwl1 vdd vss kearam_hold_load
xr1c2   rbl2 wbl2 rwl1 wwl1 vdd vss kearam_hold_load
xr1c3   rbl3 wbl3 rwl1 wwl1 vdd vss kearam_hold_load
xr1c4   rbl4 wbl4 rwl1 wwl1 vdd vss kearam_hold_load
xr1c5   rbl5 wbl5 rwl1 wwl1 vdd vss kearam_hold_load
xr1c6   rbl6 wbl6 rwl1 wwl1 vdd vss kearam_hold_load
xr1c7   rbl7 wbl7 rwl1 wwl1 vdd vss kearam_hold_load
xr1c8   rbl8 wbl8 rwl1 wwl1 vdd vss kearam_hold_load
xr1c9   rbl9 wbl9 rwl1 wwl1 vdd vss kearam_hold_load
xr1c10  rbl10 wbl10 rwl1 wwl1 vdd vss kearam_hold_load
xr1c11  rbl11 wbl11 rwl1 wwl1 vdd vss kearam_hold_load
xr1c12  rbl12 wbl12 rwl1 wwl1 vdd vss kearam_hold_load
xr1c13  rbl13 wbl13 rwl1 wwl1 vdd vss kearam_hold_load
xr1c14  rbl14 wbl14 rwl1 wwl1 vdd vss kearam_hold_load

* ------------------------------------------------------------------------------
* Row 2
* ------------------------------------------------------------------------------
xr2c0   rbl0 wbl0 rwl2 wwl2 vdd vss kearam_hold_load
xr2c1   rbl1 wbl1 rwl2 wwl2 vdd vss kearam_hold_load
xr2c2   rbl2 wbl2 rwl2 wwl2 vdd vss kearam_hold_load
xr2c3   rbl3 wbl3 rwl2 wwl2 vdd vss kearam_hold_load
xr2c4   rbl4 wbl4 rwl2 wwl2 vdd vss kearam_hold_load
xr2c5   rbl5 wbl5 rwl2 wwl2 vdd vss kearam_hold_load
xr2c6   rbl6 wbl6 rwl2 wwl2 vdd vss kearam_hold_load
xr2c7   rbl7 wbl7 rwl2 wwl2 vdd vss kearam_hold_load
xr2c8   rbl8 wbl8 rwl2 wwl2 vdd vss kearam_hold_load
xr2c9   rbl9 wbl9 rwl2 wwl2 vdd vss kearam_hold_load
xr2c10  rbl10 wbl10 rwl2 wwl2 vdd vss kearam_hold_load
xr2c11  rbl11 wbl11 rwl2 wwl2 vdd vss kearam_hold_load
xr2c12  rbl12 wbl12 rwl2 wwl2 vdd vss kearam_hold_load
xr2c13  rbl13 wbl13 rwl2 wwl2 vdd vss kearam_hold_load
xr2c14  rbl14 wbl14 rwl2 wwl2 vdd vss kearam_hold_load

* ------------------------------------------------------------------------------
* Row 3
* ------------------------------------------------------------------------------
xr3c0   rbl0 wbl0 rwl3 wwl3 vdd vss kearam_hold_load
xr3c1   rbl1 wbl1 rwl3 wwl3 vdd vss kearam_hold_load
xr3c2   rbl2 wbl2 rwl3 wwl3 vdd vss kearam_hold_load
xr3c3   rbl3 wbl3 rwl3 wwl3 vdd vss kearam_hold_load
xr3c4   rbl4 wbl4 rwl3 wwl3 vdd vss kearam_hold_load
xr3c5   rbl5 wbl5 rwl3 wwl3 vdd vss kearam_hold_load
xr3c6   rbl6 wbl6 rwl3 wwl3 vdd vss kearam_hold_load
xr3c7   rbl7 wbl7 rwl3 wwl3 vdd vss kearam_hold_load
xr3c8   rbl8 wbl8 rwl3 wwl3 vdd vss kearam_hold_load
xr3c9   rbl9 wbl9 rwl3 wwl3 vdd vss kearam_hold_load
xr3c10  rbl10 wbl10 rwl3 wwl3 vdd vss kearam_hold_load
xr3c11  rbl11 wbl11 rwl3 wwl3 vdd vss kearam_hold_load
xr3c12  rbl12 wbl12 rwl3 wwl3 vdd vss kearam_hold_load
xr3c13  rbl13 wbl13 rwl3 wwl3 vdd vss kearam_hold_load
xr3c14  rbl14 wbl14 rwl3 wwl3 vdd vss kearam_hold_load

* ------------------------------------------------------------------------------
* Row 4
* ------------------------------------------------------------------------------
xr4c0   rbl0 wbl0 rwl4 wwl4 vdd vss kearam_hold_load
xr4c1   rbl1 wbl1 rwl4 wwl4 vdd vss kearam_hold_load
xr4c2   rbl2 wbl2 rwl4 wwl4 vdd vss kearam_hold_load
xr4c3   rbl3 wbl3 rwl4 wwl4 vdd vss kearam_hold_load
xr4c4   rbl4 wbl4 rwl4 wwl4 vdd vss kearam_hold_load
xr4c5   rbl5 wbl5 rwl4 wwl4 vdd vss kearam_hold_load
xr4c6   rbl6 wbl6 rwl4 wwl4 vdd vss kearam_hold_load
xr4c7   rbl7 wbl7 rwl4 wwl4 vdd vss kearam_hold_load
xr4c8   rbl8 wbl8 rwl4 wwl4 vdd vss kearam_hold_load
xr4c9   rbl9 wbl9 rwl4 wwl4 vdd vss kearam_hold_load
xr4c10  rbl10 wbl10 rwl4 wwl4 vdd vss kearam_hold_load
xr4c11  rbl11 wbl11 rwl4 wwl4 vdd vss kearam_hold_load
xr4c12  rbl12 wbl12 rwl4 wwl4 vdd vss kearam_hold_load
xr4c13  rbl13 wbl13 rwl4 wwl4 vdd vss kearam_hold_load
xr4c14  rbl14 wbl14 rwl4 wwl4 vdd vss kearam_hold_load

* ------------------------------------------------------------------------------
* Row 5
* ------------------------------------------------------------------------------
xr5c0   rbl0 wbl0 rwl5 wwl5 vdd vss kearam_hold_load
xr5c1   rbl1 wbl1 rwl5 wwl5 vdd vss kearam_hold_load
xr5c2   rbl2 wbl2 rwl5 wwl5 vdd vss kearam_hold_load
xr5c3   rbl3 wbl3 rwl5 wwl5 vdd vss kearam_hold_load
xr5c4   rbl4 wbl4 rwl5 wwl5 vdd vss kearam_hold_load
xr5c5   rbl5 wbl5 rwl5 wwl5 vdd vss kearam_hold_load
xr5c6   rbl6 wbl6 rwl5 wwl5 vdd vss kearam_hold_load
xr5c7   rbl7 wbl7 rwl5 wwl5 vdd vss kearam_hold_load
xr5c8   rbl8 wbl8 rwl5 wwl5 vdd vss kearam_hold_load
xr5c9   rbl9 wbl9 rwl5 wwl5 vdd vss kearam_hold_load
xr5c10  rbl10 wbl10 rwl5 wwl5 vdd vss kearam_hold_load
xr5c11  rbl11 wbl11 rwl5 wwl5 vdd vss kearam_hold_load
xr5c12  rbl12 wbl12 rwl5 wwl5 vdd vss kearam_hold_load
xr5c13  rbl13 wbl13 rwl5 wwl5 vdd vss kearam_hold_load
xr5c14  rbl14 wbl14 rwl5 wwl5 vdd vss kearam_hold_load

* ------------------------------------------------------------------------------
* Row 6
* ------------------------------------------------------------------------------
xr6c0   rbl0 wbl0 rwl6 wwl6 vdd vss kearam_hold_load
xr6c1   rbl1 wbl1 rwl6 wwl6 vdd vss kearam_hold_load
xr6c2   rbl2 wbl2 rwl6 wwl6 vdd vss kearam_hold_load
xr6c3   rbl3 wbl3 rwl6 wwl6 vdd vss kearam_hold_load
xr6c4   rbl4 wbl4 rwl6 wwl6 vdd vss kearam_hold_load
xr6c5   rbl5 wbl5 rwl6 wwl6 vdd vss kearam_hold_load
xr6c6   rbl6 wbl6 rwl6 wwl6 vdd vss kearam_hold_load
xr6c7   rbl7 wbl7 rwl6 wwl6 vdd vss kearam_hold_load
xr6c8   rbl8 wbl8 rwl6 wwl6 vdd vss kearam_hold_load
xr6c9   rbl9 wbl9 rwl6 wwl6 vdd vss kearam_hold_load
xr6c10  rbl10 wbl10 rwl6 wwl6 vdd vss kearam_hold_load
xr6c11  rbl11 wbl11 rwl6 wwl6 vdd vss kearam_hold_load
xr6c12  rbl12 wbl12 rwl6 wwl6 vdd vss kearam_hold_load
xr6c13  rbl13 wbl13 rwl6 wwl6 vdd vss kearam_hold_load
xr6c14  rbl14 wbl14 rwl6 wwl6 vdd vss kearam_hold_load

* ------------------------------------------------------------------------------
* Row 7
* ------------------------------------------------------------------------------
xr7c0   rbl0 wbl0 rwl7 wwl7 vdd vss kearam_hold_load
xr7c1   rbl1 wbl1 rwl7 wwl7 vdd vss kearam_hold_load
xr7c2   rbl2 wbl2 rwl7 wwl7 vdd vss kearam_hold_load
xr7c3   rbl3 wbl3 rwl7 wwl7 vdd vss kearam_hold_load
xr7c4   rbl4 wbl4 rwl7 wwl7 vdd vss kearam_hold_load
xr7c5   rbl5 wbl5 rwl7 wwl7 vdd vss kearam_hold_load
xr7c6   rbl6 wbl6 rwl7 wwl7 vdd vss kearam_hold_load
xr7c7   rbl7 wbl7 rwl7 wwl7 vdd vss kearam_hold_load
xr7c8   rbl8 wbl8 rwl7 wwl7 vdd vss kearam_hold_load
xr7c9   rbl9 wbl9 rwl7 wwl7 vdd vss kearam_hold_load
xr7c10  rbl10 wbl10 rwl7 wwl7 vdd vss kearam_hold_load
xr7c11  rbl11 wbl11 rwl7 wwl7 vdd vss kearam_hold_load
xr7c12  rbl12 wbl12 rwl7 wwl7 vdd vss kearam_hold_load
xr7c13  rbl13 wbl13 rwl7 wwl7 vdd vss kearam_hold_load
xr7c14  rbl14 wbl14 rwl7 wwl7 vdd vss kearam_hold_load

* ------------------------------------------------------------------------------
* Row 8
* ------------------------------------------------------------------------------
xr8c0   rbl0 wbl0 rwl8 wwl8 vdd vss kearam_hold_load
xr8c1   rbl1 wbl1 rwl8 wwl8 vdd vss kearam_hold_load
xr8c2   rbl2 wbl2 rwl8 wwl8 vdd vss kearam_hold_load
xr8c3   rbl3 wbl3 rwl8 wwl8 vdd vss kearam_hold_load
xr8c4   rbl4 wbl4 rwl8 wwl8 vdd vss kearam_hold_load
xr8c5   rbl5 wbl5 rwl8 wwl8 vdd vss kearam_hold_load
xr8c6   rbl6 wbl6 rwl8 wwl8 vdd vss kearam_hold_load
xr8c7   rbl7 wbl7 rwl8 wwl8 vdd vss kearam_hold_load
xr8c8   rbl8 wbl8 rwl8 wwl8 vdd vss kearam_hold_load
xr8c9   rbl9 wbl9 rwl8 wwl8 vdd vss kearam_hold_load
xr8c10  rbl10 wbl10 rwl8 wwl8 vdd vss kearam_hold_load
xr8c11  rbl11 wbl11 rwl8 wwl8 vdd vss kearam_hold_load
xr8c12  rbl12 wbl12 rwl8 wwl8 vdd vss kearam_hold_load
xr8c13  rbl13 wbl13 rwl8 wwl8 vdd vss kearam_hold_load
xr8c14  rbl14 wbl14 rwl8 wwl8 vdd vss kearam_hold_load

* ------------------------------------------------------------------------------
* Row 9
* ------------------------------------------------------------------------------
xr9c0   rbl0 wbl0 rwl9 wwl9 vdd vss kearam_hold_load
xr9c1   rbl1 wbl1 rwl9 wwl9 vdd vss kearam_hold_load
xr9c2   rbl2 wbl2 rwl9 wwl9 vdd vss kearam_hold_load
xr9c3   rbl3 wbl3 rwl9 wwl9 vdd vss kearam_hold_load
xr9c4   rbl4 wbl4 rwl9 wwl9 vdd vss kearam_hold_load
xr9c5   rbl5 wbl5 rwl9 wwl9 vdd vss kearam_hold_load
xr9c6   rbl6 wbl6 rwl9 wwl9 vdd vss kearam_hold_load
xr9c7   rbl7 wbl7 rwl9 wwl9 vdd vss kearam_hold_load
xr9c8   rbl8 wbl8 rwl9 wwl9 vdd vss kearam_hold_load
xr9c9   rbl9 wbl9 rwl9 wwl9 vdd vss kearam_hold_load
xr9c10  rbl10 wbl10 rwl9 wwl9 vdd vss kearam_hold_load
xr9c11  rbl11 wbl11 rwl9 wwl9 vdd vss kearam_hold_load
xr9c12  rbl12 wbl12 rwl9 wwl9 vdd vss kearam_hold_load
xr9c13  rbl13 wbl13 rwl9 wwl9 vdd vss kearam_hold_load
xr9c14  rbl14 wbl14 rwl9 wwl9 vdd vss kearam_hold_load

* ------------------------------------------------------------------------------
* Row 10
* ------------------------------------------------------------------------------
xr10c0   rbl0 wbl0 rwl10 wwl10 vdd vss kearam_hold_load
xr10c1   rbl1 wbl1 rwl10 wwl10 vdd vss kearam_hold_load
xr10c2   rbl2 wbl2 rwl10 wwl10 vdd vss kearam_hold_load
xr10c3   rbl3 wbl3 rwl10 wwl10 vdd vss kearam_hold_load
xr10c4   rbl4 wbl4 rwl10 wwl10 vdd vss kearam_hold_load
xr10c5   rbl5 wbl5 rwl10 wwl10 vdd vss kearam_hold_load
xr10c6   rbl6 wbl6 rwl10 wwl10 vdd vss kearam_hold_load
xr10c7   rbl7 wbl7 rwl10 wwl10 vdd vss kearam_hold_load
xr10c8   rbl8 wbl8 rwl10 wwl10 vdd vss kearam_hold_load
xr10c9   rbl9 wbl9 rwl10 wwl10 vdd vss kearam_hold_load
xr10c10  rbl10 wbl10 rwl10 wwl10 vdd vss kearam_hold_load
xr10c11  rbl11 wbl11 rwl10 wwl10 vdd vss kearam_hold_load
xr10c12  rbl12 wbl12 rwl10 wwl10 vdd vss kearam_hold_load
xr10c13  rbl13 wbl13 rwl10 wwl10 vdd vss kearam_hold_load
xr10c14  rbl14 wbl14 rwl10 wwl10 vdd vss kearam_hold_load

* ------------------------------------------------------------------------------
* Row 11
* ------------------------------------------------------------------------------
xr11c0   rbl0 wbl0 rwl11 wwl11 vdd vss kearam_hold_load
xr11c1   rbl1 wbl1 rwl11 wwl11 vdd vss kearam_hold_load
xr11c2   rbl2 wbl2 rwl11 wwl11 vdd vss kearam_hold_load
xr11c3   rbl3 wbl3 rwl11 wwl11 vdd vss kearam_hold_load
xr11c4   rbl4 wbl4 rwl11 wwl11 vdd vss kearam_hold_load
xr11c5   rbl5 wbl5 rwl11 wwl11 vdd vss kearam_hold_load
xr11c6   rbl6 wbl6 rwl11 wwl11 vdd vss kearam_hold_load
xr11c7   rbl7 wbl7 rwl11 wwl11 vdd vss kearam_hold_load
xr11c8   rbl8 wbl8 rwl11 wwl11 vdd vss kearam_hold_load
xr11c9   rbl9 wbl9 rwl11 wwl11 vdd vss kearam_hold_load
xr11c10  rbl10 wbl10 rwl11 wwl11 vdd vss kearam_hold_load
xr11c11  rbl11 wbl11 rwl11 wwl11 vdd vss kearam_hold_load
xr11c12  rbl12 wbl12 rwl11 wwl11 vdd vss kearam_hold_load
xr11c13  rbl13 wbl13 rwl11 wwl11 vdd vss kearam_hold_load
xr11c14  rbl14 wbl14 rwl11 wwl11 vdd vss kearam_hold_load

* ------------------------------------------------------------------------------
* Row 12
* ------------------------------------------------------------------------------
xr12c0   rbl0 wbl0 rwl12 wwl12 vdd vss kearam_hold_load
xr12c1   rbl1 wbl1 rwl12 wwl12 vdd vss kearam_hold_load
xr12c2   rbl2 wbl2 rwl12 wwl12 vdd vss kearam_hold_load
xr12c3   rbl3 wbl3 rwl12 wwl12 vdd vss kearam_hold_load
xr12c4   rbl4 wbl4 rwl12 wwl12 vdd vss kearam_hold_load
xr12c5   rbl5 wbl5 rwl12 wwl12 vdd vss kearam_hold_load
xr12c6   rbl6 wbl6 rwl12 wwl12 vdd vss kearam_hold_load
xr12c7   rbl7 wbl7 rwl12 wwl12 vdd vss kearam_hold_load
xr12c8   rbl8 wbl8 rwl12 wwl12 vdd vss kearam_hold_load
xr12c9   rbl9 wbl9 rwl12 wwl12 vdd vss kearam_hold_load
xr12c10  rbl10 wbl10 rwl12 wwl12 vdd vss kearam_hold_load
xr12c11  rbl11 wbl11 rwl12 wwl12 vdd vss kearam_hold_load
xr12c12  rbl12 wbl12 rwl12 wwl12 vdd vss kearam_hold_load
xr12c13  rbl13 wbl13 rwl12 wwl12 vdd vss kearam_hold_load
xr12c14  rbl14 wbl14 rwl12 wwl12 vdd vss kearam_hold_load

* ------------------------------------------------------------------------------
* Row 13
* ------------------------------------------------------------------------------
xr13c0   rbl0 wbl0 rwl13 wwl13 vdd vss kearam_hold_load
xr13c1   rbl1 wbl1 rwl13 wwl13 vdd vss kearam_hold_load
xr13c2   rbl2 wbl2 rwl13 wwl13 vdd vss kearam_hold_load
xr13c3   rbl3 wbl3 rwl13 wwl13 vdd vss kearam_hold_load
xr13c4   rbl4 wbl4 rwl13 wwl13 vdd vss kearam_hold_load
xr13c5   rbl5 wbl5 rwl13 wwl13 vdd vss kearam_hold_load
xr13c6   rbl6 wbl6 rwl13 wwl13 vdd vss kearam_hold_load
xr13c7   rbl7 wbl7 rwl13 wwl13 vdd vss kearam_hold_load
xr13c8   rbl8 wbl8 rwl13 wwl13 vdd vss kearam_hold_load
xr13c9   rbl9 wbl9 rwl13 wwl13 vdd vss kearam_hold_load
xr13c10  rbl10 wbl10 rwl13 wwl13 vdd vss kearam_hold_load
xr13c11  rbl11 wbl11 rwl13 wwl13 vdd vss kearam_hold_load
xr13c12  rbl12 wbl12 rwl13 wwl13 vdd vss kearam_hold_load
xr13c13  rbl13 wbl13 rwl13 wwl13 vdd vss kearam_hold_load
xr13c14  rbl14 wbl14 rwl13 wwl13 vdd vss kearam_hold_load

* ------------------------------------------------------------------------------
* Row 14
* ------------------------------------------------------------------------------
xr14c0   rbl0 wbl0 rwl14 wwl14 vdd vss kearam_hold_load
xr14c1   rbl1 wbl1 rwl14 wwl14 vdd vss kearam_hold_load
xr14c2   rbl2 wbl2 rwl14 wwl14 vdd vss kearam_hold_load
xr14c3   rbl3 wbl3 rwl14 wwl14 vdd vss kearam_hold_load
xr14c4   rbl4 wbl4 rwl14 wwl14 vdd vss kearam_hold_load
xr14c5   rbl5 wbl5 rwl14 wwl14 vdd vss kearam_hold_load
xr14c6   rbl6 wbl6 rwl14 wwl14 vdd vss kearam_hold_load
xr14c7   rbl7 wbl7 rwl14 wwl14 vdd vss kearam_hold_load
xr14c8   rbl8 wbl8 rwl14 wwl14 vdd vss kearam_hold_load
xr14c9   rbl9 wbl9 rwl14 wwl14 vdd vss kearam_hold_load
xr14c10  rbl10 wbl10 rwl14 wwl14 vdd vss kearam_hold_load
xr14c11  rbl11 wbl11 rwl14 wwl14 vdd vss kearam_hold_load
xr14c12  rbl12 wbl12 rwl14 wwl14 vdd vss kearam_hold_load
xr14c13  rbl13 wbl13 rwl14 wwl14 vdd vss kearam_hold_load
xr14c14  rbl14 wbl14 rwl14 wwl14 vdd vss kearam_hold_load

* ------------------------------------------------------------------------------
* Row 15
* ------------------------------------------------------------------------------
xr15c0   rbl0 wbl0 rwl15 wwl15 vdd vss kearam_bitcell
xr15c1   rbl1 wbl1 rwl15 wwl15 vdd vss kearam_bitcell
xr15c2   rbl2 wbl2 rwl15 wwl15 vdd vss kearam_bitcell
xr15c3   rbl3 wbl3 rwl15 wwl15 vdd vss kearam_bitcell
xr15c4   rbl4 wbl4 rwl15 wwl15 vdd vss kearam_bitcell
xr15c5   rbl5 wbl5 rwl15 wwl15 vdd vss kearam_bitcell
xr15c6   rbl6 wbl6 rwl15 wwl15 vdd vss kearam_bitcell
xr15c7   rbl7 wbl7 rwl15 wwl15 vdd vss kearam_bitcell
xr15c8   rbl8 wbl8 rwl15 wwl15 vdd vss kearam_bitcell
xr15c9   rbl9 wbl9 rwl15 wwl15 vdd vss kearam_bitcell
xr15c10  rbl10 wbl10 rwl15 wwl15 vdd vss kearam_bitcell
xr15c11  rbl11 wbl11 rwl15 wwl15 vdd vss kearam_bitcell
xr15c12  rbl12 wbl12 rwl15 wwl15 vdd vss kearam_bitcell
xr15c13  rbl13 wbl13 rwl15 wwl15 vdd vss kearam_bitcell
xr15c14  rbl14 wbl14 rwl15 wwl15 vdd vss kearam_bitcell

* ------------------------------------------------------------------------------
* Wire estimates
* ------------------------------------------------------------------------------
cwrwl0         rwl0       vss  19.2f
cwwwl0         wwl0       vss  19.2f
cwrwl1         rwl1       vss  19.2f
cwwwl1         wwl1       vss  19.2f
cwrwl2         rwl2       vss  19.2f
cwwwl2         wwl2       vss  19.2f
cwrwl3         rwl3       vss  19.2f
cwwwl3         wwl3       vss  19.2f
cwrwl4         rwl4       vss  19.2f
cwwwl4         wwl4       vss  19.2f
cwrwl5         rwl5       vss  19.2f
cwwwl5         wwl5       vss  19.2f
cwrwl6         rwl6       vss  19.2f
cwwwl6         wwl6       vss  19.2f
cwrwl7         rwl7       vss  19.2f
cwwwl7         wwl7       vss  19.2f
cwrwl8         rwl8       vss  19.2f
cwwwl8         wwl8       vss  19.2f
cwrwl9         rwl9       vss  19.2f
cwwwl9         wwl9       vss  19.2f
cwrwl10        rwl10      vss  19.2f
cwwwl10        wwl10      vss  19.2f
cwrwl11        rwl11      vss  19.2f
cwwwl11        wwl11      vss  19.2f
cwrwl12        rwl12      vss  19.2f
cwwwl12        wwl12      vss  19.2f
cwrwl13        rwl13      vss  19.2f
cwwwl13        wwl13      vss  19.2f
cwrwl14        rwl14      vss  19.2f
cwwwl14        wwl14      vss  19.2f
cwrwl15        rwl15      vss  19.2f
cwwwl15        wwl15      vss  19.2f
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

.ends kearam_array_critical_outer
