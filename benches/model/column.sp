kearam model column bench: read enable to dout through the replica timing
* ==============================================================================
* column.sp
* Wordline, replica and sense stages of a read
* ==============================================================================
* The macro from the read enable on: row decoder, replica row drivers,
* bitline control, the drawn core's extraction (column 15, its periphery and
* the replica column), 15 schematic columns with their output latches, and
* the headed rails with their headers on. rd_en comes from the controller's
* own read enable cells (its flop, set at a clock edge and cleared when
* rdone rises, through the same NOR2B), the address from kit buffers. Seven
* gate stages of the enable delay lie between rd_en and rd_en_d, where the
* figures start. Each dout carries one kit buffer input and 10 fF, as in the
* access bench.
*
* Row 15 holds 1 and row 14 holds 0 in every column, and rows 0 to 13 hold
* 0 (lumped hold loads in columns 0 to 14), the worst read-1 leakage. After
* the reset clears dout, row 15 is read (every bit rises) and then row 14
* (every bit falls).

.include ip/levels/kearam_row_decoder.sp
.include ip/levels/kearam_replica_drive.sp
.include ip/levels/kearam_column_headed.sp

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
+       vss wde pre_n sae out1_n15 out0_n15 rbl15 wbl15 rwlr rblt ref vdda vdd vddp vss kearam_core
xlat15  out1_n15 out0_n15 rst_n vss dout15 vdd vss kearam_out_latch

* ------------------------------------------------------------------------------
* Columns 0 to 14, write data held at 0
* ------------------------------------------------------------------------------
xcol0   vss wde pre_n sae rst_n vss rbl0  wbl0  ref dout0  vddp vdd vss kearam_column_headed
xcol1   vss wde pre_n sae rst_n vss rbl1  wbl1  ref dout1  vddp vdd vss kearam_column_headed
xcol2   vss wde pre_n sae rst_n vss rbl2  wbl2  ref dout2  vddp vdd vss kearam_column_headed
xcol3   vss wde pre_n sae rst_n vss rbl3  wbl3  ref dout3  vddp vdd vss kearam_column_headed
xcol4   vss wde pre_n sae rst_n vss rbl4  wbl4  ref dout4  vddp vdd vss kearam_column_headed
xcol5   vss wde pre_n sae rst_n vss rbl5  wbl5  ref dout5  vddp vdd vss kearam_column_headed
xcol6   vss wde pre_n sae rst_n vss rbl6  wbl6  ref dout6  vddp vdd vss kearam_column_headed
xcol7   vss wde pre_n sae rst_n vss rbl7  wbl7  ref dout7  vddp vdd vss kearam_column_headed
xcol8   vss wde pre_n sae rst_n vss rbl8  wbl8  ref dout8  vddp vdd vss kearam_column_headed
xcol9   vss wde pre_n sae rst_n vss rbl9  wbl9  ref dout9  vddp vdd vss kearam_column_headed
xcol10  vss wde pre_n sae rst_n vss rbl10 wbl10 ref dout10 vddp vdd vss kearam_column_headed
xcol11  vss wde pre_n sae rst_n vss rbl11 wbl11 ref dout11 vddp vdd vss kearam_column_headed
xcol12  vss wde pre_n sae rst_n vss rbl12 wbl12 ref dout12 vddp vdd vss kearam_column_headed
xcol13  vss wde pre_n sae rst_n vss rbl13 wbl13 ref dout13 vddp vdd vss kearam_column_headed
xcol14  vss wde pre_n sae rst_n vss rbl14 wbl14 ref dout14 vddp vdd vss kearam_column_headed
cwsae    sae       vss  20.4f
cwpren   pre_n     vss  20.4f
cwwde    wde       vss  20.4f
cwref    ref       vss  20.4f

