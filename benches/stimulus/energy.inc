* ==============================================================================
* energy.inc
* One write, then reads with and without every bit changing
* ==============================================================================
* Written by scripts/gen_stimulus.py; edit the script, not this file.
* Cycles of 10 ns, first rising edge at 5 ns, run ends at 66 ns.
* 0:I 1:W15 2:R15 3:R0 4:R0 5:R15

* ------------------------------------------------------------------------------
* Pin sources, edges of 0.1 ns
* ------------------------------------------------------------------------------
vclk_s clk_s 0 pulse(0 {vdd} 4.950n 0.1n 0.1n 4.900n 10.0n 6)
vrst_n_s rst_n_s 0 pwl(0.000n 0 2.000n 0 2.100n {vdd})
vce_s ce_s 0 pwl(0.000n 0 9.950n 0 10.050n {vdd})
vwe_s we_s 0 pwl(0.000n 0 5.500n 0 5.600n {vdd} 15.500n {vdd} 15.600n 0)
vaddr0_s addr0_s 0 pwl(0.000n 0 5.500n 0 5.600n {vdd} 25.500n {vdd} 25.600n 0 45.500n 0 45.600n {vdd})
vaddr1_s addr1_s 0 pwl(0.000n 0 5.500n 0 5.600n {vdd} 25.500n {vdd} 25.600n 0 45.500n 0 45.600n {vdd})
vaddr2_s addr2_s 0 pwl(0.000n 0 5.500n 0 5.600n {vdd} 25.500n {vdd} 25.600n 0 45.500n 0 45.600n {vdd})
vaddr3_s addr3_s 0 pwl(0.000n 0 5.500n 0 5.600n {vdd} 25.500n {vdd} 25.600n 0 45.500n 0 45.600n {vdd})
vdin0_s din0_s 0 pwl(0.000n 0 5.500n 0 5.600n {vdd} 15.500n {vdd} 15.600n 0)
vdin1_s din1_s 0 pwl(0.000n 0 5.500n 0 5.600n {vdd} 15.500n {vdd} 15.600n 0)
vdin2_s din2_s 0 pwl(0.000n 0 5.500n 0 5.600n {vdd} 15.500n {vdd} 15.600n 0)
vdin3_s din3_s 0 pwl(0.000n 0 5.500n 0 5.600n {vdd} 15.500n {vdd} 15.600n 0)
vdin4_s din4_s 0 pwl(0.000n 0 5.500n 0 5.600n {vdd} 15.500n {vdd} 15.600n 0)
vdin5_s din5_s 0 pwl(0.000n 0 5.500n 0 5.600n {vdd} 15.500n {vdd} 15.600n 0)
vdin6_s din6_s 0 pwl(0.000n 0 5.500n 0 5.600n {vdd} 15.500n {vdd} 15.600n 0)
vdin7_s din7_s 0 pwl(0.000n 0 5.500n 0 5.600n {vdd} 15.500n {vdd} 15.600n 0)
vdin8_s din8_s 0 pwl(0.000n 0 5.500n 0 5.600n {vdd} 15.500n {vdd} 15.600n 0)
vdin9_s din9_s 0 pwl(0.000n 0 5.500n 0 5.600n {vdd} 15.500n {vdd} 15.600n 0)
vdin10_s din10_s 0 pwl(0.000n 0 5.500n 0 5.600n {vdd} 15.500n {vdd} 15.600n 0)
vdin11_s din11_s 0 pwl(0.000n 0 5.500n 0 5.600n {vdd} 15.500n {vdd} 15.600n 0)
vdin12_s din12_s 0 pwl(0.000n 0 5.500n 0 5.600n {vdd} 15.500n {vdd} 15.600n 0)
vdin13_s din13_s 0 pwl(0.000n 0 5.500n 0 5.600n {vdd} 15.500n {vdd} 15.600n 0)
vdin14_s din14_s 0 pwl(0.000n 0 5.500n 0 5.600n {vdd} 15.500n {vdd} 15.600n 0)
vdin15_s din15_s 0 pwl(0.000n 0 5.500n 0 5.600n {vdd} 15.500n {vdd} 15.600n 0)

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
* Read energy: each read from its clock edge to the next
* ------------------------------------------------------------------------------
.meas tran q_written_vdd integ i(vvdd) from=25.000n to=35.000n
.meas tran q_written_vdda integ i(vvdda) from=25.000n to=35.000n
.meas tran q_written_vddc integ i(vvddc) from=25.000n to=35.000n
.meas tran read_pj_written param='-1e12*(q_written_vdd+q_written_vdda)*vdd'
.meas tran ctrl_pj_written param='-1e12*q_written_vddc*vdd'
.meas tran q_fall_vdd integ i(vvdd) from=35.000n to=45.000n
.meas tran q_fall_vdda integ i(vvdda) from=35.000n to=45.000n
.meas tran q_fall_vddc integ i(vvddc) from=35.000n to=45.000n
.meas tran read_pj_fall param='-1e12*(q_fall_vdd+q_fall_vdda)*vdd'
.meas tran ctrl_pj_fall param='-1e12*q_fall_vddc*vdd'
.meas tran q_nochange_vdd integ i(vvdd) from=45.000n to=55.000n
.meas tran q_nochange_vdda integ i(vvdda) from=45.000n to=55.000n
.meas tran q_nochange_vddc integ i(vvddc) from=45.000n to=55.000n
.meas tran read_pj_nochange param='-1e12*(q_nochange_vdd+q_nochange_vdda)*vdd'
.meas tran ctrl_pj_nochange param='-1e12*q_nochange_vddc*vdd'
.meas tran q_rise_vdd integ i(vvdd) from=55.000n to=65.000n
.meas tran q_rise_vdda integ i(vvdda) from=55.000n to=65.000n
.meas tran q_rise_vddc integ i(vvddc) from=55.000n to=65.000n
.meas tran read_pj_rise param='-1e12*(q_rise_vdd+q_rise_vdda)*vdd'
.meas tran ctrl_pj_rise param='-1e12*q_rise_vddc*vdd'
.meas tran read_pj param='max(read_pj_fall, read_pj_rise)'
.meas tran ctrl_pj param='read_pj_fall >= read_pj_rise ? ctrl_pj_fall : ctrl_pj_rise'

