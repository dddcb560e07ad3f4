kearam model decode bench: clock pin to row select and read enable
* ==============================================================================
* decode.sp
* Controller and row decoder from the clock pin
* ==============================================================================
* The controller as kit cells, the standby control and the headers, the row
* decoder with its enable delays, the replica row drivers, the bitline
* control and the clamps, wired as in the macro, with every pin through a kit
* buffer. Word 15 is read at the first edge after the reset, which cleared
* the address register, so every address bit changes. rdone, which the
* replica column raises in the macro, is held low: the run ends before the
* replica would fire. The wordlines carry only their clamps, since no figure
* here lies past the row NAND3 inputs.

.include ip/levels/kearam_row_decoder.sp
.include ip/levels/kearam_replica_drive.sp
.include build/ctrl/kearam_ctrl.sp

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
vvdd    vdd    0 {vdd}
vvddc   vddc   0 {vdd}
vvbench vbench 0 {vdd}
vvss    vss    0 0

* ------------------------------------------------------------------------------
* Standby control and headers
* ------------------------------------------------------------------------------
xsby    clk ce rst_n header_off iso iso_n vdd vss kearam_standby_control
xhp0    vddp   header_off vdd kearam_header
xhp1    vddp   header_off vdd kearam_header
xhp2    vddp   header_off vdd kearam_header
xhp3    vddp   header_off vdd kearam_header
xhp4    vddp   header_off vdd kearam_header
xhp5    vddp   header_off vdd kearam_header
xhwl0   vddwl  header_off vdd kearam_header
xhwl1   vddwl  header_off vdd kearam_header
xhch0   vddch  header_off vddc kearam_header
xhch1   vddch  header_off vddc kearam_header
xhch2   vddch  header_off vddc kearam_header

* ------------------------------------------------------------------------------
* Controller
* ------------------------------------------------------------------------------
xctrl   clk rst_n iso_n ce we addr0 addr1 addr2 addr3
+       din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15
+       rdone addr_q0 addr_q1 addr_q2 addr_q3
+       din_q0 din_q1 din_q2 din_q3 din_q4 din_q5 din_q6 din_q7
+       din_q8 din_q9 din_q10 din_q11 din_q12 din_q13 din_q14 din_q15
+       rd_en wr_en vddch vss kearam_ctrl

* ------------------------------------------------------------------------------
* Write rail, row decoder, replica row drivers, bitline control
* ------------------------------------------------------------------------------
xrail   wr_en_d iso vwr vddwl vddp vss kearam_write_rail
xdec    addr_q0 addr_q1 addr_q2 addr_q3 rd_en wr_en
+       rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+       wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+       rd_en_d wr_en_d vddwl vwr vddp vss kearam_row_decoder
* rblt held at vdd, as precharged, so this copy never fires
xrepd   rd_en_d vdd rdone_r sae rwlr rwlt vddwl vddp vss kearam_replica_drive
xblc    rd_en rwlt wr_en wr_en_d pre_n wde vddp vss kearam_bitline_control

* ------------------------------------------------------------------------------
* Clamps, precharge gates and wire estimates
* ------------------------------------------------------------------------------
xcr0     rwl0      iso vss kearam_clamp
xcw0     wwl0      iso vss kearam_clamp
xcr1     rwl1      iso vss kearam_clamp
xcw1     wwl1      iso vss kearam_clamp
xcr2     rwl2      iso vss kearam_clamp
xcw2     wwl2      iso vss kearam_clamp
xcr3     rwl3      iso vss kearam_clamp
xcw3     wwl3      iso vss kearam_clamp
xcr4     rwl4      iso vss kearam_clamp
xcw4     wwl4      iso vss kearam_clamp
xcr5     rwl5      iso vss kearam_clamp
xcw5     wwl5      iso vss kearam_clamp
xcr6     rwl6      iso vss kearam_clamp
xcw6     wwl6      iso vss kearam_clamp
xcr7     rwl7      iso vss kearam_clamp
xcw7     wwl7      iso vss kearam_clamp
xcr8     rwl8      iso vss kearam_clamp
xcw8     wwl8      iso vss kearam_clamp
xcr9     rwl9      iso vss kearam_clamp
xcw9     wwl9      iso vss kearam_clamp
xcr10    rwl10     iso vss kearam_clamp
xcw10    wwl10     iso vss kearam_clamp
xcr11    rwl11     iso vss kearam_clamp
xcw11    wwl11     iso vss kearam_clamp
xcr12    rwl12     iso vss kearam_clamp
xcw12    wwl12     iso vss kearam_clamp
xcr13    rwl13     iso vss kearam_clamp
xcw13    wwl13     iso vss kearam_clamp
xcr14    rwl14     iso vss kearam_clamp
xcw14    wwl14     iso vss kearam_clamp
xcr15    rwl15     iso vss kearam_clamp
xcw15    wwl15     iso vss kearam_clamp
xcrwlr   rwlr      iso vss kearam_clamp
xcpren   pre_n     iso vss kearam_clamp
xcwde    wde       iso vss kearam_clamp
xpre0    vdd pre_n vdd kearam_precharge
xpre1    vdd pre_n vdd kearam_precharge
xpre2    vdd pre_n vdd kearam_precharge
xpre3    vdd pre_n vdd kearam_precharge
xpre4    vdd pre_n vdd kearam_precharge
xpre5    vdd pre_n vdd kearam_precharge
xpre6    vdd pre_n vdd kearam_precharge
xpre7    vdd pre_n vdd kearam_precharge
xpre8    vdd pre_n vdd kearam_precharge
xpre9    vdd pre_n vdd kearam_precharge
xpre10   vdd pre_n vdd kearam_precharge
xpre11   vdd pre_n vdd kearam_precharge
xpre12   vdd pre_n vdd kearam_precharge
xpre13   vdd pre_n vdd kearam_precharge
xpre14   vdd pre_n vdd kearam_precharge
xprc0    vdd pre_n vdd kearam_precharge
xprc1    vdd pre_n vdd kearam_precharge
xprc2    vdd pre_n vdd kearam_precharge
xprc3    vdd pre_n vdd kearam_precharge
xprc4    vdd pre_n vdd kearam_precharge
xprc5    vdd pre_n vdd kearam_precharge
xprc6    vdd pre_n vdd kearam_precharge
xprc7    vdd pre_n vdd kearam_precharge
xprc8    vdd pre_n vdd kearam_precharge
xprc9    vdd pre_n vdd kearam_precharge
xprc10   vdd pre_n vdd kearam_precharge
xprc11   vdd pre_n vdd kearam_precharge
xprc12   vdd pre_n vdd kearam_precharge
xprc13   vdd pre_n vdd kearam_precharge
xprc14   vdd pre_n vdd kearam_precharge
xprc15   vdd pre_n vdd kearam_precharge
xprc16   vdd pre_n vdd kearam_precharge
xprc17   vdd pre_n vdd kearam_precharge
cwsae    sae       vss  20.4f
cwpren   pre_n     vss  20.4f
cwwde    wde       vss  20.4f
cwiso    iso       vss  30.0f