* ------------------------------------------------------------------------------
* Array beside the core: rows 0 to 13 lumped, rows 14 and 15 as cells
* ------------------------------------------------------------------------------
xbank0    rbl0  wbl0  vdda vss kearam_hold_bank
xbank1    rbl1  wbl1  vdda vss kearam_hold_bank
xbank2    rbl2  wbl2  vdda vss kearam_hold_bank
xbank3    rbl3  wbl3  vdda vss kearam_hold_bank
xbank4    rbl4  wbl4  vdda vss kearam_hold_bank
xbank5    rbl5  wbl5  vdda vss kearam_hold_bank
xbank6    rbl6  wbl6  vdda vss kearam_hold_bank
xbank7    rbl7  wbl7  vdda vss kearam_hold_bank
xbank8    rbl8  wbl8  vdda vss kearam_hold_bank
xbank9    rbl9  wbl9  vdda vss kearam_hold_bank
xbank10   rbl10 wbl10 vdda vss kearam_hold_bank
xbank11   rbl11 wbl11 vdda vss kearam_hold_bank
xbank12   rbl12 wbl12 vdda vss kearam_hold_bank
xbank13   rbl13 wbl13 vdda vss kearam_hold_bank
xbank14   rbl14 wbl14 vdda vss kearam_hold_bank

xr14c0    rbl0  wbl0  rwl14 wwl14 vdda vss kearam_bitcell
xr14c1    rbl1  wbl1  rwl14 wwl14 vdda vss kearam_bitcell
xr14c2    rbl2  wbl2  rwl14 wwl14 vdda vss kearam_bitcell
xr14c3    rbl3  wbl3  rwl14 wwl14 vdda vss kearam_bitcell
xr14c4    rbl4  wbl4  rwl14 wwl14 vdda vss kearam_bitcell
xr14c5    rbl5  wbl5  rwl14 wwl14 vdda vss kearam_bitcell
xr14c6    rbl6  wbl6  rwl14 wwl14 vdda vss kearam_bitcell
xr14c7    rbl7  wbl7  rwl14 wwl14 vdda vss kearam_bitcell
xr14c8    rbl8  wbl8  rwl14 wwl14 vdda vss kearam_bitcell
xr14c9    rbl9  wbl9  rwl14 wwl14 vdda vss kearam_bitcell
xr14c10   rbl10 wbl10 rwl14 wwl14 vdda vss kearam_bitcell
xr14c11   rbl11 wbl11 rwl14 wwl14 vdda vss kearam_bitcell
xr14c12   rbl12 wbl12 rwl14 wwl14 vdda vss kearam_bitcell
xr14c13   rbl13 wbl13 rwl14 wwl14 vdda vss kearam_bitcell
xr14c14   rbl14 wbl14 rwl14 wwl14 vdda vss kearam_bitcell

xr15c0    rbl0  wbl0  rwl15 wwl15 vdda vss kearam_bitcell
xr15c1    rbl1  wbl1  rwl15 wwl15 vdda vss kearam_bitcell
xr15c2    rbl2  wbl2  rwl15 wwl15 vdda vss kearam_bitcell
xr15c3    rbl3  wbl3  rwl15 wwl15 vdda vss kearam_bitcell
xr15c4    rbl4  wbl4  rwl15 wwl15 vdda vss kearam_bitcell
xr15c5    rbl5  wbl5  rwl15 wwl15 vdda vss kearam_bitcell
xr15c6    rbl6  wbl6  rwl15 wwl15 vdda vss kearam_bitcell
xr15c7    rbl7  wbl7  rwl15 wwl15 vdda vss kearam_bitcell
xr15c8    rbl8  wbl8  rwl15 wwl15 vdda vss kearam_bitcell
xr15c9    rbl9  wbl9  rwl15 wwl15 vdda vss kearam_bitcell
xr15c10   rbl10 wbl10 rwl15 wwl15 vdda vss kearam_bitcell
xr15c11   rbl11 wbl11 rwl15 wwl15 vdda vss kearam_bitcell
xr15c12   rbl12 wbl12 rwl15 wwl15 vdda vss kearam_bitcell
xr15c13   rbl13 wbl13 rwl15 wwl15 vdda vss kearam_bitcell
xr15c14   rbl14 wbl14 rwl15 wwl15 vdda vss kearam_bitcell

