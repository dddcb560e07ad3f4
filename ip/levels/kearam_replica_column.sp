* ==============================================================================
* kearam_replica_column.sp
* Replica column, reference track and sense timing
* ==============================================================================
* Written by scripts/gen_levels.py; edit the script, not this file.
* Plain capacitors named cw* are wire estimates at 0.2 fF/um. The drawn
* core (kearam_core) carries its extracted wires and no estimate.

.subckt kearam_replica_column rd_en_d pre_n ref rdone sae rwlr rwlt vddwl vdd vss

* ------------------------------------------------------------------------------
* Dummy row driver, ended by sense enable
* ------------------------------------------------------------------------------
xdn    vdd sae_n rd_en_d rsel vdd vss kearam_row_nand3
xdi    rsel rwlr vddwl vss kearam_wl_inverter

* ------------------------------------------------------------------------------
* Tracking wordline for the precharge
* ------------------------------------------------------------------------------
xdt    vdd vdd rd_en_d tsel vdd vss kearam_row_nand3
xti    tsel rwlt vddwl vss kearam_wl_inverter

* ------------------------------------------------------------------------------
* Replica cells
* ------------------------------------------------------------------------------
xrc0    rblt ref rwlr  vdd vss kearam_cell_replica   $ timing
xrc1    rblt ref rwlr  vdd vss kearam_cell_replica   $ timing
xrc2    rblt ref rwlr  vdd vss kearam_cell_replica   $ timing
xrc3    rblt ref rwlr  vdd vss kearam_cell_replica   $ timing
xrc4    ref ref rwlr   vdd vss kearam_cell_replica   $ reference
xrc5    ref ref rwlr   vdd vss kearam_cell_replica   $ reference
xrc6    ref ref rwlr   vdd vss kearam_cell_replica   $ reference
xrc7    ref ref rwlr   vdd vss kearam_cell_replica   $ reference
xrc8    ref ref rwlr   vdd vss kearam_cell_replica   $ reference
xrc9    ref ref rwlr   vdd vss kearam_cell_replica   $ reference
xrc10   ref ref rwlr   vdd vss kearam_cell_replica   $ reference
xrc11   ref ref rwlr   vdd vss kearam_cell_replica   $ reference
xrc12   rblt ref vss   vdd vss kearam_cell_replica   $ load
xrc13   rblt ref vss   vdd vss kearam_cell_replica   $ load
xrc14   rblt ref vss   vdd vss kearam_cell_replica   $ load
xrc15   rblt ref vss   vdd vss kearam_cell_replica   $ load

* ------------------------------------------------------------------------------
* Precharge
* ------------------------------------------------------------------------------
xpt    rblt pre_n vdd kearam_precharge
xpr0   ref pre_n vdd kearam_precharge
xpr1   ref pre_n vdd kearam_precharge
xpr2   ref pre_n vdd kearam_precharge
xpr3   ref pre_n vdd kearam_precharge
xpr4   ref pre_n vdd kearam_precharge
xpr5   ref pre_n vdd kearam_precharge
xpr6   ref pre_n vdd kearam_precharge
xpr7   ref pre_n vdd kearam_precharge
xpr8   ref pre_n vdd kearam_precharge
xpr9   ref pre_n vdd kearam_precharge
xpr10   ref pre_n vdd kearam_precharge
xpr11   ref pre_n vdd kearam_precharge
xpr12   ref pre_n vdd kearam_precharge
xpr13   ref pre_n vdd kearam_precharge
xpr14   ref pre_n vdd kearam_precharge
xpr15   ref pre_n vdd kearam_precharge

* ------------------------------------------------------------------------------
* Reference padding
* ------------------------------------------------------------------------------
xcpad  ref vss cap_cmim w=11.00u l=11.00u

* ------------------------------------------------------------------------------
* Timing
* ------------------------------------------------------------------------------
xrt    rblt rdone sae sae_n vdd vss kearam_replica_timing

* ------------------------------------------------------------------------------
* Wire estimates
* ------------------------------------------------------------------------------
cwrblt         rblt       vss  9.6f
cwref          ref        vss  9.6f
cwrwlr         rwlr       vss  19.2f

.ends kearam_replica_column
