* ==============================================================================
* access.inc
* Six cycles with every dout bit toggling
* ==============================================================================
* Written by scripts/gen_stimulus.py; edit the script, not this file.
* Cycles of 10 ns, first rising edge at 5 ns, run ends at 76 ns.
* 0:I 1:W15 2:R15 3:W15 4:R15 5:W15 6:R15

* ------------------------------------------------------------------------------
* Pin sources, edges of 0.1 ns
* ------------------------------------------------------------------------------
vclk_s clk_s 0 pulse(0 {vdd} 4.950n 0.1n 0.1n 4.900n 10.0n 7)
vrst_n_s rst_n_s 0 pwl(0.000n 0 2.000n 0 2.100n {vdd})
vce_s ce_s 0 pwl(0.000n 0 9.950n 0 10.050n {vdd})
vwe_s we_s 0 pwl(0.000n 0 5.500n 0 5.600n {vdd} 15.500n {vdd} 15.600n 0 25.500n 0 25.600n {vdd} 35.500n {vdd} 35.600n 0 45.500n 0 45.600n {vdd} 55.500n {vdd} 55.600n 0)
vaddr0_s addr0_s 0 pwl(0.000n 0 5.500n 0 5.600n {vdd})
vaddr1_s addr1_s 0 pwl(0.000n 0 5.500n 0 5.600n {vdd})
vaddr2_s addr2_s 0 pwl(0.000n 0 5.500n 0 5.600n {vdd})
vaddr3_s addr3_s 0 pwl(0.000n 0 5.500n 0 5.600n {vdd})
vdin0_s din0_s 0 pwl(0.000n 0 5.500n 0 5.600n {vdd} 15.500n {vdd} 15.600n 0 45.500n 0 45.600n {vdd} 55.500n {vdd} 55.600n 0)
vdin1_s din1_s 0 pwl(0.000n 0 25.500n 0 25.600n {vdd} 35.500n {vdd} 35.600n 0)
vdin2_s din2_s 0 pwl(0.000n 0 5.500n 0 5.600n {vdd} 15.500n {vdd} 15.600n 0 45.500n 0 45.600n {vdd} 55.500n {vdd} 55.600n 0)
vdin3_s din3_s 0 pwl(0.000n 0 25.500n 0 25.600n {vdd} 35.500n {vdd} 35.600n 0)
vdin4_s din4_s 0 pwl(0.000n 0 5.500n 0 5.600n {vdd} 15.500n {vdd} 15.600n 0 45.500n 0 45.600n {vdd} 55.500n {vdd} 55.600n 0)
vdin5_s din5_s 0 pwl(0.000n 0 25.500n 0 25.600n {vdd} 35.500n {vdd} 35.600n 0)
vdin6_s din6_s 0 pwl(0.000n 0 5.500n 0 5.600n {vdd} 15.500n {vdd} 15.600n 0 45.500n 0 45.600n {vdd} 55.500n {vdd} 55.600n 0)
vdin7_s din7_s 0 pwl(0.000n 0 25.500n 0 25.600n {vdd} 35.500n {vdd} 35.600n 0)
vdin8_s din8_s 0 pwl(0.000n 0 5.500n 0 5.600n {vdd} 15.500n {vdd} 15.600n 0 45.500n 0 45.600n {vdd} 55.500n {vdd} 55.600n 0)
vdin9_s din9_s 0 pwl(0.000n 0 25.500n 0 25.600n {vdd} 35.500n {vdd} 35.600n 0)
vdin10_s din10_s 0 pwl(0.000n 0 5.500n 0 5.600n {vdd} 15.500n {vdd} 15.600n 0 45.500n 0 45.600n {vdd} 55.500n {vdd} 55.600n 0)
vdin11_s din11_s 0 pwl(0.000n 0 25.500n 0 25.600n {vdd} 35.500n {vdd} 35.600n 0)
vdin12_s din12_s 0 pwl(0.000n 0 5.500n 0 5.600n {vdd} 15.500n {vdd} 15.600n 0 45.500n 0 45.600n {vdd} 55.500n {vdd} 55.600n 0)
vdin13_s din13_s 0 pwl(0.000n 0 25.500n 0 25.600n {vdd} 35.500n {vdd} 35.600n 0)
vdin14_s din14_s 0 pwl(0.000n 0 5.500n 0 5.600n {vdd} 15.500n {vdd} 15.600n 0 45.500n 0 45.600n {vdd} 55.500n {vdd} 55.600n 0)
vdin15_s din15_s 0 pwl(0.000n 0 25.500n 0 25.600n {vdd} 35.500n {vdd} 35.600n 0)

