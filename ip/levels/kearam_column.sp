* ==============================================================================
* kearam_column.sp
* One data column of 16 storage cells
* ==============================================================================
* Written by scripts/gen_levels.py; edit the script, not this file.
* Plain capacitors named cw* are wire estimates at 0.2 fF/um. The drawn
* core (kearam_core) carries its extracted wires and no estimate.

.subckt kearam_column rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13
+ rwl14 rwl15 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rbl wbl vdd vss

* ------------------------------------------------------------------------------
* Cells
* ------------------------------------------------------------------------------
xr0    rbl wbl rwl0 wwl0 vdd vss kearam_bitcell
xr1    rbl wbl rwl1 wwl1 vdd vss kearam_bitcell
xr2    rbl wbl rwl2 wwl2 vdd vss kearam_bitcell
xr3    rbl wbl rwl3 wwl3 vdd vss kearam_bitcell
xr4    rbl wbl rwl4 wwl4 vdd vss kearam_bitcell
xr5    rbl wbl rwl5 wwl5 vdd vss kearam_bitcell
xr6    rbl wbl rwl6 wwl6 vdd vss kearam_bitcell
xr7    rbl wbl rwl7 wwl7 vdd vss kearam_bitcell
xr8    rbl wbl rwl8 wwl8 vdd vss kearam_bitcell
xr9    rbl wbl rwl9 wwl9 vdd vss kearam_bitcell
xr10   rbl wbl rwl10 wwl10 vdd vss kearam_bitcell
xr11   rbl wbl rwl11 wwl11 vdd vss kearam_bitcell
xr12   rbl wbl rwl12 wwl12 vdd vss kearam_bitcell
xr13   rbl wbl rwl13 wwl13 vdd vss kearam_bitcell
xr14   rbl wbl rwl14 wwl14 vdd vss kearam_bitcell
xr15   rbl wbl rwl15 wwl15 vdd vss kearam_bitcell

* ------------------------------------------------------------------------------
* Wire estimates
* ------------------------------------------------------------------------------
cwrbl          rbl        vss  9.6f
cwwbl          wbl        vss  9.6f

.ends kearam_column
