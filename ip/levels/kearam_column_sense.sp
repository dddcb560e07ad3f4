* ==============================================================================
* kearam_column_sense.sp
* Precharge and sense amplifier
* ==============================================================================
* Written by scripts/gen_levels.py; edit the script, not this file.
* Plain capacitors named cw* are wire estimates at 0.2 fF/um. The drawn
* core (kearam_core) carries its extracted wires and no estimate.

.subckt kearam_column_sense pre_n sae rbl ref vdd vss

* ------------------------------------------------------------------------------
* Read
* ------------------------------------------------------------------------------
xpre   rbl pre_n vdd kearam_precharge
xsa    sae rbl ref out1_n out0_n vdd vss kearam_sense_amp

.ends kearam_column_sense
