* ==============================================================================
* macro_blocks.inc
* The macro's levels and controller for whole-macro decks
* ==============================================================================

.include ip/levels/kearam_critical.sp
.include ip/levels/kearam_array_critical_outer.sp
.include ip/levels/kearam_row_decoder.sp
.include ip/levels/kearam_replica_drive.sp
.include ip/levels/kearam_column_headed.sp
.include build/ctrl/kearam_ctrl.sp