* ------------------------------------------------------------------------------
* Pins through kit buffers
* ------------------------------------------------------------------------------
vclk_s   clk_s   0 pulse(0 {vdd} 4.950n 0.1n 0.1n 4.900n 10.0n 1)
vrst_n_s rst_n_s 0 pwl(0 0 2.000n 0 2.100n {vdd})
vce_s    ce_s    0 {vdd}
vzero_s  zero_s  0 0
vaddr_s  addr_s  0 pwl(0 0 0.500n 0 0.600n {vdd})
xbclk    clk     clk_s   vbench vss sg13g2_buf_2
xbrst_n  rst_n   rst_n_s vbench vss sg13g2_buf_2
xbce     ce      ce_s    vbench vss sg13g2_buf_2
xbwe     we      zero_s  vbench vss sg13g2_buf_2
xbaddr0  addr0   addr_s  vbench vss sg13g2_buf_2
xbaddr1  addr1   addr_s  vbench vss sg13g2_buf_2
xbaddr2  addr2   addr_s  vbench vss sg13g2_buf_2
xbaddr3  addr3   addr_s  vbench vss sg13g2_buf_2
xbdin0   din0    zero_s  vbench vss sg13g2_buf_2
xbdin1   din1    zero_s  vbench vss sg13g2_buf_2
xbdin2   din2    zero_s  vbench vss sg13g2_buf_2
xbdin3   din3    zero_s  vbench vss sg13g2_buf_2
xbdin4   din4    zero_s  vbench vss sg13g2_buf_2
xbdin5   din5    zero_s  vbench vss sg13g2_buf_2
xbdin6   din6    zero_s  vbench vss sg13g2_buf_2
xbdin7   din7    zero_s  vbench vss sg13g2_buf_2
xbdin8   din8    zero_s  vbench vss sg13g2_buf_2
xbdin9   din9    zero_s  vbench vss sg13g2_buf_2
xbdin10  din10   zero_s  vbench vss sg13g2_buf_2
xbdin11  din11   zero_s  vbench vss sg13g2_buf_2
xbdin12  din12   zero_s  vbench vss sg13g2_buf_2
xbdin13  din13   zero_s  vbench vss sg13g2_buf_2
xbdin14  din14   zero_s  vbench vss sg13g2_buf_2
xbdin15  din15   zero_s  vbench vss sg13g2_buf_2
xbrdone  rdone   zero_s  vbench vss sg13g2_buf_2

* ------------------------------------------------------------------------------
* Clock pin to the row select and the read enable
* ------------------------------------------------------------------------------
.meas tran clock       when v(clk)={vdd/2}       rise=1
.meas tran select_low  when v(xdec.pl3)={vdd/2}  rise=1
.meas tran select_high when v(xdec.ph3)={vdd/2}  rise=1
.meas tran enable      when v(rd_en_d)={vdd/2}   rise=1
.meas tran t_address_ns param='1e9*(max(select_low, select_high) - clock)'
.meas tran t_decode_ns  param='1e9*(enable - clock)'

.save v(clk) v(xdec.pl3) v(xdec.ph3) v(rd_en_d)
.tran 0.2n 8n 0 0.1n
.end
