kearam write bench: write 1 over 0 and 0 over 1 in cell (15, 15)
* ==============================================================================
* writecell.sp
* Bitcell write through the real driver and write rail
* ==============================================================================
* The critical array with the critical column's periphery, the row decoder
* and the write rail, so that every wordline carries its full load; the
* other columns' bitlines sit at vdd, as idle write bitlines do. Cell 15
* starts at 0; word 15 is written with 1 from the edge at 10 ns and with 0
* from the edge at 20 ns. The write enable runs from each rising edge to the
* falling edge, as the controller's does.

.include ip/levels/kearam_array_critical.sp
.include ip/levels/kearam_row_decoder.sp
.include ip/levels/kearam_replica_column.sp
.include ip/levels/kearam_column_periphery.sp

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
vvdd    vdd    0 {vdd}
vvbench vbench 0 {vdd}
vvss    vss    0 0

* ------------------------------------------------------------------------------
* Critical array and column 15's periphery
* ------------------------------------------------------------------------------
xarr  rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+     wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+     vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd rbl
+     vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd wbl
+     vdd vss kearam_array_critical
xper  din_q wde pre_n sae rst_n rbl wbl ref dout vdd vss kearam_column_periphery
xdec  addr_q0 addr_q1 addr_q2 addr_q3 rd_en wr_en
+     rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+     wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+     rd_en_d wr_en_d vddwl vwr vdd vss kearam_row_decoder
xhdr  ce ce_q rd_en wr_en vddwl vdd vss kearam_wl_header
xrail wr_en_d vss vwr vddwl vdd vss kearam_write_rail
xrep  rd_en_d pre_n ref rdone sae rwlr rwlt vddwl vdd vss kearam_replica_column
xblc  rd_en rwlt wr_en wr_en_d pre_n wde vdd vss kearam_bitline_control

* ------------------------------------------------------------------------------
* Controller outputs: write 1, then write 0, to row 15
* ------------------------------------------------------------------------------
vaddr_s  addr_s  0 {vdd}
vce_s    ce_s    0 {vdd}
vzero_s  zero_s  0 0
vrst_s   rst_s   0 pwl(0 0 1n 0 1.1n {vdd})
vwr_s    wr_s    0 pwl(0 0 10.4n 0 10.5n {vdd} 15.4n {vdd} 15.5n 0 20.4n 0 20.5n {vdd} 25.4n {vdd} 25.5n 0)
vdin_s   din_s   0 pwl(0 0 10.4n 0 10.5n {vdd} 20.4n {vdd} 20.5n 0)
xba0     addr_q0 addr_s vbench vss sg13g2_buf_2
xba1     addr_q1 addr_s vbench vss sg13g2_buf_2
xba2     addr_q2 addr_s vbench vss sg13g2_buf_2
xba3     addr_q3 addr_s vbench vss sg13g2_buf_2
xbce     ce      ce_s   vbench vss sg13g2_buf_2
xbceq    ce_q    ce_s   vbench vss sg13g2_buf_2
xbrd     rd_en   zero_s vbench vss sg13g2_buf_2
xbwr     wr_en   wr_s   vbench vss sg13g2_buf_2
xbdin    din_q   din_s  vbench vss sg13g2_buf_2
xbrst    rst_n   rst_s  vbench vss sg13g2_buf_2

* ------------------------------------------------------------------------------
* Output load
* ------------------------------------------------------------------------------
xld   ldq ldqn vss dout rst_n vbench vss sg13g2_dfrbp_1
cwd   dout vss 10f

* ------------------------------------------------------------------------------
* Cell 15 starts at 0
* ------------------------------------------------------------------------------
.ic v(xarr.xr15c15.q)=0 v(xarr.xr15c15.a)=0 v(xarr.xr15c15.b)=0 v(xarr.xr15c15.qb1)={vdd} v(xarr.xr15c15.qb2)={vdd}

.save v(vdd) v(wwl15) v(vwr) v(wbl) v(xarr.xr15c15.q) v(xarr.xr15c15.b) v(xarr.xr15c15.a)

* ------------------------------------------------------------------------------
* Write times, b 0.5 ns into the wordline, rail peak
* ------------------------------------------------------------------------------
.control
tran 0.05n 30n
meas tran supply   find v(vdd) at=1n
meas tran wwl_one  when v(wwl15)=$&supply/2 rise=1
meas tran wwl_zero when v(wwl15)=$&supply/2 rise=2
let high = 0.9*supply
let low  = 0.1*supply
meas tran q_one    when v(xarr.xr15c15.q)=$&high rise=1
meas tran q_zero   when v(xarr.xr15c15.q)=$&low fall=1
let early = wwl_one + 0.5e-9
meas tran b_early  find v(xarr.xr15c15.b) at=$&early
meas tran wwl_peak max v(wwl15)
meas tran rail_peak max v(vwr)
let write_one_ns  = 1e9*(q_one - wwl_one)
let write_zero_ns = 1e9*(q_zero - wwl_zero)
print write_one_ns write_zero_ns b_early wwl_peak rail_peak
.endc
.end