* ------------------------------------------------------------------------------
* Checks: 34 bits of the critical row and column, reads and standby
* ------------------------------------------------------------------------------
.meas tran d2b0 find v(dout0) at=34.800n
.meas tran d2b1 find v(dout1) at=34.800n
.meas tran d2b2 find v(dout2) at=34.800n
.meas tran d2b3 find v(dout3) at=34.800n
.meas tran d2b4 find v(dout4) at=34.800n
.meas tran d2b5 find v(dout5) at=34.800n
.meas tran d2b6 find v(dout6) at=34.800n
.meas tran d2b7 find v(dout7) at=34.800n
.meas tran d2b8 find v(dout8) at=34.800n
.meas tran d2b9 find v(dout9) at=34.800n
.meas tran d2b10 find v(dout10) at=34.800n
.meas tran d2b11 find v(dout11) at=34.800n
.meas tran d2b12 find v(dout12) at=34.800n
.meas tran d2b13 find v(dout13) at=34.800n
.meas tran d2b14 find v(dout14) at=34.800n
.meas tran d2b15 find v(dout15) at=34.800n
.meas tran d3b15 find v(dout15) at=44.800n
.meas tran d4b15 find v(dout15) at=54.800n
.meas tran d5b0 find v(dout0) at=64.800n
.meas tran d5b1 find v(dout1) at=64.800n
.meas tran d5b2 find v(dout2) at=64.800n
.meas tran d5b3 find v(dout3) at=64.800n
.meas tran d5b4 find v(dout4) at=64.800n
.meas tran d5b5 find v(dout5) at=64.800n
.meas tran d5b6 find v(dout6) at=64.800n
.meas tran d5b7 find v(dout7) at=64.800n
.meas tran d5b8 find v(dout8) at=64.800n
.meas tran d5b9 find v(dout9) at=64.800n
.meas tran d5b10 find v(dout10) at=64.800n
.meas tran d5b11 find v(dout11) at=64.800n
.meas tran d5b12 find v(dout12) at=64.800n
.meas tran d5b13 find v(dout13) at=64.800n
.meas tran d5b14 find v(dout14) at=64.800n
.meas tran d5b15 find v(dout15) at=64.800n
.meas tran wrong0 param='(d2b0 < vdd/2 ? 1 : 0) + (d2b1 < vdd/2 ? 1 : 0) + (d2b2 < vdd/2 ? 1 : 0) + (d2b3 < vdd/2 ? 1 : 0) + (d2b4 < vdd/2 ? 1 : 0) + (d2b5 < vdd/2 ? 1 : 0) + (d2b6 < vdd/2 ? 1 : 0) + (d2b7 < vdd/2 ? 1 : 0) + (d2b8 < vdd/2 ? 1 : 0) + (d2b9 < vdd/2 ? 1 : 0) + (d2b10 < vdd/2 ? 1 : 0) + (d2b11 < vdd/2 ? 1 : 0) + (d2b12 < vdd/2 ? 1 : 0) + (d2b13 < vdd/2 ? 1 : 0) + (d2b14 < vdd/2 ? 1 : 0) + (d2b15 < vdd/2 ? 1 : 0)'
.meas tran wrong1 param='(d3b15 > vdd/2 ? 1 : 0) + (d4b15 > vdd/2 ? 1 : 0) + (d5b0 < vdd/2 ? 1 : 0) + (d5b1 < vdd/2 ? 1 : 0) + (d5b2 < vdd/2 ? 1 : 0) + (d5b3 < vdd/2 ? 1 : 0) + (d5b4 < vdd/2 ? 1 : 0) + (d5b5 < vdd/2 ? 1 : 0) + (d5b6 < vdd/2 ? 1 : 0) + (d5b7 < vdd/2 ? 1 : 0) + (d5b8 < vdd/2 ? 1 : 0) + (d5b9 < vdd/2 ? 1 : 0) + (d5b10 < vdd/2 ? 1 : 0) + (d5b11 < vdd/2 ? 1 : 0) + (d5b12 < vdd/2 ? 1 : 0) + (d5b13 < vdd/2 ? 1 : 0)'
.meas tran wrong2 param='(d5b14 < vdd/2 ? 1 : 0) + (d5b15 < vdd/2 ? 1 : 0)'
.meas tran errors param='wrong0 + wrong1 + wrong2'
.meas tran checked param='34'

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
