kearam energy bench: one 16-bit read at 100 MHz
* ==============================================================================
* energy.sp
* Supply energy of one read, analog macro without the controller
* ==============================================================================
* Word 15 is written with 0x5555 and read in the next cycle. The read cycle
* runs from the rising edge at 25 ns to the next at 35 ns. The periphery
* draws from vdd, the array from vdda and the controller from vddc, so the
* controller's share is kept apart.

.include ip/levels/kearam_critical.sp
.include ip/levels/kearam_array_critical_outer.sp
.include ip/levels/kearam_row_decoder.sp
.include ip/levels/kearam_replica_drive.sp
.include ip/levels/kearam_column_headed.sp
.include build/ctrl/kearam_ctrl.sp

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
vvdd    vdd    0 {vdd}
vvdda   vdda   0 {vdd}
vvddc   vddc   0 {vdd}
vvbench vbench 0 {vdd}
vvss    vss    0 0

* ------------------------------------------------------------------------------
* Macro
* ------------------------------------------------------------------------------
xdut clk rst_n ce we addr0 addr1 addr2 addr3
+    din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15
+    dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
+    vdda vddc vdd vss kearam_critical

.include benches/stimulus/energy.inc

* ------------------------------------------------------------------------------
* Read cycle energy
* ------------------------------------------------------------------------------
.meas tran charge      integ i(vvdd)  from=25n to=35n
.meas tran cell_charge integ i(vvdda) from=25n to=35n
.meas tran ctrl_charge integ i(vvddc) from=25n to=35n
.meas tran read_pj     param='-1e12*(charge+cell_charge)*vdd'
.meas tran ctrl_pj     param='-1e12*ctrl_charge*vdd'
.meas tran dout15      find v(dout15) at=34.8n
.meas tran dout14      find v(dout14) at=34.8n

.save i(vvdd) i(vvdda) i(vvddc) v(clk) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
+     v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
.tran 0.1n 46n
.end