* ------------------------------------------------------------------------------
* Processor-side buffers
* ------------------------------------------------------------------------------
xbclk      clk      clk_s      vbench vss sg13g2_buf_2
xbrst_n    rst_n    rst_n_s    vbench vss sg13g2_buf_2
xbce       ce       ce_s       vbench vss sg13g2_buf_2
xbwe       we       we_s       vbench vss sg13g2_buf_2
xbaddr0    addr0    addr0_s    vbench vss sg13g2_buf_2
xbaddr1    addr1    addr1_s    vbench vss sg13g2_buf_2
xbaddr2    addr2    addr2_s    vbench vss sg13g2_buf_2
xbaddr3    addr3    addr3_s    vbench vss sg13g2_buf_2
xbdin0     din0     din0_s     vbench vss sg13g2_buf_2
xbdin1     din1     din1_s     vbench vss sg13g2_buf_2
xbdin2     din2     din2_s     vbench vss sg13g2_buf_2
xbdin3     din3     din3_s     vbench vss sg13g2_buf_2
xbdin4     din4     din4_s     vbench vss sg13g2_buf_2
xbdin5     din5     din5_s     vbench vss sg13g2_buf_2
xbdin6     din6     din6_s     vbench vss sg13g2_buf_2
xbdin7     din7     din7_s     vbench vss sg13g2_buf_2
xbdin8     din8     din8_s     vbench vss sg13g2_buf_2
xbdin9     din9     din9_s     vbench vss sg13g2_buf_2
xbdin10    din10    din10_s    vbench vss sg13g2_buf_2
xbdin11    din11    din11_s    vbench vss sg13g2_buf_2
xbdin12    din12    din12_s    vbench vss sg13g2_buf_2
xbdin13    din13    din13_s    vbench vss sg13g2_buf_2
xbdin14    din14    din14_s    vbench vss sg13g2_buf_2
xbdin15    din15    din15_s    vbench vss sg13g2_buf_2

* ------------------------------------------------------------------------------
* Output loads: one kit buffer input and 10 fF each
* ------------------------------------------------------------------------------
xld0    ldq0 dout0 vbench vss sg13g2_buf_1
cwdout0   dout0 vss 10f
xld1    ldq1 dout1 vbench vss sg13g2_buf_1
cwdout1   dout1 vss 10f
xld2    ldq2 dout2 vbench vss sg13g2_buf_1
cwdout2   dout2 vss 10f
xld3    ldq3 dout3 vbench vss sg13g2_buf_1
cwdout3   dout3 vss 10f
xld4    ldq4 dout4 vbench vss sg13g2_buf_1
cwdout4   dout4 vss 10f
xld5    ldq5 dout5 vbench vss sg13g2_buf_1
cwdout5   dout5 vss 10f
xld6    ldq6 dout6 vbench vss sg13g2_buf_1
cwdout6   dout6 vss 10f
xld7    ldq7 dout7 vbench vss sg13g2_buf_1
cwdout7   dout7 vss 10f
xld8    ldq8 dout8 vbench vss sg13g2_buf_1
cwdout8   dout8 vss 10f
xld9    ldq9 dout9 vbench vss sg13g2_buf_1
cwdout9   dout9 vss 10f
xld10   ldq10 dout10 vbench vss sg13g2_buf_1
cwdout10  dout10 vss 10f
xld11   ldq11 dout11 vbench vss sg13g2_buf_1
cwdout11  dout11 vss 10f
xld12   ldq12 dout12 vbench vss sg13g2_buf_1
cwdout12  dout12 vss 10f
xld13   ldq13 dout13 vbench vss sg13g2_buf_1
cwdout13  dout13 vss 10f
xld14   ldq14 dout14 vbench vss sg13g2_buf_1
cwdout14  dout14 vss 10f
xld15   ldq15 dout15 vbench vss sg13g2_buf_1
cwdout15  dout15 vss 10f