cwrwl14    rwl14   vss  19.2f
cwwwl14    wwl14   vss  19.2f
cwrwl15    rwl15   vss  19.2f
cwwwl15    wwl15   vss  19.2f
cwrbl0     rbl0    vss  9.6f
cwwbl0     wbl0    vss  9.6f
cwrbl1     rbl1    vss  9.6f
cwwbl1     wbl1    vss  9.6f
cwrbl2     rbl2    vss  9.6f
cwwbl2     wbl2    vss  9.6f
cwrbl3     rbl3    vss  9.6f
cwwbl3     wbl3    vss  9.6f
cwrbl4     rbl4    vss  9.6f
cwwbl4     wbl4    vss  9.6f
cwrbl5     rbl5    vss  9.6f
cwwbl5     wbl5    vss  9.6f
cwrbl6     rbl6    vss  9.6f
cwwbl6     wbl6    vss  9.6f
cwrbl7     rbl7    vss  9.6f
cwwbl7     wbl7    vss  9.6f
cwrbl8     rbl8    vss  9.6f
cwwbl8     wbl8    vss  9.6f
cwrbl9     rbl9    vss  9.6f
cwwbl9     wbl9    vss  9.6f
cwrbl10    rbl10   vss  9.6f
cwwbl10    wbl10   vss  9.6f
cwrbl11    rbl11   vss  9.6f
cwwbl11    wbl11   vss  9.6f
cwrbl12    rbl12   vss  9.6f
cwwbl12    wbl12   vss  9.6f
cwrbl13    rbl13   vss  9.6f
cwwbl13    wbl13   vss  9.6f
cwrbl14    rbl14   vss  9.6f
cwwbl14    wbl14   vss  9.6f

* ------------------------------------------------------------------------------
* Output loads: one kit buffer input and 10 fF each
* ------------------------------------------------------------------------------
xld0    ldq0   dout0  vbench vss sg13g2_buf_1
cwdout0   dout0  vss 10f
xld1    ldq1   dout1  vbench vss sg13g2_buf_1
cwdout1   dout1  vss 10f
xld2    ldq2   dout2  vbench vss sg13g2_buf_1
cwdout2   dout2  vss 10f
xld3    ldq3   dout3  vbench vss sg13g2_buf_1
cwdout3   dout3  vss 10f
xld4    ldq4   dout4  vbench vss sg13g2_buf_1
cwdout4   dout4  vss 10f
xld5    ldq5   dout5  vbench vss sg13g2_buf_1
cwdout5   dout5  vss 10f
xld6    ldq6   dout6  vbench vss sg13g2_buf_1
cwdout6   dout6  vss 10f
xld7    ldq7   dout7  vbench vss sg13g2_buf_1
cwdout7   dout7  vss 10f
xld8    ldq8   dout8  vbench vss sg13g2_buf_1
cwdout8   dout8  vss 10f
xld9    ldq9   dout9  vbench vss sg13g2_buf_1
cwdout9   dout9  vss 10f
xld10   ldq10  dout10 vbench vss sg13g2_buf_1
cwdout10  dout10 vss 10f
xld11   ldq11  dout11 vbench vss sg13g2_buf_1
cwdout11  dout11 vss 10f
xld12   ldq12  dout12 vbench vss sg13g2_buf_1
cwdout12  dout12 vss 10f
xld13   ldq13  dout13 vbench vss sg13g2_buf_1
cwdout13  dout13 vss 10f
xld14   ldq14  dout14 vbench vss sg13g2_buf_1
cwdout14  dout14 vss 10f
xld15   ldq15  dout15 vbench vss sg13g2_buf_1
cwdout15  dout15 vss 10f

