kearam model write bench: write enable to the written cell of row 15, column 15
* ==============================================================================
* write.sp
* Write time through decoder, write rail and drivers
* ==============================================================================
* The macro from the write enable on: row decoder, write rail, bitline
* control, replica row drivers, the drawn core's extraction (column 15) and
* columns 0 to 14 with their precharge and write drivers on the critical
* array. wr_en and the data come from kit buffers in place of the
* controller's flops, the data 0.1 ns ahead, as the controller's XOR puts
* wr_en one gate after its flops. Word 15 starts at 0 and is written with
* 0xffff and then with 0x0000, each write enable 5 ns wide, the clock's high
* phase. The figure is the worse of the two, from wr_en at vdd/2 to q of
* cell (15, 15) within 10% of its new rail.

.include ip/levels/kearam_row_decoder.sp
.include ip/levels/kearam_replica_drive.sp
.include ip/levels/kearam_array_critical_outer.sp

* ------------------------------------------------------------------------------
* Supplies and headers, always on
* ------------------------------------------------------------------------------
vvdd    vdd    0 {vdd}
vvdda   vdda   0 {vdd}
vvbench vbench 0 {vdd}
vvss    vss    0 0
xhp0    vddp   vss vdd kearam_header
xhp1    vddp   vss vdd kearam_header
xhp2    vddp   vss vdd kearam_header
xhp3    vddp   vss vdd kearam_header
xhp4    vddp   vss vdd kearam_header
xhp5    vddp   vss vdd kearam_header
xhwl0   vddwl  vss vdd kearam_header
xhwl1   vddwl  vss vdd kearam_header

* ------------------------------------------------------------------------------
* Write rail, row decoder, replica row drivers, bitline control
* ------------------------------------------------------------------------------
xrail   wr_en_d vss vwr vddwl vddp vss kearam_write_rail
xdec    addr_q0 addr_q1 addr_q2 addr_q3 rd_en wr_en
+       rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+       wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+       rd_en_d wr_en_d vddwl vwr vddp vss kearam_row_decoder
xrepd   rd_en_d rblt rdone sae rwlr rwlt vddwl vddp vss kearam_replica_drive
xblc    rd_en rwlt wr_en wr_en_d pre_n wde vddp vss kearam_bitline_control

* ------------------------------------------------------------------------------
* Clamps, released
* ------------------------------------------------------------------------------
xcr0     rwl0      vss vss kearam_clamp
xcw0     wwl0      vss vss kearam_clamp
xcr1     rwl1      vss vss kearam_clamp
xcw1     wwl1      vss vss kearam_clamp
xcr2     rwl2      vss vss kearam_clamp
xcw2     wwl2      vss vss kearam_clamp
xcr3     rwl3      vss vss kearam_clamp
xcw3     wwl3      vss vss kearam_clamp
xcr4     rwl4      vss vss kearam_clamp
xcw4     wwl4      vss vss kearam_clamp
xcr5     rwl5      vss vss kearam_clamp
xcw5     wwl5      vss vss kearam_clamp
xcr6     rwl6      vss vss kearam_clamp
xcw6     wwl6      vss vss kearam_clamp
xcr7     rwl7      vss vss kearam_clamp
xcw7     wwl7      vss vss kearam_clamp
xcr8     rwl8      vss vss kearam_clamp
xcw8     wwl8      vss vss kearam_clamp
xcr9     rwl9      vss vss kearam_clamp
xcw9     wwl9      vss vss kearam_clamp
xcr10    rwl10     vss vss kearam_clamp
xcw10    wwl10     vss vss kearam_clamp
xcr11    rwl11     vss vss kearam_clamp
xcw11    wwl11     vss vss kearam_clamp
xcr12    rwl12     vss vss kearam_clamp
xcw12    wwl12     vss vss kearam_clamp
xcr13    rwl13     vss vss kearam_clamp
xcw13    wwl13     vss vss kearam_clamp
xcr14    rwl14     vss vss kearam_clamp
xcw14    wwl14     vss vss kearam_clamp
xcr15    rwl15     vss vss kearam_clamp
xcw15    wwl15     vss vss kearam_clamp
xcrwlr   rwlr      vss vss kearam_clamp
xcpren   pre_n     vss vss kearam_clamp
xcwde    wde       vss vss kearam_clamp

* ------------------------------------------------------------------------------
* Drawn core: column 15, its periphery and the replica column
* ------------------------------------------------------------------------------
xcore   rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+       wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+       din_q15 wde pre_n sae out1_n15 out0_n15 rbl15 wbl15 rwlr rblt ref vdda vdd vddp vss kearam_core

