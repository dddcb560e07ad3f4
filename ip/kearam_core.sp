* ==============================================================================
* kearam_core.sp
* Drawn core: data column, replica column and periphery
* ==============================================================================
* Rails: vdda feeds the cells, vdd the precharge devices and write-driver
* pull-ups, vddp the headed periphery (sense amplifier, write data inverter). Cell rows count from
* the periphery, so row 15 and replica cell 15 are farthest from it.

.subckt kearam_core rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ din wde pre_n sae out1_n out0_n rbl wbl rwlr rblt ref vdda vdd vddp vss

* ------------------------------------------------------------------------------
* Data column
* ------------------------------------------------------------------------------
xr0   rbl wbl rwl0 wwl0 vdda vss kearam_bitcell
xr1   rbl wbl rwl1 wwl1 vdda vss kearam_bitcell
xr2   rbl wbl rwl2 wwl2 vdda vss kearam_bitcell
xr3   rbl wbl rwl3 wwl3 vdda vss kearam_bitcell
xr4   rbl wbl rwl4 wwl4 vdda vss kearam_bitcell
xr5   rbl wbl rwl5 wwl5 vdda vss kearam_bitcell
xr6   rbl wbl rwl6 wwl6 vdda vss kearam_bitcell
xr7   rbl wbl rwl7 wwl7 vdda vss kearam_bitcell
xr8   rbl wbl rwl8 wwl8 vdda vss kearam_bitcell
xr9   rbl wbl rwl9 wwl9 vdda vss kearam_bitcell
xr10  rbl wbl rwl10 wwl10 vdda vss kearam_bitcell
xr11  rbl wbl rwl11 wwl11 vdda vss kearam_bitcell
xr12  rbl wbl rwl12 wwl12 vdda vss kearam_bitcell
xr13  rbl wbl rwl13 wwl13 vdda vss kearam_bitcell
xr14  rbl wbl rwl14 wwl14 vdda vss kearam_bitcell
xr15  rbl wbl rwl15 wwl15 vdda vss kearam_bitcell

* ------------------------------------------------------------------------------
* Data column periphery
* ------------------------------------------------------------------------------
xpre  rbl pre_n vdd kearam_precharge
xwd   din wde wbl vddp vdd vss kearam_write_driver
xsa   sae rbl ref out1_n out0_n vddp vss kearam_sense_amp

* ------------------------------------------------------------------------------
* Replica column
* ------------------------------------------------------------------------------
xrc0  rblt ref rwlr  vdda vss kearam_cell_replica   $ timing
xrc1  rblt ref rwlr  vdda vss kearam_cell_replica   $ timing
xrc2  rblt ref rwlr  vdda vss kearam_cell_replica   $ timing
xrc3  rblt ref rwlr  vdda vss kearam_cell_replica   $ timing
xrc4  ref ref rwlr   vdda vss kearam_cell_replica   $ reference
xrc5  ref ref rwlr   vdda vss kearam_cell_replica   $ reference
xrc6  ref ref rwlr   vdda vss kearam_cell_replica   $ reference
xrc7  ref ref rwlr   vdda vss kearam_cell_replica   $ reference
xrc8  ref ref rwlr   vdda vss kearam_cell_replica   $ reference
xrc9  ref ref rwlr   vdda vss kearam_cell_replica   $ reference
xrc10 ref ref rwlr   vdda vss kearam_cell_replica   $ reference
xrc11 ref ref rwlr   vdda vss kearam_cell_replica   $ reference
xrc12 rblt ref vss   vdda vss kearam_cell_replica   $ load
xrc13 rblt ref vss   vdda vss kearam_cell_replica   $ load
xrc14 rblt ref vss   vdda vss kearam_cell_replica   $ load
xrc15 rblt ref vss   vdda vss kearam_cell_replica   $ load

* ------------------------------------------------------------------------------
* Replica precharge
* ------------------------------------------------------------------------------
xpt   rblt pre_n vdd kearam_precharge
xpr0  ref  pre_n vdd kearam_precharge
xpr1  ref  pre_n vdd kearam_precharge
xpr2  ref  pre_n vdd kearam_precharge
xpr3  ref  pre_n vdd kearam_precharge
xpr4  ref  pre_n vdd kearam_precharge
xpr5  ref  pre_n vdd kearam_precharge
xpr6  ref  pre_n vdd kearam_precharge
xpr7  ref  pre_n vdd kearam_precharge
xpr8  ref  pre_n vdd kearam_precharge
xpr9  ref  pre_n vdd kearam_precharge
xpr10 ref  pre_n vdd kearam_precharge
xpr11 ref  pre_n vdd kearam_precharge
xpr12 ref  pre_n vdd kearam_precharge
xpr13 ref  pre_n vdd kearam_precharge
xpr14 ref  pre_n vdd kearam_precharge
xpr15 ref  pre_n vdd kearam_precharge

* ------------------------------------------------------------------------------
* Reference padding
* ------------------------------------------------------------------------------
xcpad ref vss cap_cmim w=20.00u l=20.00u

.ends kearam_core