* ------------------------------------------------------------------------------
* Read enable: the controller's flop on its headed rail, cleared by rdone
* ------------------------------------------------------------------------------
xhch0   vddch  vss vdd kearam_header
xhch1   vddch  vss vdd kearam_header
xhch2   vddch  vss vdd kearam_header
xrdclr  rd_clear_n rdone rst_n vddch vss sg13g2_nor2b_1
xrdff   rd_en clk read rd_clear_n vddch vss sg13g2_dfrbpq_1

* ------------------------------------------------------------------------------
* Bench inputs through kit buffers: read row 15, then row 14
* ------------------------------------------------------------------------------
vrst_s   rst_s   0 pwl(0 0 1.000n 0 1.100n {vdd})
vone_s   one_s   0 {vdd}
vzero_s  zero_s  0 0
vrow_s   row_s   0 pwl(0 {vdd} 9.500n {vdd} 9.600n 0)
vclk_s   clk_s   0 pulse(0 {vdd} 1.950n 0.1n 0.1n 4.900n 10.0n 2)
xbrst    rst_n   rst_s   vbench vss sg13g2_buf_2
xbclk    clk     clk_s   vbench vss sg13g2_buf_2
xbread   read    one_s   vbench vss sg13g2_buf_2
xba0     addr_q0 row_s   vbench vss sg13g2_buf_2
xba1     addr_q1 one_s   vbench vss sg13g2_buf_2
xba2     addr_q2 one_s   vbench vss sg13g2_buf_2
xba3     addr_q3 one_s   vbench vss sg13g2_buf_2
xbwr     wr_en   zero_s  vbench vss sg13g2_buf_2

