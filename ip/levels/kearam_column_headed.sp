* ==============================================================================
* kearam_column_headed.sp
* Column periphery on the headed rail, latch always on
* ==============================================================================
* Written by scripts/gen_levels.py; edit the script, not this file.
* Plain capacitors named cw* are wire estimates at 0.2 fF/um. The drawn
* core (kearam_core) carries its extracted wires and no estimate.

.subckt kearam_column_headed din wde pre_n sae rst_n iso rbl wbl ref dout vddp vdd vss

* ------------------------------------------------------------------------------
* Read
* ------------------------------------------------------------------------------
xpre   rbl pre_n vdd kearam_precharge
xsa    sae rbl ref out1_n out0_n vddp vss kearam_sense_amp
xlat   out1_n out0_n rst_n iso dout vdd vss kearam_out_latch

* ------------------------------------------------------------------------------
* Write
* ------------------------------------------------------------------------------
xwd    din wde wbl vddp vdd vss kearam_write_driver

.ends kearam_column_headed
