* ==============================================================================
* kearam_replica_drive.sp
* Replica row driver and sense timing beside the core
* ==============================================================================
* Written by scripts/gen_levels.py; edit the script, not this file.
* Plain capacitors named cw* are wire estimates at 0.2 fF/um. The drawn
* core (kearam_core) carries its extracted wires and no estimate.

.subckt kearam_replica_drive rd_en_d rblt rdone sae rwlr rwlt vddwl vsup vss

* ------------------------------------------------------------------------------
* Dummy row driver, ended by sense enable
* ------------------------------------------------------------------------------
xdn    vsup sae_n rd_en_d rsel vsup vss kearam_row_nand3
xdi    rsel rwlr vddwl vss kearam_wl_inverter

* ------------------------------------------------------------------------------
* Tracking wordline for the precharge
* ------------------------------------------------------------------------------
xdt    vsup vsup rd_en_d tsel vsup vss kearam_row_nand3
xti    tsel rwlt vddwl vss kearam_wl_inverter

* ------------------------------------------------------------------------------
* Timing
* ------------------------------------------------------------------------------
xrt    rblt rdone sae sae_n vsup vss kearam_replica_timing

.ends kearam_replica_drive