* ------------------------------------------------------------------------------
* Stored values: row 15 at 1, every other row at 0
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
.ic v(xcore.xr15_q)={vdd} v(xcore.xr15_qb1)=0 v(xcore.xr15_qb2)=0 v(xcore.xr15_a)={vdd} v(xcore.xr15_b)={vdd}
.ic v(xr14c0.q)=0 v(xr14c0.qb1)={vdd} v(xr14c0.qb2)={vdd} v(xr14c0.a)=0 v(xr14c0.b)=0
.ic v(xr14c1.q)=0 v(xr14c1.qb1)={vdd} v(xr14c1.qb2)={vdd} v(xr14c1.a)=0 v(xr14c1.b)=0
.ic v(xr14c2.q)=0 v(xr14c2.qb1)={vdd} v(xr14c2.qb2)={vdd} v(xr14c2.a)=0 v(xr14c2.b)=0
.ic v(xr14c3.q)=0 v(xr14c3.qb1)={vdd} v(xr14c3.qb2)={vdd} v(xr14c3.a)=0 v(xr14c3.b)=0
.ic v(xr14c4.q)=0 v(xr14c4.qb1)={vdd} v(xr14c4.qb2)={vdd} v(xr14c4.a)=0 v(xr14c4.b)=0
.ic v(xr14c5.q)=0 v(xr14c5.qb1)={vdd} v(xr14c5.qb2)={vdd} v(xr14c5.a)=0 v(xr14c5.b)=0
.ic v(xr14c6.q)=0 v(xr14c6.qb1)={vdd} v(xr14c6.qb2)={vdd} v(xr14c6.a)=0 v(xr14c6.b)=0
.ic v(xr14c7.q)=0 v(xr14c7.qb1)={vdd} v(xr14c7.qb2)={vdd} v(xr14c7.a)=0 v(xr14c7.b)=0
.ic v(xr14c8.q)=0 v(xr14c8.qb1)={vdd} v(xr14c8.qb2)={vdd} v(xr14c8.a)=0 v(xr14c8.b)=0
.ic v(xr14c9.q)=0 v(xr14c9.qb1)={vdd} v(xr14c9.qb2)={vdd} v(xr14c9.a)=0 v(xr14c9.b)=0
.ic v(xr14c10.q)=0 v(xr14c10.qb1)={vdd} v(xr14c10.qb2)={vdd} v(xr14c10.a)=0 v(xr14c10.b)=0
.ic v(xr14c11.q)=0 v(xr14c11.qb1)={vdd} v(xr14c11.qb2)={vdd} v(xr14c11.a)=0 v(xr14c11.b)=0
.ic v(xr14c12.q)=0 v(xr14c12.qb1)={vdd} v(xr14c12.qb2)={vdd} v(xr14c12.a)=0 v(xr14c12.b)=0
.ic v(xr14c13.q)=0 v(xr14c13.qb1)={vdd} v(xr14c13.qb2)={vdd} v(xr14c13.a)=0 v(xr14c13.b)=0
.ic v(xr14c14.q)=0 v(xr14c14.qb1)={vdd} v(xr14c14.qb2)={vdd} v(xr14c14.a)=0 v(xr14c14.b)=0
.ic v(xr15c0.q)={vdd} v(xr15c0.qb1)=0 v(xr15c0.qb2)=0 v(xr15c0.a)={vdd} v(xr15c0.b)={vdd}
.ic v(xr15c1.q)={vdd} v(xr15c1.qb1)=0 v(xr15c1.qb2)=0 v(xr15c1.a)={vdd} v(xr15c1.b)={vdd}
.ic v(xr15c2.q)={vdd} v(xr15c2.qb1)=0 v(xr15c2.qb2)=0 v(xr15c2.a)={vdd} v(xr15c2.b)={vdd}
.ic v(xr15c3.q)={vdd} v(xr15c3.qb1)=0 v(xr15c3.qb2)=0 v(xr15c3.a)={vdd} v(xr15c3.b)={vdd}
.ic v(xr15c4.q)={vdd} v(xr15c4.qb1)=0 v(xr15c4.qb2)=0 v(xr15c4.a)={vdd} v(xr15c4.b)={vdd}
.ic v(xr15c5.q)={vdd} v(xr15c5.qb1)=0 v(xr15c5.qb2)=0 v(xr15c5.a)={vdd} v(xr15c5.b)={vdd}
.ic v(xr15c6.q)={vdd} v(xr15c6.qb1)=0 v(xr15c6.qb2)=0 v(xr15c6.a)={vdd} v(xr15c6.b)={vdd}
.ic v(xr15c7.q)={vdd} v(xr15c7.qb1)=0 v(xr15c7.qb2)=0 v(xr15c7.a)={vdd} v(xr15c7.b)={vdd}
.ic v(xr15c8.q)={vdd} v(xr15c8.qb1)=0 v(xr15c8.qb2)=0 v(xr15c8.a)={vdd} v(xr15c8.b)={vdd}
.ic v(xr15c9.q)={vdd} v(xr15c9.qb1)=0 v(xr15c9.qb2)=0 v(xr15c9.a)={vdd} v(xr15c9.b)={vdd}
.ic v(xr15c10.q)={vdd} v(xr15c10.qb1)=0 v(xr15c10.qb2)=0 v(xr15c10.a)={vdd} v(xr15c10.b)={vdd}
.ic v(xr15c11.q)={vdd} v(xr15c11.qb1)=0 v(xr15c11.qb2)=0 v(xr15c11.a)={vdd} v(xr15c11.b)={vdd}
.ic v(xr15c12.q)={vdd} v(xr15c12.qb1)=0 v(xr15c12.qb2)=0 v(xr15c12.a)={vdd} v(xr15c12.b)={vdd}
.ic v(xr15c13.q)={vdd} v(xr15c13.qb1)=0 v(xr15c13.qb2)=0 v(xr15c13.a)={vdd} v(xr15c13.b)={vdd}
.ic v(xr15c14.q)={vdd} v(xr15c14.qb1)=0 v(xr15c14.qb2)=0 v(xr15c14.a)={vdd} v(xr15c14.b)={vdd}

