kearam wake bench: first writes after power-up and after a 10 us standby
* ==============================================================================
* wake.sp
* First accesses after power-up and after a long standby
* ==============================================================================
* The macro deck's blocks and instance, with every supply ramped from 0 V
* over 1 us and rst_n low until 50 ns after the ramp. After power-up, and
* again after 10 us of standby with the clock stopped low, word 15 is
* written with 0xFFFF in the first cycle, word 0 with 0x0000 in the next,
* and both are read. Before the standby the cells of word 15 are set to 0
* and bit 15 of word 0 to 1, and checked there, so that both writes after
* the wake flip their cells. Errors are counted on the critical row and
* column only, since the other bits read hold loads: 16 bits of each read
* of word 15, bit 15 of each read of word 0 and of dout through the
* standby, and the 17 cells checked before it.
*
* The hardest case is the first write of 1s after the longest standby. The
* headed rails and the write rail's clamp reference sag for the whole
* standby, and that write gets only the 5 ns ce setup to restore them,
* while a write of 1 is the one that needs the boosted wordline. The row
* covers standbys of up to 10 us, and the rails still fall at its end, so
* a longer one would be harder. After power-up the first write comes 60 ns
* after the ramp ends.

.include benches/macro_blocks.inc
.include benches/macro_dut.inc
.include benches/stimulus/wake.inc

* ------------------------------------------------------------------------------
* Integration
* ------------------------------------------------------------------------------
* Gear steps of up to 100 ns through the quiet standby. The step guide's
* breakpoints, every 0.5 ns through every access and every 2 ns through
* the ramp, keep the steps small there: with steps of up to 20 ns the ramp
* stopped ("timestep too small") at 0.44 us at ss_cold and 0.37 us at tt,
* and with a guide every 5 ns at 0.56 us at ss_cold once the write rail
* changed (doc/notes/wake.rst).
.option rshunt=1e12

.save v(clk) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
+     v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
+     v(xdut.vddp) v(xdut.vddwl) v(xdut.vddch) v(xdut.vwr) v(xdut.xrail.vclamp)
+     v(xdut.xrail.vmid) v(xdut.xrail.kick) v(xdut.ref) v(xdut.rblt) v(xdut.rbl15)
+     v(xdut.wbl15) v(xdut.pre_n) v(xdut.wde) v(xdut.sae) v(xdut.rd_en) v(xdut.wr_en)
+     v(xdut.wr_en_d) v(xdut.iso) v(xdut.header_off) v(xdut.wwl15) v(xdut.wwl0)
+     v(xdut.xcore.xr0_q) v(xdut.xcore.xr15_q) v(xdut.xarr.xr15c0.q) v(xdut.xarr.xr15c1.q)
+     v(xdut.xarr.xr15c2.q) v(xdut.xarr.xr15c3.q) v(xdut.xarr.xr15c4.q) v(xdut.xarr.xr15c5.q)
+     v(xdut.xarr.xr15c6.q) v(xdut.xarr.xr15c7.q) v(xdut.xarr.xr15c8.q) v(xdut.xarr.xr15c9.q)
+     v(xdut.xarr.xr15c10.q) v(xdut.xarr.xr15c11.q) v(xdut.xarr.xr15c12.q)
+     v(xdut.xarr.xr15c13.q) v(xdut.xarr.xr15c14.q)

.tran 1n 11166n 0 100n
.end