* ------------------------------------------------------------------------------
* Critical array and the write side of columns 0 to 14
* ------------------------------------------------------------------------------
xarr    rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+       wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+       rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14
+       wbl0 wbl1 wbl2 wbl3 wbl4 wbl5 wbl6 wbl7 wbl8 wbl9 wbl10 wbl11 wbl12 wbl13 wbl14
+       vdda vss kearam_array_critical_outer
xpre0    rbl0   pre_n vdd kearam_precharge
xpre1    rbl1   pre_n vdd kearam_precharge
xpre2    rbl2   pre_n vdd kearam_precharge
xpre3    rbl3   pre_n vdd kearam_precharge
xpre4    rbl4   pre_n vdd kearam_precharge
xpre5    rbl5   pre_n vdd kearam_precharge
xpre6    rbl6   pre_n vdd kearam_precharge
xpre7    rbl7   pre_n vdd kearam_precharge
xpre8    rbl8   pre_n vdd kearam_precharge
xpre9    rbl9   pre_n vdd kearam_precharge
xpre10   rbl10  pre_n vdd kearam_precharge
xpre11   rbl11  pre_n vdd kearam_precharge
xpre12   rbl12  pre_n vdd kearam_precharge
xpre13   rbl13  pre_n vdd kearam_precharge
xpre14   rbl14  pre_n vdd kearam_precharge
xwd0     din_q0   wde wbl0   vddp vdd vss kearam_write_driver
xwd1     din_q1   wde wbl1   vddp vdd vss kearam_write_driver
xwd2     din_q2   wde wbl2   vddp vdd vss kearam_write_driver
xwd3     din_q3   wde wbl3   vddp vdd vss kearam_write_driver
xwd4     din_q4   wde wbl4   vddp vdd vss kearam_write_driver
xwd5     din_q5   wde wbl5   vddp vdd vss kearam_write_driver
xwd6     din_q6   wde wbl6   vddp vdd vss kearam_write_driver
xwd7     din_q7   wde wbl7   vddp vdd vss kearam_write_driver
xwd8     din_q8   wde wbl8   vddp vdd vss kearam_write_driver
xwd9     din_q9   wde wbl9   vddp vdd vss kearam_write_driver
xwd10    din_q10  wde wbl10  vddp vdd vss kearam_write_driver
xwd11    din_q11  wde wbl11  vddp vdd vss kearam_write_driver
xwd12    din_q12  wde wbl12  vddp vdd vss kearam_write_driver
xwd13    din_q13  wde wbl13  vddp vdd vss kearam_write_driver
xwd14    din_q14  wde wbl14  vddp vdd vss kearam_write_driver
cwdin0    din_q0   vss  10.2f
cwdin1    din_q1   vss  10.2f
cwdin2    din_q2   vss  10.2f
cwdin3    din_q3   vss  10.2f
cwdin4    din_q4   vss  10.2f
cwdin5    din_q5   vss  10.2f
cwdin6    din_q6   vss  10.2f
cwdin7    din_q7   vss  10.2f
cwdin8    din_q8   vss  10.2f
cwdin9    din_q9   vss  10.2f
cwdin10   din_q10  vss  10.2f
cwdin11   din_q11  vss  10.2f
cwdin12   din_q12  vss  10.2f
cwdin13   din_q13  vss  10.2f
cwdin14   din_q14  vss  10.2f
cwdin15   din_q15  vss  10.2f
cwsae    sae       vss  20.4f
cwpren   pre_n     vss  20.4f
cwwde    wde       vss  20.4f
cwref    ref       vss  20.4f

* ------------------------------------------------------------------------------
* Controller outputs through kit buffers: write 0xffff, then 0x0000
* ------------------------------------------------------------------------------
vone_s   one_s   0 {vdd}
vzero_s  zero_s  0 0
vdin_s   din_s   0 pwl(0 0 1.900n 0 2.000n {vdd} 11.900n {vdd} 12.000n 0)
vwr_s    wr_s    0 pwl(0 0 2.000n 0 2.100n {vdd} 7.000n {vdd} 7.100n 0
+                      12.000n 0 12.100n {vdd} 17.000n {vdd} 17.100n 0)
xba0     addr_q0 one_s   vbench vss sg13g2_buf_2
xba1     addr_q1 one_s   vbench vss sg13g2_buf_2
xba2     addr_q2 one_s   vbench vss sg13g2_buf_2
xba3     addr_q3 one_s   vbench vss sg13g2_buf_2
xbrd     rd_en   zero_s  vbench vss sg13g2_buf_2
xbwr     wr_en   wr_s    vbench vss sg13g2_buf_2
xbdin0   din_q0   din_s   vbench vss sg13g2_buf_2
xbdin1   din_q1   din_s   vbench vss sg13g2_buf_2
xbdin2   din_q2   din_s   vbench vss sg13g2_buf_2
xbdin3   din_q3   din_s   vbench vss sg13g2_buf_2
xbdin4   din_q4   din_s   vbench vss sg13g2_buf_2
xbdin5   din_q5   din_s   vbench vss sg13g2_buf_2
xbdin6   din_q6   din_s   vbench vss sg13g2_buf_2
xbdin7   din_q7   din_s   vbench vss sg13g2_buf_2
xbdin8   din_q8   din_s   vbench vss sg13g2_buf_2
xbdin9   din_q9   din_s   vbench vss sg13g2_buf_2
xbdin10  din_q10  din_s   vbench vss sg13g2_buf_2
xbdin11  din_q11  din_s   vbench vss sg13g2_buf_2
xbdin12  din_q12  din_s   vbench vss sg13g2_buf_2
xbdin13  din_q13  din_s   vbench vss sg13g2_buf_2
xbdin14  din_q14  din_s   vbench vss sg13g2_buf_2
xbdin15  din_q15  din_s   vbench vss sg13g2_buf_2

