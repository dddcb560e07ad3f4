* ==============================================================================
* early_ce.inc
* Standby cycles whose ce rises soon after their edge
* ==============================================================================
* Written by scripts/gen_stimulus.py; edit the script, not this file.
* Cycles of 10 ns, first rising edge at 5 ns, run ends at 166 ns.
* 0:I 1:W15 2:I 3:R15 4:W15 5:I 6:R15 7:W15 8:I 9:R15 10:W15 11:I 12:R15 13:W15 14:I 15:R15

* ------------------------------------------------------------------------------
* Pin sources, edges of 0.1 ns
* ------------------------------------------------------------------------------
vclk_s clk_s 0 pulse(0 {vdd} 4.950n 0.1n 0.1n 4.900n 10.0n 16)
vrst_n_s rst_n_s 0 pwl(0.000n 0 2.000n 0 2.100n {vdd})
vce_s ce_s 0 pwl(0.000n 0 9.950n 0 10.050n {vdd} 15.500n {vdd} 15.600n 0 25.250n 0 25.350n {vdd} 45.500n {vdd} 45.600n 0 55.550n 0 55.650n {vdd} 75.500n {vdd} 75.600n 0 85.950n 0 86.050n {vdd} 105.500n {vdd} 105.600n 0 116.950n 0 117.050n {vdd} 135.500n {vdd} 135.600n 0 149.950n 0 150.050n {vdd})
vwe_s we_s 0 pwl(0.000n 0 5.500n 0 5.600n {vdd} 15.500n {vdd} 15.600n 0 35.500n 0 35.600n {vdd} 45.500n {vdd} 45.600n 0 65.500n 0 65.600n {vdd} 75.500n {vdd} 75.600n 0 95.500n 0 95.600n {vdd} 105.500n {vdd} 105.600n 0 125.500n 0 125.600n {vdd} 135.500n {vdd} 135.600n 0)
vaddr0_s addr0_s 0 pwl(0.000n 0 5.500n 0 5.600n {vdd} 15.500n {vdd} 15.600n 0 25.500n 0 25.600n {vdd} 45.500n {vdd} 45.600n 0 55.500n 0 55.600n {vdd} 75.500n {vdd} 75.600n 0 85.500n 0 85.600n {vdd} 105.500n {vdd} 105.600n 0 115.500n 0 115.600n {vdd} 135.500n {vdd} 135.600n 0 145.500n 0 145.600n {vdd})
vaddr1_s addr1_s 0 pwl(0.000n 0 5.500n 0 5.600n {vdd} 15.500n {vdd} 15.600n 0 25.500n 0 25.600n {vdd} 45.500n {vdd} 45.600n 0 55.500n 0 55.600n {vdd} 75.500n {vdd} 75.600n 0 85.500n 0 85.600n {vdd} 105.500n {vdd} 105.600n 0 115.500n 0 115.600n {vdd} 135.500n {vdd} 135.600n 0 145.500n 0 145.600n {vdd})
vaddr2_s addr2_s 0 pwl(0.000n 0 5.500n 0 5.600n {vdd} 15.500n {vdd} 15.600n 0 25.500n 0 25.600n {vdd} 45.500n {vdd} 45.600n 0 55.500n 0 55.600n {vdd} 75.500n {vdd} 75.600n 0 85.500n 0 85.600n {vdd} 105.500n {vdd} 105.600n 0 115.500n 0 115.600n {vdd} 135.500n {vdd} 135.600n 0 145.500n 0 145.600n {vdd})
vaddr3_s addr3_s 0 pwl(0.000n 0 5.500n 0 5.600n {vdd} 15.500n {vdd} 15.600n 0 25.500n 0 25.600n {vdd} 45.500n {vdd} 45.600n 0 55.500n 0 55.600n {vdd} 75.500n {vdd} 75.600n 0 85.500n 0 85.600n {vdd} 105.500n {vdd} 105.600n 0 115.500n 0 115.600n {vdd} 135.500n {vdd} 135.600n 0 145.500n 0 145.600n {vdd})
vdin0_s din0_s 0 pwl(0.000n 0 5.500n 0 5.600n {vdd} 15.500n {vdd} 15.600n 0 65.500n 0 65.600n {vdd} 75.500n {vdd} 75.600n 0 125.500n 0 125.600n {vdd} 135.500n {vdd} 135.600n 0)
vdin1_s din1_s 0 pwl(0.000n 0 5.500n 0 5.600n {vdd} 15.500n {vdd} 15.600n 0 65.500n 0 65.600n {vdd} 75.500n {vdd} 75.600n 0 125.500n 0 125.600n {vdd} 135.500n {vdd} 135.600n 0)
vdin2_s din2_s 0 pwl(0.000n 0 5.500n 0 5.600n {vdd} 15.500n {vdd} 15.600n 0 65.500n 0 65.600n {vdd} 75.500n {vdd} 75.600n 0 125.500n 0 125.600n {vdd} 135.500n {vdd} 135.600n 0)
vdin3_s din3_s 0 pwl(0.000n 0 5.500n 0 5.600n {vdd} 15.500n {vdd} 15.600n 0 65.500n 0 65.600n {vdd} 75.500n {vdd} 75.600n 0 125.500n 0 125.600n {vdd} 135.500n {vdd} 135.600n 0)
vdin4_s din4_s 0 pwl(0.000n 0 5.500n 0 5.600n {vdd} 15.500n {vdd} 15.600n 0 65.500n 0 65.600n {vdd} 75.500n {vdd} 75.600n 0 125.500n 0 125.600n {vdd} 135.500n {vdd} 135.600n 0)
vdin5_s din5_s 0 pwl(0.000n 0 5.500n 0 5.600n {vdd} 15.500n {vdd} 15.600n 0 65.500n 0 65.600n {vdd} 75.500n {vdd} 75.600n 0 125.500n 0 125.600n {vdd} 135.500n {vdd} 135.600n 0)
vdin6_s din6_s 0 pwl(0.000n 0 5.500n 0 5.600n {vdd} 15.500n {vdd} 15.600n 0 65.500n 0 65.600n {vdd} 75.500n {vdd} 75.600n 0 125.500n 0 125.600n {vdd} 135.500n {vdd} 135.600n 0)
vdin7_s din7_s 0 pwl(0.000n 0 5.500n 0 5.600n {vdd} 15.500n {vdd} 15.600n 0 65.500n 0 65.600n {vdd} 75.500n {vdd} 75.600n 0 125.500n 0 125.600n {vdd} 135.500n {vdd} 135.600n 0)
vdin8_s din8_s 0 pwl(0.000n 0 5.500n 0 5.600n {vdd} 15.500n {vdd} 15.600n 0 65.500n 0 65.600n {vdd} 75.500n {vdd} 75.600n 0 125.500n 0 125.600n {vdd} 135.500n {vdd} 135.600n 0)
vdin9_s din9_s 0 pwl(0.000n 0 5.500n 0 5.600n {vdd} 15.500n {vdd} 15.600n 0 65.500n 0 65.600n {vdd} 75.500n {vdd} 75.600n 0 125.500n 0 125.600n {vdd} 135.500n {vdd} 135.600n 0)
vdin10_s din10_s 0 pwl(0.000n 0 5.500n 0 5.600n {vdd} 15.500n {vdd} 15.600n 0 65.500n 0 65.600n {vdd} 75.500n {vdd} 75.600n 0 125.500n 0 125.600n {vdd} 135.500n {vdd} 135.600n 0)
vdin11_s din11_s 0 pwl(0.000n 0 5.500n 0 5.600n {vdd} 15.500n {vdd} 15.600n 0 65.500n 0 65.600n {vdd} 75.500n {vdd} 75.600n 0 125.500n 0 125.600n {vdd} 135.500n {vdd} 135.600n 0)
vdin12_s din12_s 0 pwl(0.000n 0 5.500n 0 5.600n {vdd} 15.500n {vdd} 15.600n 0 65.500n 0 65.600n {vdd} 75.500n {vdd} 75.600n 0 125.500n 0 125.600n {vdd} 135.500n {vdd} 135.600n 0)
vdin13_s din13_s 0 pwl(0.000n 0 5.500n 0 5.600n {vdd} 15.500n {vdd} 15.600n 0 65.500n 0 65.600n {vdd} 75.500n {vdd} 75.600n 0 125.500n 0 125.600n {vdd} 135.500n {vdd} 135.600n 0)
vdin14_s din14_s 0 pwl(0.000n 0 5.500n 0 5.600n {vdd} 15.500n {vdd} 15.600n 0 65.500n 0 65.600n {vdd} 75.500n {vdd} 75.600n 0 125.500n 0 125.600n {vdd} 135.500n {vdd} 135.600n 0)
vdin15_s din15_s 0 pwl(0.000n 0 5.500n 0 5.600n {vdd} 15.500n {vdd} 15.600n 0 65.500n 0 65.600n {vdd} 75.500n {vdd} 75.600n 0 125.500n 0 125.600n {vdd} 135.500n {vdd} 135.600n 0)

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
* Checks: 240 bits of the critical row and column, reads and standby
* ------------------------------------------------------------------------------
.meas tran d3b0 find v(dout0) at=44.800n
.meas tran d3b1 find v(dout1) at=44.800n
.meas tran d3b2 find v(dout2) at=44.800n
.meas tran d3b3 find v(dout3) at=44.800n
.meas tran d3b4 find v(dout4) at=44.800n
.meas tran d3b5 find v(dout5) at=44.800n
.meas tran d3b6 find v(dout6) at=44.800n
.meas tran d3b7 find v(dout7) at=44.800n
.meas tran d3b8 find v(dout8) at=44.800n
.meas tran d3b9 find v(dout9) at=44.800n
.meas tran d3b10 find v(dout10) at=44.800n
.meas tran d3b11 find v(dout11) at=44.800n
.meas tran d3b12 find v(dout12) at=44.800n
.meas tran d3b13 find v(dout13) at=44.800n
.meas tran d3b14 find v(dout14) at=44.800n
.meas tran d3b15 find v(dout15) at=44.800n
.meas tran d6b0 find v(dout0) at=74.800n
.meas tran d6b1 find v(dout1) at=74.800n
.meas tran d6b2 find v(dout2) at=74.800n
.meas tran d6b3 find v(dout3) at=74.800n
.meas tran d6b4 find v(dout4) at=74.800n
.meas tran d6b5 find v(dout5) at=74.800n
.meas tran d6b6 find v(dout6) at=74.800n
.meas tran d6b7 find v(dout7) at=74.800n
.meas tran d6b8 find v(dout8) at=74.800n
.meas tran d6b9 find v(dout9) at=74.800n
.meas tran d6b10 find v(dout10) at=74.800n
.meas tran d6b11 find v(dout11) at=74.800n
.meas tran d6b12 find v(dout12) at=74.800n
.meas tran d6b13 find v(dout13) at=74.800n
.meas tran d6b14 find v(dout14) at=74.800n
.meas tran d6b15 find v(dout15) at=74.800n
.meas tran d9b0 find v(dout0) at=104.800n
.meas tran d9b1 find v(dout1) at=104.800n
.meas tran d9b2 find v(dout2) at=104.800n
.meas tran d9b3 find v(dout3) at=104.800n
.meas tran d9b4 find v(dout4) at=104.800n
.meas tran d9b5 find v(dout5) at=104.800n
.meas tran d9b6 find v(dout6) at=104.800n
.meas tran d9b7 find v(dout7) at=104.800n
.meas tran d9b8 find v(dout8) at=104.800n
.meas tran d9b9 find v(dout9) at=104.800n
.meas tran d9b10 find v(dout10) at=104.800n
.meas tran d9b11 find v(dout11) at=104.800n
.meas tran d9b12 find v(dout12) at=104.800n
.meas tran d9b13 find v(dout13) at=104.800n
.meas tran d9b14 find v(dout14) at=104.800n
.meas tran d9b15 find v(dout15) at=104.800n
.meas tran d12b0 find v(dout0) at=134.800n
.meas tran d12b1 find v(dout1) at=134.800n
.meas tran d12b2 find v(dout2) at=134.800n
.meas tran d12b3 find v(dout3) at=134.800n
.meas tran d12b4 find v(dout4) at=134.800n
.meas tran d12b5 find v(dout5) at=134.800n
.meas tran d12b6 find v(dout6) at=134.800n
.meas tran d12b7 find v(dout7) at=134.800n
.meas tran d12b8 find v(dout8) at=134.800n
.meas tran d12b9 find v(dout9) at=134.800n
.meas tran d12b10 find v(dout10) at=134.800n
.meas tran d12b11 find v(dout11) at=134.800n
.meas tran d12b12 find v(dout12) at=134.800n
.meas tran d12b13 find v(dout13) at=134.800n
.meas tran d12b14 find v(dout14) at=134.800n
.meas tran d12b15 find v(dout15) at=134.800n
.meas tran d15b0 find v(dout0) at=164.800n
.meas tran d15b1 find v(dout1) at=164.800n
.meas tran d15b2 find v(dout2) at=164.800n
.meas tran d15b3 find v(dout3) at=164.800n
.meas tran d15b4 find v(dout4) at=164.800n
.meas tran d15b5 find v(dout5) at=164.800n
.meas tran d15b6 find v(dout6) at=164.800n
.meas tran d15b7 find v(dout7) at=164.800n
.meas tran d15b8 find v(dout8) at=164.800n
.meas tran d15b9 find v(dout9) at=164.800n
.meas tran d15b10 find v(dout10) at=164.800n
.meas tran d15b11 find v(dout11) at=164.800n
.meas tran d15b12 find v(dout12) at=164.800n
.meas tran d15b13 find v(dout13) at=164.800n
.meas tran d15b14 find v(dout14) at=164.800n
.meas tran d15b15 find v(dout15) at=164.800n
.meas tran s2b0 find v(dout0) at=30.000n
.meas tran s2b1 find v(dout1) at=30.000n
.meas tran s2b2 find v(dout2) at=30.000n
.meas tran s2b3 find v(dout3) at=30.000n
.meas tran s2b4 find v(dout4) at=30.000n
.meas tran s2b5 find v(dout5) at=30.000n
.meas tran s2b6 find v(dout6) at=30.000n
.meas tran s2b7 find v(dout7) at=30.000n
.meas tran s2b8 find v(dout8) at=30.000n
.meas tran s2b9 find v(dout9) at=30.000n
.meas tran s2b10 find v(dout10) at=30.000n
.meas tran s2b11 find v(dout11) at=30.000n
.meas tran s2b12 find v(dout12) at=30.000n
.meas tran s2b13 find v(dout13) at=30.000n
.meas tran s2b14 find v(dout14) at=30.000n
.meas tran s2b15 find v(dout15) at=30.000n
.meas tran w2b0 find v(dout0) at=34.800n
.meas tran w2b1 find v(dout1) at=34.800n
.meas tran w2b2 find v(dout2) at=34.800n
.meas tran w2b3 find v(dout3) at=34.800n
.meas tran w2b4 find v(dout4) at=34.800n
.meas tran w2b5 find v(dout5) at=34.800n
.meas tran w2b6 find v(dout6) at=34.800n
.meas tran w2b7 find v(dout7) at=34.800n
.meas tran w2b8 find v(dout8) at=34.800n
.meas tran w2b9 find v(dout9) at=34.800n
.meas tran w2b10 find v(dout10) at=34.800n
.meas tran w2b11 find v(dout11) at=34.800n
.meas tran w2b12 find v(dout12) at=34.800n
.meas tran w2b13 find v(dout13) at=34.800n
.meas tran w2b14 find v(dout14) at=34.800n
.meas tran w2b15 find v(dout15) at=34.800n
.meas tran s5b0 find v(dout0) at=60.000n
.meas tran s5b1 find v(dout1) at=60.000n
.meas tran s5b2 find v(dout2) at=60.000n
.meas tran s5b3 find v(dout3) at=60.000n
.meas tran s5b4 find v(dout4) at=60.000n
.meas tran s5b5 find v(dout5) at=60.000n
.meas tran s5b6 find v(dout6) at=60.000n
.meas tran s5b7 find v(dout7) at=60.000n
.meas tran s5b8 find v(dout8) at=60.000n
.meas tran s5b9 find v(dout9) at=60.000n
.meas tran s5b10 find v(dout10) at=60.000n
.meas tran s5b11 find v(dout11) at=60.000n
.meas tran s5b12 find v(dout12) at=60.000n
.meas tran s5b13 find v(dout13) at=60.000n
.meas tran s5b14 find v(dout14) at=60.000n
.meas tran s5b15 find v(dout15) at=60.000n
.meas tran w5b0 find v(dout0) at=64.800n
.meas tran w5b1 find v(dout1) at=64.800n
.meas tran w5b2 find v(dout2) at=64.800n
.meas tran w5b3 find v(dout3) at=64.800n
.meas tran w5b4 find v(dout4) at=64.800n
.meas tran w5b5 find v(dout5) at=64.800n
.meas tran w5b6 find v(dout6) at=64.800n
.meas tran w5b7 find v(dout7) at=64.800n
.meas tran w5b8 find v(dout8) at=64.800n
.meas tran w5b9 find v(dout9) at=64.800n
.meas tran w5b10 find v(dout10) at=64.800n
.meas tran w5b11 find v(dout11) at=64.800n
.meas tran w5b12 find v(dout12) at=64.800n
.meas tran w5b13 find v(dout13) at=64.800n
.meas tran w5b14 find v(dout14) at=64.800n
.meas tran w5b15 find v(dout15) at=64.800n
.meas tran s8b0 find v(dout0) at=90.000n
.meas tran s8b1 find v(dout1) at=90.000n
.meas tran s8b2 find v(dout2) at=90.000n
.meas tran s8b3 find v(dout3) at=90.000n
.meas tran s8b4 find v(dout4) at=90.000n
.meas tran s8b5 find v(dout5) at=90.000n
.meas tran s8b6 find v(dout6) at=90.000n
.meas tran s8b7 find v(dout7) at=90.000n
.meas tran s8b8 find v(dout8) at=90.000n
.meas tran s8b9 find v(dout9) at=90.000n
.meas tran s8b10 find v(dout10) at=90.000n
.meas tran s8b11 find v(dout11) at=90.000n
.meas tran s8b12 find v(dout12) at=90.000n
.meas tran s8b13 find v(dout13) at=90.000n
.meas tran s8b14 find v(dout14) at=90.000n
.meas tran s8b15 find v(dout15) at=90.000n
.meas tran w8b0 find v(dout0) at=94.800n
.meas tran w8b1 find v(dout1) at=94.800n
.meas tran w8b2 find v(dout2) at=94.800n
.meas tran w8b3 find v(dout3) at=94.800n
.meas tran w8b4 find v(dout4) at=94.800n
.meas tran w8b5 find v(dout5) at=94.800n
.meas tran w8b6 find v(dout6) at=94.800n
.meas tran w8b7 find v(dout7) at=94.800n
.meas tran w8b8 find v(dout8) at=94.800n
.meas tran w8b9 find v(dout9) at=94.800n
.meas tran w8b10 find v(dout10) at=94.800n
.meas tran w8b11 find v(dout11) at=94.800n
.meas tran w8b12 find v(dout12) at=94.800n
.meas tran w8b13 find v(dout13) at=94.800n
.meas tran w8b14 find v(dout14) at=94.800n
.meas tran w8b15 find v(dout15) at=94.800n
.meas tran s11b0 find v(dout0) at=120.000n
.meas tran s11b1 find v(dout1) at=120.000n
.meas tran s11b2 find v(dout2) at=120.000n
.meas tran s11b3 find v(dout3) at=120.000n
.meas tran s11b4 find v(dout4) at=120.000n
.meas tran s11b5 find v(dout5) at=120.000n
.meas tran s11b6 find v(dout6) at=120.000n
.meas tran s11b7 find v(dout7) at=120.000n
.meas tran s11b8 find v(dout8) at=120.000n
.meas tran s11b9 find v(dout9) at=120.000n
.meas tran s11b10 find v(dout10) at=120.000n
.meas tran s11b11 find v(dout11) at=120.000n
.meas tran s11b12 find v(dout12) at=120.000n
.meas tran s11b13 find v(dout13) at=120.000n
.meas tran s11b14 find v(dout14) at=120.000n
.meas tran s11b15 find v(dout15) at=120.000n
.meas tran w11b0 find v(dout0) at=124.800n
.meas tran w11b1 find v(dout1) at=124.800n
.meas tran w11b2 find v(dout2) at=124.800n
.meas tran w11b3 find v(dout3) at=124.800n
.meas tran w11b4 find v(dout4) at=124.800n
.meas tran w11b5 find v(dout5) at=124.800n
.meas tran w11b6 find v(dout6) at=124.800n
.meas tran w11b7 find v(dout7) at=124.800n
.meas tran w11b8 find v(dout8) at=124.800n
.meas tran w11b9 find v(dout9) at=124.800n
.meas tran w11b10 find v(dout10) at=124.800n
.meas tran w11b11 find v(dout11) at=124.800n
.meas tran w11b12 find v(dout12) at=124.800n
.meas tran w11b13 find v(dout13) at=124.800n
.meas tran w11b14 find v(dout14) at=124.800n
.meas tran w11b15 find v(dout15) at=124.800n
.meas tran s14b0 find v(dout0) at=150.000n
.meas tran s14b1 find v(dout1) at=150.000n
.meas tran s14b2 find v(dout2) at=150.000n
.meas tran s14b3 find v(dout3) at=150.000n
.meas tran s14b4 find v(dout4) at=150.000n
.meas tran s14b5 find v(dout5) at=150.000n
.meas tran s14b6 find v(dout6) at=150.000n
.meas tran s14b7 find v(dout7) at=150.000n
.meas tran s14b8 find v(dout8) at=150.000n
.meas tran s14b9 find v(dout9) at=150.000n
.meas tran s14b10 find v(dout10) at=150.000n
.meas tran s14b11 find v(dout11) at=150.000n
.meas tran s14b12 find v(dout12) at=150.000n
.meas tran s14b13 find v(dout13) at=150.000n
.meas tran s14b14 find v(dout14) at=150.000n
.meas tran s14b15 find v(dout15) at=150.000n
.meas tran w14b0 find v(dout0) at=154.800n
.meas tran w14b1 find v(dout1) at=154.800n
.meas tran w14b2 find v(dout2) at=154.800n
.meas tran w14b3 find v(dout3) at=154.800n
.meas tran w14b4 find v(dout4) at=154.800n
.meas tran w14b5 find v(dout5) at=154.800n
.meas tran w14b6 find v(dout6) at=154.800n
.meas tran w14b7 find v(dout7) at=154.800n
.meas tran w14b8 find v(dout8) at=154.800n
.meas tran w14b9 find v(dout9) at=154.800n
.meas tran w14b10 find v(dout10) at=154.800n
.meas tran w14b11 find v(dout11) at=154.800n
.meas tran w14b12 find v(dout12) at=154.800n
.meas tran w14b13 find v(dout13) at=154.800n
.meas tran w14b14 find v(dout14) at=154.800n
.meas tran w14b15 find v(dout15) at=154.800n
.meas tran wrong0 param='(d3b0 < vdd/2 ? 1 : 0) + (d3b1 < vdd/2 ? 1 : 0) + (d3b2 < vdd/2 ? 1 : 0) + (d3b3 < vdd/2 ? 1 : 0) + (d3b4 < vdd/2 ? 1 : 0) + (d3b5 < vdd/2 ? 1 : 0) + (d3b6 < vdd/2 ? 1 : 0) + (d3b7 < vdd/2 ? 1 : 0) + (d3b8 < vdd/2 ? 1 : 0) + (d3b9 < vdd/2 ? 1 : 0) + (d3b10 < vdd/2 ? 1 : 0) + (d3b11 < vdd/2 ? 1 : 0) + (d3b12 < vdd/2 ? 1 : 0) + (d3b13 < vdd/2 ? 1 : 0) + (d3b14 < vdd/2 ? 1 : 0) + (d3b15 < vdd/2 ? 1 : 0)'
.meas tran wrong1 param='(d6b0 > vdd/2 ? 1 : 0) + (d6b1 > vdd/2 ? 1 : 0) + (d6b2 > vdd/2 ? 1 : 0) + (d6b3 > vdd/2 ? 1 : 0) + (d6b4 > vdd/2 ? 1 : 0) + (d6b5 > vdd/2 ? 1 : 0) + (d6b6 > vdd/2 ? 1 : 0) + (d6b7 > vdd/2 ? 1 : 0) + (d6b8 > vdd/2 ? 1 : 0) + (d6b9 > vdd/2 ? 1 : 0) + (d6b10 > vdd/2 ? 1 : 0) + (d6b11 > vdd/2 ? 1 : 0) + (d6b12 > vdd/2 ? 1 : 0) + (d6b13 > vdd/2 ? 1 : 0) + (d6b14 > vdd/2 ? 1 : 0) + (d6b15 > vdd/2 ? 1 : 0)'
.meas tran wrong2 param='(d9b0 < vdd/2 ? 1 : 0) + (d9b1 < vdd/2 ? 1 : 0) + (d9b2 < vdd/2 ? 1 : 0) + (d9b3 < vdd/2 ? 1 : 0) + (d9b4 < vdd/2 ? 1 : 0) + (d9b5 < vdd/2 ? 1 : 0) + (d9b6 < vdd/2 ? 1 : 0) + (d9b7 < vdd/2 ? 1 : 0) + (d9b8 < vdd/2 ? 1 : 0) + (d9b9 < vdd/2 ? 1 : 0) + (d9b10 < vdd/2 ? 1 : 0) + (d9b11 < vdd/2 ? 1 : 0) + (d9b12 < vdd/2 ? 1 : 0) + (d9b13 < vdd/2 ? 1 : 0) + (d9b14 < vdd/2 ? 1 : 0) + (d9b15 < vdd/2 ? 1 : 0)'
.meas tran wrong3 param='(d12b0 > vdd/2 ? 1 : 0) + (d12b1 > vdd/2 ? 1 : 0) + (d12b2 > vdd/2 ? 1 : 0) + (d12b3 > vdd/2 ? 1 : 0) + (d12b4 > vdd/2 ? 1 : 0) + (d12b5 > vdd/2 ? 1 : 0) + (d12b6 > vdd/2 ? 1 : 0) + (d12b7 > vdd/2 ? 1 : 0) + (d12b8 > vdd/2 ? 1 : 0) + (d12b9 > vdd/2 ? 1 : 0) + (d12b10 > vdd/2 ? 1 : 0) + (d12b11 > vdd/2 ? 1 : 0) + (d12b12 > vdd/2 ? 1 : 0) + (d12b13 > vdd/2 ? 1 : 0) + (d12b14 > vdd/2 ? 1 : 0) + (d12b15 > vdd/2 ? 1 : 0)'
.meas tran wrong4 param='(d15b0 < vdd/2 ? 1 : 0) + (d15b1 < vdd/2 ? 1 : 0) + (d15b2 < vdd/2 ? 1 : 0) + (d15b3 < vdd/2 ? 1 : 0) + (d15b4 < vdd/2 ? 1 : 0) + (d15b5 < vdd/2 ? 1 : 0) + (d15b6 < vdd/2 ? 1 : 0) + (d15b7 < vdd/2 ? 1 : 0) + (d15b8 < vdd/2 ? 1 : 0) + (d15b9 < vdd/2 ? 1 : 0) + (d15b10 < vdd/2 ? 1 : 0) + (d15b11 < vdd/2 ? 1 : 0) + (d15b12 < vdd/2 ? 1 : 0) + (d15b13 < vdd/2 ? 1 : 0) + (d15b14 < vdd/2 ? 1 : 0) + (d15b15 < vdd/2 ? 1 : 0)'
.meas tran wrong5 param='(s2b0 > vdd/2 ? 1 : 0) + (s2b1 > vdd/2 ? 1 : 0) + (s2b2 > vdd/2 ? 1 : 0) + (s2b3 > vdd/2 ? 1 : 0) + (s2b4 > vdd/2 ? 1 : 0) + (s2b5 > vdd/2 ? 1 : 0) + (s2b6 > vdd/2 ? 1 : 0) + (s2b7 > vdd/2 ? 1 : 0) + (s2b8 > vdd/2 ? 1 : 0) + (s2b9 > vdd/2 ? 1 : 0) + (s2b10 > vdd/2 ? 1 : 0) + (s2b11 > vdd/2 ? 1 : 0) + (s2b12 > vdd/2 ? 1 : 0) + (s2b13 > vdd/2 ? 1 : 0) + (s2b14 > vdd/2 ? 1 : 0) + (s2b15 > vdd/2 ? 1 : 0)'
.meas tran wrong6 param='(w2b0 > vdd/2 ? 1 : 0) + (w2b1 > vdd/2 ? 1 : 0) + (w2b2 > vdd/2 ? 1 : 0) + (w2b3 > vdd/2 ? 1 : 0) + (w2b4 > vdd/2 ? 1 : 0) + (w2b5 > vdd/2 ? 1 : 0) + (w2b6 > vdd/2 ? 1 : 0) + (w2b7 > vdd/2 ? 1 : 0) + (w2b8 > vdd/2 ? 1 : 0) + (w2b9 > vdd/2 ? 1 : 0) + (w2b10 > vdd/2 ? 1 : 0) + (w2b11 > vdd/2 ? 1 : 0) + (w2b12 > vdd/2 ? 1 : 0) + (w2b13 > vdd/2 ? 1 : 0) + (w2b14 > vdd/2 ? 1 : 0) + (w2b15 > vdd/2 ? 1 : 0)'
.meas tran wrong7 param='(s5b0 < vdd/2 ? 1 : 0) + (s5b1 < vdd/2 ? 1 : 0) + (s5b2 < vdd/2 ? 1 : 0) + (s5b3 < vdd/2 ? 1 : 0) + (s5b4 < vdd/2 ? 1 : 0) + (s5b5 < vdd/2 ? 1 : 0) + (s5b6 < vdd/2 ? 1 : 0) + (s5b7 < vdd/2 ? 1 : 0) + (s5b8 < vdd/2 ? 1 : 0) + (s5b9 < vdd/2 ? 1 : 0) + (s5b10 < vdd/2 ? 1 : 0) + (s5b11 < vdd/2 ? 1 : 0) + (s5b12 < vdd/2 ? 1 : 0) + (s5b13 < vdd/2 ? 1 : 0) + (s5b14 < vdd/2 ? 1 : 0) + (s5b15 < vdd/2 ? 1 : 0)'
.meas tran wrong8 param='(w5b0 < vdd/2 ? 1 : 0) + (w5b1 < vdd/2 ? 1 : 0) + (w5b2 < vdd/2 ? 1 : 0) + (w5b3 < vdd/2 ? 1 : 0) + (w5b4 < vdd/2 ? 1 : 0) + (w5b5 < vdd/2 ? 1 : 0) + (w5b6 < vdd/2 ? 1 : 0) + (w5b7 < vdd/2 ? 1 : 0) + (w5b8 < vdd/2 ? 1 : 0) + (w5b9 < vdd/2 ? 1 : 0) + (w5b10 < vdd/2 ? 1 : 0) + (w5b11 < vdd/2 ? 1 : 0) + (w5b12 < vdd/2 ? 1 : 0) + (w5b13 < vdd/2 ? 1 : 0) + (w5b14 < vdd/2 ? 1 : 0) + (w5b15 < vdd/2 ? 1 : 0)'
.meas tran wrong9 param='(s8b0 > vdd/2 ? 1 : 0) + (s8b1 > vdd/2 ? 1 : 0) + (s8b2 > vdd/2 ? 1 : 0) + (s8b3 > vdd/2 ? 1 : 0) + (s8b4 > vdd/2 ? 1 : 0) + (s8b5 > vdd/2 ? 1 : 0) + (s8b6 > vdd/2 ? 1 : 0) + (s8b7 > vdd/2 ? 1 : 0) + (s8b8 > vdd/2 ? 1 : 0) + (s8b9 > vdd/2 ? 1 : 0) + (s8b10 > vdd/2 ? 1 : 0) + (s8b11 > vdd/2 ? 1 : 0) + (s8b12 > vdd/2 ? 1 : 0) + (s8b13 > vdd/2 ? 1 : 0) + (s8b14 > vdd/2 ? 1 : 0) + (s8b15 > vdd/2 ? 1 : 0)'
.meas tran wrong10 param='(w8b0 > vdd/2 ? 1 : 0) + (w8b1 > vdd/2 ? 1 : 0) + (w8b2 > vdd/2 ? 1 : 0) + (w8b3 > vdd/2 ? 1 : 0) + (w8b4 > vdd/2 ? 1 : 0) + (w8b5 > vdd/2 ? 1 : 0) + (w8b6 > vdd/2 ? 1 : 0) + (w8b7 > vdd/2 ? 1 : 0) + (w8b8 > vdd/2 ? 1 : 0) + (w8b9 > vdd/2 ? 1 : 0) + (w8b10 > vdd/2 ? 1 : 0) + (w8b11 > vdd/2 ? 1 : 0) + (w8b12 > vdd/2 ? 1 : 0) + (w8b13 > vdd/2 ? 1 : 0) + (w8b14 > vdd/2 ? 1 : 0) + (w8b15 > vdd/2 ? 1 : 0)'
.meas tran wrong11 param='(s11b0 < vdd/2 ? 1 : 0) + (s11b1 < vdd/2 ? 1 : 0) + (s11b2 < vdd/2 ? 1 : 0) + (s11b3 < vdd/2 ? 1 : 0) + (s11b4 < vdd/2 ? 1 : 0) + (s11b5 < vdd/2 ? 1 : 0) + (s11b6 < vdd/2 ? 1 : 0) + (s11b7 < vdd/2 ? 1 : 0) + (s11b8 < vdd/2 ? 1 : 0) + (s11b9 < vdd/2 ? 1 : 0) + (s11b10 < vdd/2 ? 1 : 0) + (s11b11 < vdd/2 ? 1 : 0) + (s11b12 < vdd/2 ? 1 : 0) + (s11b13 < vdd/2 ? 1 : 0) + (s11b14 < vdd/2 ? 1 : 0) + (s11b15 < vdd/2 ? 1 : 0)'
.meas tran wrong12 param='(w11b0 < vdd/2 ? 1 : 0) + (w11b1 < vdd/2 ? 1 : 0) + (w11b2 < vdd/2 ? 1 : 0) + (w11b3 < vdd/2 ? 1 : 0) + (w11b4 < vdd/2 ? 1 : 0) + (w11b5 < vdd/2 ? 1 : 0) + (w11b6 < vdd/2 ? 1 : 0) + (w11b7 < vdd/2 ? 1 : 0) + (w11b8 < vdd/2 ? 1 : 0) + (w11b9 < vdd/2 ? 1 : 0) + (w11b10 < vdd/2 ? 1 : 0) + (w11b11 < vdd/2 ? 1 : 0) + (w11b12 < vdd/2 ? 1 : 0) + (w11b13 < vdd/2 ? 1 : 0) + (w11b14 < vdd/2 ? 1 : 0) + (w11b15 < vdd/2 ? 1 : 0)'
.meas tran wrong13 param='(s14b0 > vdd/2 ? 1 : 0) + (s14b1 > vdd/2 ? 1 : 0) + (s14b2 > vdd/2 ? 1 : 0) + (s14b3 > vdd/2 ? 1 : 0) + (s14b4 > vdd/2 ? 1 : 0) + (s14b5 > vdd/2 ? 1 : 0) + (s14b6 > vdd/2 ? 1 : 0) + (s14b7 > vdd/2 ? 1 : 0) + (s14b8 > vdd/2 ? 1 : 0) + (s14b9 > vdd/2 ? 1 : 0) + (s14b10 > vdd/2 ? 1 : 0) + (s14b11 > vdd/2 ? 1 : 0) + (s14b12 > vdd/2 ? 1 : 0) + (s14b13 > vdd/2 ? 1 : 0) + (s14b14 > vdd/2 ? 1 : 0) + (s14b15 > vdd/2 ? 1 : 0)'
.meas tran wrong14 param='(w14b0 > vdd/2 ? 1 : 0) + (w14b1 > vdd/2 ? 1 : 0) + (w14b2 > vdd/2 ? 1 : 0) + (w14b3 > vdd/2 ? 1 : 0) + (w14b4 > vdd/2 ? 1 : 0) + (w14b5 > vdd/2 ? 1 : 0) + (w14b6 > vdd/2 ? 1 : 0) + (w14b7 > vdd/2 ? 1 : 0) + (w14b8 > vdd/2 ? 1 : 0) + (w14b9 > vdd/2 ? 1 : 0) + (w14b10 > vdd/2 ? 1 : 0) + (w14b11 > vdd/2 ? 1 : 0) + (w14b12 > vdd/2 ? 1 : 0) + (w14b13 > vdd/2 ? 1 : 0) + (w14b14 > vdd/2 ? 1 : 0) + (w14b15 > vdd/2 ? 1 : 0)'
.meas tran errors param='wrong0 + wrong1 + wrong2 + wrong3 + wrong4 + wrong5 + wrong6 + wrong7 + wrong8 + wrong9 + wrong10 + wrong11 + wrong12 + wrong13 + wrong14'
.meas tran checked param='240'
