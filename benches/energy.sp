kearam energy bench: the dearest 16-bit read and its neighbours at 100 MHz
* ==============================================================================
* energy.sp
* Supply energy of reads, analog macro without the controller
* ==============================================================================
* Word 15 is written with 0xffff and read, then word 0, word 0 again and
* word 15 (benches/stimulus/energy.inc). Each read's energy is taken from
* its rising clock edge to the next. Word 0 after word 15 is the dearest:
* every address bit and dout bit falls, and every bitline discharges for a
* 0. read_pj is the dearer of that read (read_pj_fall) and word 15 after word
* 0 (read_pj_rise, every bit rising); read_pj_nochange reads word 0 again,
* and read_pj_written reads word 15 right after writing it. Word 0's bits
* beside the drawn core are hold loads, which read as a cell holding 0 does
* (doc/notes/read_energy.rst compares the whole array). The periphery draws
* from vdd, the array from vdda and the controller from vddc, so the
* controller's share (ctrl_pj, of the dearest read) is kept apart.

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

.save i(vvdd) i(vvdda) i(vvddc) v(clk) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
+     v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
.tran 0.1n 66n
.end
