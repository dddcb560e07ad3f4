kearam march bench: March C- over 16 words at 100 MHz, standby between elements
* ==============================================================================
* march.sp
* Whole-macro March C-, the macro deck under a longer pattern
* ==============================================================================
* The critical row and column are storage cells and the rest hold loads. The
* controller runs as the kit's cell netlists. Errors are counted on the
* critical row and column only, since the other bits read hold loads. The
* deck is the macro bench's with 166 cycles in place of 67, so that the
* macro-level decks' integration is chosen on a pattern longer than the
* bench's own; `make march-bench` runs it at every corner.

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

.include benches/stimulus/march.inc

* ------------------------------------------------------------------------------
* Integration
* ------------------------------------------------------------------------------
* Trapezoidal steps of at most 0.1 ns. Left to grow, the steps failed at
* ss_cold when the controller left its wake reset (timestep too small at 12.9
* to 14.2 ns, under gear and trapezoidal integration alike). Over the first
* 80 ns at tt, trapezoidal steps took 17% less time than gear with the same
* cap, with a third of the rejected steps (doc/notes/standby_wake.rst).
.option method=trap

* A 1 TOhm shunt on every node, 1 pA a volt: with din held in read
* cycles the transient operating point at ss_cold failed without it
* (doc/notes/cold_operating_point.rst).
.option rshunt=1e12

.save v(clk) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
+     v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
.tran 1n 1666n 0 0.1n
.end