* ------------------------------------------------------------------------------
* Stage delays of both reads
* ------------------------------------------------------------------------------
.meas tran enable1  when v(rd_en_d)={vdd/2} rise=1
.meas tran replica1 when v(rwlr)={vdd/2}    rise=1
.meas tran done1    when v(rdone)={vdd/2}   rise=1
.meas tran sense1   when v(sae)={vdd/2}     rise=1
.meas tran enable2  when v(rd_en_d)={vdd/2} rise=2
.meas tran replica2 when v(rwlr)={vdd/2}    rise=2
.meas tran done2    when v(rdone)={vdd/2}   rise=2
.meas tran sense2   when v(sae)={vdd/2}     rise=2

* ------------------------------------------------------------------------------
* Outputs: every bit rises in read 1 and falls in read 2
* ------------------------------------------------------------------------------
.meas tran rise0   when v(dout0)={vdd/2} rise=1
.meas tran rise1   when v(dout1)={vdd/2} rise=1
.meas tran rise2   when v(dout2)={vdd/2} rise=1
.meas tran rise3   when v(dout3)={vdd/2} rise=1
.meas tran rise4   when v(dout4)={vdd/2} rise=1
.meas tran rise5   when v(dout5)={vdd/2} rise=1
.meas tran rise6   when v(dout6)={vdd/2} rise=1
.meas tran rise7   when v(dout7)={vdd/2} rise=1
.meas tran rise8   when v(dout8)={vdd/2} rise=1
.meas tran rise9   when v(dout9)={vdd/2} rise=1
.meas tran rise10  when v(dout10)={vdd/2} rise=1
.meas tran rise11  when v(dout11)={vdd/2} rise=1
.meas tran rise12  when v(dout12)={vdd/2} rise=1
.meas tran rise13  when v(dout13)={vdd/2} rise=1
.meas tran rise14  when v(dout14)={vdd/2} rise=1
.meas tran rise15  when v(dout15)={vdd/2} rise=1
.meas tran fall0   when v(dout0)={vdd/2} fall=1 td=10n
.meas tran fall1   when v(dout1)={vdd/2} fall=1 td=10n
.meas tran fall2   when v(dout2)={vdd/2} fall=1 td=10n
.meas tran fall3   when v(dout3)={vdd/2} fall=1 td=10n
.meas tran fall4   when v(dout4)={vdd/2} fall=1 td=10n
.meas tran fall5   when v(dout5)={vdd/2} fall=1 td=10n
.meas tran fall6   when v(dout6)={vdd/2} fall=1 td=10n
.meas tran fall7   when v(dout7)={vdd/2} fall=1 td=10n
.meas tran fall8   when v(dout8)={vdd/2} fall=1 td=10n
.meas tran fall9   when v(dout9)={vdd/2} fall=1 td=10n
.meas tran fall10  when v(dout10)={vdd/2} fall=1 td=10n
.meas tran fall11  when v(dout11)={vdd/2} fall=1 td=10n
.meas tran fall12  when v(dout12)={vdd/2} fall=1 td=10n
.meas tran fall13  when v(dout13)={vdd/2} fall=1 td=10n
.meas tran fall14  when v(dout14)={vdd/2} fall=1 td=10n
.meas tran fall15  when v(dout15)={vdd/2} fall=1 td=10n
.meas tran last_rise param='max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(rise0,rise1),rise2),rise3),rise4),rise5),rise6),rise7),rise8),rise9),rise10),rise11),rise12),rise13),rise14),rise15)'
.meas tran last_fall param='max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(fall0,fall1),fall2),fall3),fall4),fall5),fall6),fall7),fall8),fall9),fall10),fall11),fall12),fall13),fall14),fall15)'
.meas tran one0    find v(dout0) at=9.5n
.meas tran one1    find v(dout1) at=9.5n
.meas tran one2    find v(dout2) at=9.5n
.meas tran one3    find v(dout3) at=9.5n
.meas tran one4    find v(dout4) at=9.5n
.meas tran one5    find v(dout5) at=9.5n
.meas tran one6    find v(dout6) at=9.5n
.meas tran one7    find v(dout7) at=9.5n
.meas tran one8    find v(dout8) at=9.5n
.meas tran one9    find v(dout9) at=9.5n
.meas tran one10   find v(dout10) at=9.5n
.meas tran one11   find v(dout11) at=9.5n
.meas tran one12   find v(dout12) at=9.5n
.meas tran one13   find v(dout13) at=9.5n
.meas tran one14   find v(dout14) at=9.5n
.meas tran one15   find v(dout15) at=9.5n
.meas tran zero0   find v(dout0) at=16.5n
.meas tran zero1   find v(dout1) at=16.5n
.meas tran zero2   find v(dout2) at=16.5n
.meas tran zero3   find v(dout3) at=16.5n
.meas tran zero4   find v(dout4) at=16.5n
.meas tran zero5   find v(dout5) at=16.5n
.meas tran zero6   find v(dout6) at=16.5n
.meas tran zero7   find v(dout7) at=16.5n
.meas tran zero8   find v(dout8) at=16.5n
.meas tran zero9   find v(dout9) at=16.5n
.meas tran zero10  find v(dout10) at=16.5n
.meas tran zero11  find v(dout11) at=16.5n
.meas tran zero12  find v(dout12) at=16.5n
.meas tran zero13  find v(dout13) at=16.5n
.meas tran zero14  find v(dout14) at=16.5n
.meas tran zero15  find v(dout15) at=16.5n
.meas tran dout_errors param='(one0 < vdd/2) + (one1 < vdd/2) + (one2 < vdd/2) + (one3 < vdd/2)
+ + (one4 < vdd/2) + (one5 < vdd/2) + (one6 < vdd/2) + (one7 < vdd/2)
+ + (one8 < vdd/2) + (one9 < vdd/2) + (one10 < vdd/2) + (one11 < vdd/2)
+ + (one12 < vdd/2) + (one13 < vdd/2) + (one14 < vdd/2) + (one15 < vdd/2)
+ + (zero0 > vdd/2) + (zero1 > vdd/2) + (zero2 > vdd/2) + (zero3 > vdd/2)
+ + (zero4 > vdd/2) + (zero5 > vdd/2) + (zero6 > vdd/2) + (zero7 > vdd/2)
+ + (zero8 > vdd/2) + (zero9 > vdd/2) + (zero10 > vdd/2) + (zero11 > vdd/2)
+ + (zero12 > vdd/2) + (zero13 > vdd/2) + (zero14 > vdd/2) + (zero15 > vdd/2)'

* ------------------------------------------------------------------------------
* Figures, the worse read of each stage
* ------------------------------------------------------------------------------
.meas tran t_wordline_ns param='1e9*max(replica1 - enable1, replica2 - enable2)'
.meas tran t_bitline_ns  param='1e9*max(done1 - replica1, done2 - replica2)'
.meas tran t_replica_ns  param='1e9*max(sense1 - done1, sense2 - done2)'
.meas tran t_sense1_ns   param='1e9*(last_rise - sense1)'
.meas tran t_sense0_ns   param='1e9*(last_fall - sense2)'

* A 1 TOhm shunt on every node, as in the access bench, for the operating
* point with every cell set at -40 C (doc/notes/cold_operating_point.rst).
.option rshunt=1e12

.save v(rd_en_d) v(rwlr) v(rdone) v(sae)
+     v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
+     v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
.tran 0.2n 17n 0 0.1n
.end
