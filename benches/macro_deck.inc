* ==============================================================================
* macro_deck.inc
* The macro deck shared by the macro and march benches
* ==============================================================================
* The whole macro with its supplies, integration and saved outputs; each
* bench adds its cycle program and its run length, so the March C- run
* tests the same deck and integration as the macro bench. The wake bench
* takes the blocks and the instance alone, with supplies that ramp.

.include benches/macro_blocks.inc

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
.include benches/macro_dut.inc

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