* ------------------------------------------------------------------------------
* Access: clk at vdd/2 to the last dout at vdd/2
* ------------------------------------------------------------------------------
.meas tran clk4 when v(clk)={vdd/2} rise=5
.meas tran t4b0 when v(dout0)={vdd/2} td=45.000n cross=1
.meas tran t4b1 when v(dout1)={vdd/2} td=45.000n cross=1
.meas tran t4b2 when v(dout2)={vdd/2} td=45.000n cross=1
.meas tran t4b3 when v(dout3)={vdd/2} td=45.000n cross=1
.meas tran t4b4 when v(dout4)={vdd/2} td=45.000n cross=1
.meas tran t4b5 when v(dout5)={vdd/2} td=45.000n cross=1
.meas tran t4b6 when v(dout6)={vdd/2} td=45.000n cross=1
.meas tran t4b7 when v(dout7)={vdd/2} td=45.000n cross=1
.meas tran t4b8 when v(dout8)={vdd/2} td=45.000n cross=1
.meas tran t4b9 when v(dout9)={vdd/2} td=45.000n cross=1
.meas tran t4b10 when v(dout10)={vdd/2} td=45.000n cross=1
.meas tran t4b11 when v(dout11)={vdd/2} td=45.000n cross=1
.meas tran t4b12 when v(dout12)={vdd/2} td=45.000n cross=1
.meas tran t4b13 when v(dout13)={vdd/2} td=45.000n cross=1
.meas tran t4b14 when v(dout14)={vdd/2} td=45.000n cross=1
.meas tran t4b15 when v(dout15)={vdd/2} td=45.000n cross=1
.meas tran last4 param='max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(t4b0,t4b1),t4b2),t4b3),t4b4),t4b5),t4b6),t4b7),t4b8),t4b9),t4b10),t4b11),t4b12),t4b13),t4b14),t4b15) - clk4'
.meas tran clk6 when v(clk)={vdd/2} rise=7
.meas tran t6b0 when v(dout0)={vdd/2} td=65.000n cross=1
.meas tran t6b1 when v(dout1)={vdd/2} td=65.000n cross=1
.meas tran t6b2 when v(dout2)={vdd/2} td=65.000n cross=1
.meas tran t6b3 when v(dout3)={vdd/2} td=65.000n cross=1
.meas tran t6b4 when v(dout4)={vdd/2} td=65.000n cross=1
.meas tran t6b5 when v(dout5)={vdd/2} td=65.000n cross=1
.meas tran t6b6 when v(dout6)={vdd/2} td=65.000n cross=1
.meas tran t6b7 when v(dout7)={vdd/2} td=65.000n cross=1
.meas tran t6b8 when v(dout8)={vdd/2} td=65.000n cross=1
.meas tran t6b9 when v(dout9)={vdd/2} td=65.000n cross=1
.meas tran t6b10 when v(dout10)={vdd/2} td=65.000n cross=1
.meas tran t6b11 when v(dout11)={vdd/2} td=65.000n cross=1
.meas tran t6b12 when v(dout12)={vdd/2} td=65.000n cross=1
.meas tran t6b13 when v(dout13)={vdd/2} td=65.000n cross=1
.meas tran t6b14 when v(dout14)={vdd/2} td=65.000n cross=1
.meas tran t6b15 when v(dout15)={vdd/2} td=65.000n cross=1
.meas tran last6 param='max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(t6b0,t6b1),t6b2),t6b3),t6b4),t6b5),t6b6),t6b7),t6b8),t6b9),t6b10),t6b11),t6b12),t6b13),t6b14),t6b15) - clk6'
.meas tran access_ns param='1e9*max(last4,last6)'