* ------------------------------------------------------------------------------
* Stored values: every cell at 0
* ------------------------------------------------------------------------------
.ic v(xcore.xr0_q)=0 v(xcore.xr0_qb1)={vdd} v(xcore.xr0_qb2)={vdd} v(xcore.xr0_a)=0 v(xcore.xr0_b)=0
.ic v(xcore.xr1_q)=0 v(xcore.xr1_qb1)={vdd} v(xcore.xr1_qb2)={vdd} v(xcore.xr1_a)=0 v(xcore.xr1_b)=0
.ic v(xcore.xr2_q)=0 v(xcore.xr2_qb1)={vdd} v(xcore.xr2_qb2)={vdd} v(xcore.xr2_a)=0 v(xcore.xr2_b)=0
.ic v(xcore.xr3_q)=0 v(xcore.xr3_qb1)={vdd} v(xcore.xr3_qb2)={vdd} v(xcore.xr3_a)=0 v(xcore.xr3_b)=0
.ic v(xcore.xr4_q)=0 v(xcore.xr4_qb1)={vdd} v(xcore.xr4_qb2)={vdd} v(xcore.xr4_a)=0 v(xcore.xr4_b)=0
.ic v(xcore.xr5_q)=0 v(xcore.xr5_qb1)={vdd} v(xcore.xr5_qb2)={vdd} v(xcore.xr5_a)=0 v(xcore.xr5_b)=0
.ic v(xcore.xr6_q)=0 v(xcore.xr6_qb1)={vdd} v(xcore.xr6_qb2)={vdd} v(xcore.xr6_a)=0 v(xcore.xr6_b)=0
.ic v(xcore.xr7_q)=0 v(xcore.xr7_qb1)={vdd} v(xcore.xr7_qb2)={vdd} v(xcore.xr7_a)=0 v(xcore.xr7_b)=0
.ic v(xcore.xr8_q)=0 v(xcore.xr8_qb1)={vdd} v(xcore.xr8_qb2)={vdd} v(xcore.xr8_a)=0 v(xcore.xr8_b)=0
.ic v(xcore.xr9_q)=0 v(xcore.xr9_qb1)={vdd} v(xcore.xr9_qb2)={vdd} v(xcore.xr9_a)=0 v(xcore.xr9_b)=0
.ic v(xcore.xr10_q)=0 v(xcore.xr10_qb1)={vdd} v(xcore.xr10_qb2)={vdd} v(xcore.xr10_a)=0 v(xcore.xr10_b)=0
.ic v(xcore.xr11_q)=0 v(xcore.xr11_qb1)={vdd} v(xcore.xr11_qb2)={vdd} v(xcore.xr11_a)=0 v(xcore.xr11_b)=0
.ic v(xcore.xr12_q)=0 v(xcore.xr12_qb1)={vdd} v(xcore.xr12_qb2)={vdd} v(xcore.xr12_a)=0 v(xcore.xr12_b)=0
.ic v(xcore.xr13_q)=0 v(xcore.xr13_qb1)={vdd} v(xcore.xr13_qb2)={vdd} v(xcore.xr13_a)=0 v(xcore.xr13_b)=0
.ic v(xcore.xr14_q)=0 v(xcore.xr14_qb1)={vdd} v(xcore.xr14_qb2)={vdd} v(xcore.xr14_a)=0 v(xcore.xr14_b)=0
.ic v(xcore.xr15_q)=0 v(xcore.xr15_qb1)={vdd} v(xcore.xr15_qb2)={vdd} v(xcore.xr15_a)=0 v(xcore.xr15_b)=0
.ic v(xarr.xr15c0.q)=0 v(xarr.xr15c0.qb1)={vdd} v(xarr.xr15c0.qb2)={vdd} v(xarr.xr15c0.a)=0 v(xarr.xr15c0.b)=0
.ic v(xarr.xr15c1.q)=0 v(xarr.xr15c1.qb1)={vdd} v(xarr.xr15c1.qb2)={vdd} v(xarr.xr15c1.a)=0 v(xarr.xr15c1.b)=0
.ic v(xarr.xr15c2.q)=0 v(xarr.xr15c2.qb1)={vdd} v(xarr.xr15c2.qb2)={vdd} v(xarr.xr15c2.a)=0 v(xarr.xr15c2.b)=0
.ic v(xarr.xr15c3.q)=0 v(xarr.xr15c3.qb1)={vdd} v(xarr.xr15c3.qb2)={vdd} v(xarr.xr15c3.a)=0 v(xarr.xr15c3.b)=0
.ic v(xarr.xr15c4.q)=0 v(xarr.xr15c4.qb1)={vdd} v(xarr.xr15c4.qb2)={vdd} v(xarr.xr15c4.a)=0 v(xarr.xr15c4.b)=0
.ic v(xarr.xr15c5.q)=0 v(xarr.xr15c5.qb1)={vdd} v(xarr.xr15c5.qb2)={vdd} v(xarr.xr15c5.a)=0 v(xarr.xr15c5.b)=0
.ic v(xarr.xr15c6.q)=0 v(xarr.xr15c6.qb1)={vdd} v(xarr.xr15c6.qb2)={vdd} v(xarr.xr15c6.a)=0 v(xarr.xr15c6.b)=0
.ic v(xarr.xr15c7.q)=0 v(xarr.xr15c7.qb1)={vdd} v(xarr.xr15c7.qb2)={vdd} v(xarr.xr15c7.a)=0 v(xarr.xr15c7.b)=0
.ic v(xarr.xr15c8.q)=0 v(xarr.xr15c8.qb1)={vdd} v(xarr.xr15c8.qb2)={vdd} v(xarr.xr15c8.a)=0 v(xarr.xr15c8.b)=0
.ic v(xarr.xr15c9.q)=0 v(xarr.xr15c9.qb1)={vdd} v(xarr.xr15c9.qb2)={vdd} v(xarr.xr15c9.a)=0 v(xarr.xr15c9.b)=0
.ic v(xarr.xr15c10.q)=0 v(xarr.xr15c10.qb1)={vdd} v(xarr.xr15c10.qb2)={vdd} v(xarr.xr15c10.a)=0 v(xarr.xr15c10.b)=0
.ic v(xarr.xr15c11.q)=0 v(xarr.xr15c11.qb1)={vdd} v(xarr.xr15c11.qb2)={vdd} v(xarr.xr15c11.a)=0 v(xarr.xr15c11.b)=0
.ic v(xarr.xr15c12.q)=0 v(xarr.xr15c12.qb1)={vdd} v(xarr.xr15c12.qb2)={vdd} v(xarr.xr15c12.a)=0 v(xarr.xr15c12.b)=0
.ic v(xarr.xr15c13.q)=0 v(xarr.xr15c13.qb1)={vdd} v(xarr.xr15c13.qb2)={vdd} v(xarr.xr15c13.a)=0 v(xarr.xr15c13.b)=0
.ic v(xarr.xr15c14.q)=0 v(xarr.xr15c14.qb1)={vdd} v(xarr.xr15c14.qb2)={vdd} v(xarr.xr15c14.a)=0 v(xarr.xr15c14.b)=0

* ------------------------------------------------------------------------------
* Write times of cell (15, 15)
* ------------------------------------------------------------------------------
.meas tran enable1  when v(wr_en)={vdd/2}            rise=1
.meas tran enable0  when v(wr_en)={vdd/2}            rise=2
.meas tran set1     when v(xcore.xr15_q)={0.9*vdd}   rise=1
.meas tran set0     when v(xcore.xr15_q)={0.1*vdd}   fall=1 td=10n
.meas tran held1    find v(xcore.xr15_q) at=11.5n
.meas tran held0    find v(xcore.xr15_q) at=16.5n
.meas tran t_write1_ns param='1e9*(set1 - enable1)'
.meas tran t_write0_ns param='1e9*(set0 - enable0)'
.meas tran t_write_ns  param='max(t_write1_ns, t_write0_ns)'
.meas tran write_errors param='(held1 < 0.9*vdd) + (held0 > 0.1*vdd)'

* A 1 TOhm shunt on every node, as in the access bench, for the operating
* point with every cell set at -40 C (doc/notes/cold_operating_point.rst).
.option rshunt=1e12

.save v(wr_en) v(xcore.xr15_q)
.tran 0.2n 17n 0 0.1n
.end