* ------------------------------------------------------------------------------
* Initial state: every storage cell holds 0
* ------------------------------------------------------------------------------
.ic v(xdut.xcore.xr0_q)=0 v(xdut.xcore.xr0_qb1)={vdd} v(xdut.xcore.xr0_qb2)={vdd} v(xdut.xcore.xr0_a)=0 v(xdut.xcore.xr0_b)=0
.ic v(xdut.xcore.xr1_q)=0 v(xdut.xcore.xr1_qb1)={vdd} v(xdut.xcore.xr1_qb2)={vdd} v(xdut.xcore.xr1_a)=0 v(xdut.xcore.xr1_b)=0
.ic v(xdut.xcore.xr2_q)=0 v(xdut.xcore.xr2_qb1)={vdd} v(xdut.xcore.xr2_qb2)={vdd} v(xdut.xcore.xr2_a)=0 v(xdut.xcore.xr2_b)=0
.ic v(xdut.xcore.xr3_q)=0 v(xdut.xcore.xr3_qb1)={vdd} v(xdut.xcore.xr3_qb2)={vdd} v(xdut.xcore.xr3_a)=0 v(xdut.xcore.xr3_b)=0
.ic v(xdut.xcore.xr4_q)=0 v(xdut.xcore.xr4_qb1)={vdd} v(xdut.xcore.xr4_qb2)={vdd} v(xdut.xcore.xr4_a)=0 v(xdut.xcore.xr4_b)=0
.ic v(xdut.xcore.xr5_q)=0 v(xdut.xcore.xr5_qb1)={vdd} v(xdut.xcore.xr5_qb2)={vdd} v(xdut.xcore.xr5_a)=0 v(xdut.xcore.xr5_b)=0
.ic v(xdut.xcore.xr6_q)=0 v(xdut.xcore.xr6_qb1)={vdd} v(xdut.xcore.xr6_qb2)={vdd} v(xdut.xcore.xr6_a)=0 v(xdut.xcore.xr6_b)=0
.ic v(xdut.xcore.xr7_q)=0 v(xdut.xcore.xr7_qb1)={vdd} v(xdut.xcore.xr7_qb2)={vdd} v(xdut.xcore.xr7_a)=0 v(xdut.xcore.xr7_b)=0
.ic v(xdut.xcore.xr8_q)=0 v(xdut.xcore.xr8_qb1)={vdd} v(xdut.xcore.xr8_qb2)={vdd} v(xdut.xcore.xr8_a)=0 v(xdut.xcore.xr8_b)=0
.ic v(xdut.xcore.xr9_q)=0 v(xdut.xcore.xr9_qb1)={vdd} v(xdut.xcore.xr9_qb2)={vdd} v(xdut.xcore.xr9_a)=0 v(xdut.xcore.xr9_b)=0
.ic v(xdut.xcore.xr10_q)=0 v(xdut.xcore.xr10_qb1)={vdd} v(xdut.xcore.xr10_qb2)={vdd} v(xdut.xcore.xr10_a)=0 v(xdut.xcore.xr10_b)=0
.ic v(xdut.xcore.xr11_q)=0 v(xdut.xcore.xr11_qb1)={vdd} v(xdut.xcore.xr11_qb2)={vdd} v(xdut.xcore.xr11_a)=0 v(xdut.xcore.xr11_b)=0
.ic v(xdut.xcore.xr12_q)=0 v(xdut.xcore.xr12_qb1)={vdd} v(xdut.xcore.xr12_qb2)={vdd} v(xdut.xcore.xr12_a)=0 v(xdut.xcore.xr12_b)=0
.ic v(xdut.xcore.xr13_q)=0 v(xdut.xcore.xr13_qb1)={vdd} v(xdut.xcore.xr13_qb2)={vdd} v(xdut.xcore.xr13_a)=0 v(xdut.xcore.xr13_b)=0
.ic v(xdut.xcore.xr14_q)=0 v(xdut.xcore.xr14_qb1)={vdd} v(xdut.xcore.xr14_qb2)={vdd} v(xdut.xcore.xr14_a)=0 v(xdut.xcore.xr14_b)=0
.ic v(xdut.xarr.xr15c0.q)=0 v(xdut.xarr.xr15c0.qb1)={vdd} v(xdut.xarr.xr15c0.qb2)={vdd} v(xdut.xarr.xr15c0.a)=0 v(xdut.xarr.xr15c0.b)=0
.ic v(xdut.xarr.xr15c1.q)=0 v(xdut.xarr.xr15c1.qb1)={vdd} v(xdut.xarr.xr15c1.qb2)={vdd} v(xdut.xarr.xr15c1.a)=0 v(xdut.xarr.xr15c1.b)=0
.ic v(xdut.xarr.xr15c2.q)=0 v(xdut.xarr.xr15c2.qb1)={vdd} v(xdut.xarr.xr15c2.qb2)={vdd} v(xdut.xarr.xr15c2.a)=0 v(xdut.xarr.xr15c2.b)=0
.ic v(xdut.xarr.xr15c3.q)=0 v(xdut.xarr.xr15c3.qb1)={vdd} v(xdut.xarr.xr15c3.qb2)={vdd} v(xdut.xarr.xr15c3.a)=0 v(xdut.xarr.xr15c3.b)=0
.ic v(xdut.xarr.xr15c4.q)=0 v(xdut.xarr.xr15c4.qb1)={vdd} v(xdut.xarr.xr15c4.qb2)={vdd} v(xdut.xarr.xr15c4.a)=0 v(xdut.xarr.xr15c4.b)=0
.ic v(xdut.xarr.xr15c5.q)=0 v(xdut.xarr.xr15c5.qb1)={vdd} v(xdut.xarr.xr15c5.qb2)={vdd} v(xdut.xarr.xr15c5.a)=0 v(xdut.xarr.xr15c5.b)=0
.ic v(xdut.xarr.xr15c6.q)=0 v(xdut.xarr.xr15c6.qb1)={vdd} v(xdut.xarr.xr15c6.qb2)={vdd} v(xdut.xarr.xr15c6.a)=0 v(xdut.xarr.xr15c6.b)=0
.ic v(xdut.xarr.xr15c7.q)=0 v(xdut.xarr.xr15c7.qb1)={vdd} v(xdut.xarr.xr15c7.qb2)={vdd} v(xdut.xarr.xr15c7.a)=0 v(xdut.xarr.xr15c7.b)=0
.ic v(xdut.xarr.xr15c8.q)=0 v(xdut.xarr.xr15c8.qb1)={vdd} v(xdut.xarr.xr15c8.qb2)={vdd} v(xdut.xarr.xr15c8.a)=0 v(xdut.xarr.xr15c8.b)=0
.ic v(xdut.xarr.xr15c9.q)=0 v(xdut.xarr.xr15c9.qb1)={vdd} v(xdut.xarr.xr15c9.qb2)={vdd} v(xdut.xarr.xr15c9.a)=0 v(xdut.xarr.xr15c9.b)=0
.ic v(xdut.xarr.xr15c10.q)=0 v(xdut.xarr.xr15c10.qb1)={vdd} v(xdut.xarr.xr15c10.qb2)={vdd} v(xdut.xarr.xr15c10.a)=0 v(xdut.xarr.xr15c10.b)=0
.ic v(xdut.xarr.xr15c11.q)=0 v(xdut.xarr.xr15c11.qb1)={vdd} v(xdut.xarr.xr15c11.qb2)={vdd} v(xdut.xarr.xr15c11.a)=0 v(xdut.xarr.xr15c11.b)=0
.ic v(xdut.xarr.xr15c12.q)=0 v(xdut.xarr.xr15c12.qb1)={vdd} v(xdut.xarr.xr15c12.qb2)={vdd} v(xdut.xarr.xr15c12.a)=0 v(xdut.xarr.xr15c12.b)=0
.ic v(xdut.xarr.xr15c13.q)=0 v(xdut.xarr.xr15c13.qb1)={vdd} v(xdut.xarr.xr15c13.qb2)={vdd} v(xdut.xarr.xr15c13.a)=0 v(xdut.xarr.xr15c13.b)=0
.ic v(xdut.xarr.xr15c14.q)=0 v(xdut.xarr.xr15c14.qb1)={vdd} v(xdut.xarr.xr15c14.qb2)={vdd} v(xdut.xarr.xr15c14.a)=0 v(xdut.xarr.xr15c14.b)=0
.ic v(xdut.xcore.xr15_q)=0 v(xdut.xcore.xr15_qb1)={vdd} v(xdut.xcore.xr15_qb2)={vdd} v(xdut.xcore.xr15_a)=0 v(xdut.xcore.xr15_b)=0
