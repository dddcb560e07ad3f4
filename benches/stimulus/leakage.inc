* ==============================================================================
* leakage.inc
* Every cell in the state, then standby
* ==============================================================================
* Written by scripts/gen_stimulus.py; edit the script, not this file.
* Cycles of 10 ns, first rising edge at 5 ns, run ends at 36 ns.
* 0:I 1:W15 2:I

* ------------------------------------------------------------------------------
* Pin sources, edges of 0.1 ns
* ------------------------------------------------------------------------------
vclk_s clk_s 0 pulse(0 {vdd} 4.950n 0.1n 0.1n 4.900n 10.0n 3)
vrst_n_s rst_n_s 0 pwl(0.000n 0 2.000n 0 2.100n {vdd})
vce_s ce_s 0 pwl(0.000n 0 9.950n 0 10.050n {vdd} 15.500n {vdd} 15.600n 0)
vwe_s we_s 0 pwl(0.000n 0 5.500n 0 5.600n {vdd} 15.500n {vdd} 15.600n 0)
vaddr0_s addr0_s 0 pwl(0.000n 0 5.500n 0 5.600n {vdd} 15.500n {vdd} 15.600n 0)
vaddr1_s addr1_s 0 pwl(0.000n 0 5.500n 0 5.600n {vdd} 15.500n {vdd} 15.600n 0)
vaddr2_s addr2_s 0 pwl(0.000n 0 5.500n 0 5.600n {vdd} 15.500n {vdd} 15.600n 0)
vaddr3_s addr3_s 0 pwl(0.000n 0 5.500n 0 5.600n {vdd} 15.500n {vdd} 15.600n 0)
vdin0_s din0_s 0 pwl(0.000n 0 5.500n 0 5.600n {state*vdd} 15.500n {state*vdd} 15.600n 0)
vdin1_s din1_s 0 pwl(0.000n 0 5.500n 0 5.600n {state*vdd} 15.500n {state*vdd} 15.600n 0)
vdin2_s din2_s 0 pwl(0.000n 0 5.500n 0 5.600n {state*vdd} 15.500n {state*vdd} 15.600n 0)
vdin3_s din3_s 0 pwl(0.000n 0 5.500n 0 5.600n {state*vdd} 15.500n {state*vdd} 15.600n 0)
vdin4_s din4_s 0 pwl(0.000n 0 5.500n 0 5.600n {state*vdd} 15.500n {state*vdd} 15.600n 0)
vdin5_s din5_s 0 pwl(0.000n 0 5.500n 0 5.600n {state*vdd} 15.500n {state*vdd} 15.600n 0)
vdin6_s din6_s 0 pwl(0.000n 0 5.500n 0 5.600n {state*vdd} 15.500n {state*vdd} 15.600n 0)
vdin7_s din7_s 0 pwl(0.000n 0 5.500n 0 5.600n {state*vdd} 15.500n {state*vdd} 15.600n 0)
vdin8_s din8_s 0 pwl(0.000n 0 5.500n 0 5.600n {state*vdd} 15.500n {state*vdd} 15.600n 0)
vdin9_s din9_s 0 pwl(0.000n 0 5.500n 0 5.600n {state*vdd} 15.500n {state*vdd} 15.600n 0)
vdin10_s din10_s 0 pwl(0.000n 0 5.500n 0 5.600n {state*vdd} 15.500n {state*vdd} 15.600n 0)
vdin11_s din11_s 0 pwl(0.000n 0 5.500n 0 5.600n {state*vdd} 15.500n {state*vdd} 15.600n 0)
vdin12_s din12_s 0 pwl(0.000n 0 5.500n 0 5.600n {state*vdd} 15.500n {state*vdd} 15.600n 0)
vdin13_s din13_s 0 pwl(0.000n 0 5.500n 0 5.600n {state*vdd} 15.500n {state*vdd} 15.600n 0)
vdin14_s din14_s 0 pwl(0.000n 0 5.500n 0 5.600n {state*vdd} 15.500n {state*vdd} 15.600n 0)
vdin15_s din15_s 0 pwl(0.000n 0 5.500n 0 5.600n {state*vdd} 15.500n {state*vdd} 15.600n 0)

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
* Initial state: every storage cell holds state
* ------------------------------------------------------------------------------
.ic v(xdut.xarr.xr0c0.q)={state*vdd} v(xdut.xarr.xr0c0.qb1)={vdd-state*vdd} v(xdut.xarr.xr0c0.qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr0c1.q)={state*vdd} v(xdut.xarr.xr0c1.qb1)={vdd-state*vdd} v(xdut.xarr.xr0c1.qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr0c2.q)={state*vdd} v(xdut.xarr.xr0c2.qb1)={vdd-state*vdd} v(xdut.xarr.xr0c2.qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr0c3.q)={state*vdd} v(xdut.xarr.xr0c3.qb1)={vdd-state*vdd} v(xdut.xarr.xr0c3.qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr0c4.q)={state*vdd} v(xdut.xarr.xr0c4.qb1)={vdd-state*vdd} v(xdut.xarr.xr0c4.qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr0c5.q)={state*vdd} v(xdut.xarr.xr0c5.qb1)={vdd-state*vdd} v(xdut.xarr.xr0c5.qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr0c6.q)={state*vdd} v(xdut.xarr.xr0c6.qb1)={vdd-state*vdd} v(xdut.xarr.xr0c6.qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr0c7.q)={state*vdd} v(xdut.xarr.xr0c7.qb1)={vdd-state*vdd} v(xdut.xarr.xr0c7.qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr0c8.q)={state*vdd} v(xdut.xarr.xr0c8.qb1)={vdd-state*vdd} v(xdut.xarr.xr0c8.qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr0c9.q)={state*vdd} v(xdut.xarr.xr0c9.qb1)={vdd-state*vdd} v(xdut.xarr.xr0c9.qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr0c10.q)={state*vdd} v(xdut.xarr.xr0c10.qb1)={vdd-state*vdd} v(xdut.xarr.xr0c10.qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr0c11.q)={state*vdd} v(xdut.xarr.xr0c11.qb1)={vdd-state*vdd} v(xdut.xarr.xr0c11.qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr0c12.q)={state*vdd} v(xdut.xarr.xr0c12.qb1)={vdd-state*vdd} v(xdut.xarr.xr0c12.qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr0c13.q)={state*vdd} v(xdut.xarr.xr0c13.qb1)={vdd-state*vdd} v(xdut.xarr.xr0c13.qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr0c14.q)={state*vdd} v(xdut.xarr.xr0c14.qb1)={vdd-state*vdd} v(xdut.xarr.xr0c14.qb2)={vdd-state*vdd}
.ic v(xdut.xcore.xr0_q)={state*vdd} v(xdut.xcore.xr0_qb1)={vdd-state*vdd} v(xdut.xcore.xr0_qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr1c0.q)={state*vdd} v(xdut.xarr.xr1c0.qb1)={vdd-state*vdd} v(xdut.xarr.xr1c0.qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr1c1.q)={state*vdd} v(xdut.xarr.xr1c1.qb1)={vdd-state*vdd} v(xdut.xarr.xr1c1.qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr1c2.q)={state*vdd} v(xdut.xarr.xr1c2.qb1)={vdd-state*vdd} v(xdut.xarr.xr1c2.qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr1c3.q)={state*vdd} v(xdut.xarr.xr1c3.qb1)={vdd-state*vdd} v(xdut.xarr.xr1c3.qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr1c4.q)={state*vdd} v(xdut.xarr.xr1c4.qb1)={vdd-state*vdd} v(xdut.xarr.xr1c4.qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr1c5.q)={state*vdd} v(xdut.xarr.xr1c5.qb1)={vdd-state*vdd} v(xdut.xarr.xr1c5.qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr1c6.q)={state*vdd} v(xdut.xarr.xr1c6.qb1)={vdd-state*vdd} v(xdut.xarr.xr1c6.qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr1c7.q)={state*vdd} v(xdut.xarr.xr1c7.qb1)={vdd-state*vdd} v(xdut.xarr.xr1c7.qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr1c8.q)={state*vdd} v(xdut.xarr.xr1c8.qb1)={vdd-state*vdd} v(xdut.xarr.xr1c8.qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr1c9.q)={state*vdd} v(xdut.xarr.xr1c9.qb1)={vdd-state*vdd} v(xdut.xarr.xr1c9.qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr1c10.q)={state*vdd} v(xdut.xarr.xr1c10.qb1)={vdd-state*vdd} v(xdut.xarr.xr1c10.qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr1c11.q)={state*vdd} v(xdut.xarr.xr1c11.qb1)={vdd-state*vdd} v(xdut.xarr.xr1c11.qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr1c12.q)={state*vdd} v(xdut.xarr.xr1c12.qb1)={vdd-state*vdd} v(xdut.xarr.xr1c12.qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr1c13.q)={state*vdd} v(xdut.xarr.xr1c13.qb1)={vdd-state*vdd} v(xdut.xarr.xr1c13.qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr1c14.q)={state*vdd} v(xdut.xarr.xr1c14.qb1)={vdd-state*vdd} v(xdut.xarr.xr1c14.qb2)={vdd-state*vdd}
.ic v(xdut.xcore.xr1_q)={state*vdd} v(xdut.xcore.xr1_qb1)={vdd-state*vdd} v(xdut.xcore.xr1_qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr2c0.q)={state*vdd} v(xdut.xarr.xr2c0.qb1)={vdd-state*vdd} v(xdut.xarr.xr2c0.qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr2c1.q)={state*vdd} v(xdut.xarr.xr2c1.qb1)={vdd-state*vdd} v(xdut.xarr.xr2c1.qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr2c2.q)={state*vdd} v(xdut.xarr.xr2c2.qb1)={vdd-state*vdd} v(xdut.xarr.xr2c2.qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr2c3.q)={state*vdd} v(xdut.xarr.xr2c3.qb1)={vdd-state*vdd} v(xdut.xarr.xr2c3.qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr2c4.q)={state*vdd} v(xdut.xarr.xr2c4.qb1)={vdd-state*vdd} v(xdut.xarr.xr2c4.qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr2c5.q)={state*vdd} v(xdut.xarr.xr2c5.qb1)={vdd-state*vdd} v(xdut.xarr.xr2c5.qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr2c6.q)={state*vdd} v(xdut.xarr.xr2c6.qb1)={vdd-state*vdd} v(xdut.xarr.xr2c6.qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr2c7.q)={state*vdd} v(xdut.xarr.xr2c7.qb1)={vdd-state*vdd} v(xdut.xarr.xr2c7.qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr2c8.q)={state*vdd} v(xdut.xarr.xr2c8.qb1)={vdd-state*vdd} v(xdut.xarr.xr2c8.qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr2c9.q)={state*vdd} v(xdut.xarr.xr2c9.qb1)={vdd-state*vdd} v(xdut.xarr.xr2c9.qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr2c10.q)={state*vdd} v(xdut.xarr.xr2c10.qb1)={vdd-state*vdd} v(xdut.xarr.xr2c10.qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr2c11.q)={state*vdd} v(xdut.xarr.xr2c11.qb1)={vdd-state*vdd} v(xdut.xarr.xr2c11.qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr2c12.q)={state*vdd} v(xdut.xarr.xr2c12.qb1)={vdd-state*vdd} v(xdut.xarr.xr2c12.qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr2c13.q)={state*vdd} v(xdut.xarr.xr2c13.qb1)={vdd-state*vdd} v(xdut.xarr.xr2c13.qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr2c14.q)={state*vdd} v(xdut.xarr.xr2c14.qb1)={vdd-state*vdd} v(xdut.xarr.xr2c14.qb2)={vdd-state*vdd}
.ic v(xdut.xcore.xr2_q)={state*vdd} v(xdut.xcore.xr2_qb1)={vdd-state*vdd} v(xdut.xcore.xr2_qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr3c0.q)={state*vdd} v(xdut.xarr.xr3c0.qb1)={vdd-state*vdd} v(xdut.xarr.xr3c0.qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr3c1.q)={state*vdd} v(xdut.xarr.xr3c1.qb1)={vdd-state*vdd} v(xdut.xarr.xr3c1.qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr3c2.q)={state*vdd} v(xdut.xarr.xr3c2.qb1)={vdd-state*vdd} v(xdut.xarr.xr3c2.qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr3c3.q)={state*vdd} v(xdut.xarr.xr3c3.qb1)={vdd-state*vdd} v(xdut.xarr.xr3c3.qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr3c4.q)={state*vdd} v(xdut.xarr.xr3c4.qb1)={vdd-state*vdd} v(xdut.xarr.xr3c4.qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr3c5.q)={state*vdd} v(xdut.xarr.xr3c5.qb1)={vdd-state*vdd} v(xdut.xarr.xr3c5.qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr3c6.q)={state*vdd} v(xdut.xarr.xr3c6.qb1)={vdd-state*vdd} v(xdut.xarr.xr3c6.qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr3c7.q)={state*vdd} v(xdut.xarr.xr3c7.qb1)={vdd-state*vdd} v(xdut.xarr.xr3c7.qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr3c8.q)={state*vdd} v(xdut.xarr.xr3c8.qb1)={vdd-state*vdd} v(xdut.xarr.xr3c8.qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr3c9.q)={state*vdd} v(xdut.xarr.xr3c9.qb1)={vdd-state*vdd} v(xdut.xarr.xr3c9.qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr3c10.q)={state*vdd} v(xdut.xarr.xr3c10.qb1)={vdd-state*vdd} v(xdut.xarr.xr3c10.qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr3c11.q)={state*vdd} v(xdut.xarr.xr3c11.qb1)={vdd-state*vdd} v(xdut.xarr.xr3c11.qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr3c12.q)={state*vdd} v(xdut.xarr.xr3c12.qb1)={vdd-state*vdd} v(xdut.xarr.xr3c12.qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr3c13.q)={state*vdd} v(xdut.xarr.xr3c13.qb1)={vdd-state*vdd} v(xdut.xarr.xr3c13.qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr3c14.q)={state*vdd} v(xdut.xarr.xr3c14.qb1)={vdd-state*vdd} v(xdut.xarr.xr3c14.qb2)={vdd-state*vdd}
.ic v(xdut.xcore.xr3_q)={state*vdd} v(xdut.xcore.xr3_qb1)={vdd-state*vdd} v(xdut.xcore.xr3_qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr4c0.q)={state*vdd} v(xdut.xarr.xr4c0.qb1)={vdd-state*vdd} v(xdut.xarr.xr4c0.qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr4c1.q)={state*vdd} v(xdut.xarr.xr4c1.qb1)={vdd-state*vdd} v(xdut.xarr.xr4c1.qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr4c2.q)={state*vdd} v(xdut.xarr.xr4c2.qb1)={vdd-state*vdd} v(xdut.xarr.xr4c2.qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr4c3.q)={state*vdd} v(xdut.xarr.xr4c3.qb1)={vdd-state*vdd} v(xdut.xarr.xr4c3.qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr4c4.q)={state*vdd} v(xdut.xarr.xr4c4.qb1)={vdd-state*vdd} v(xdut.xarr.xr4c4.qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr4c5.q)={state*vdd} v(xdut.xarr.xr4c5.qb1)={vdd-state*vdd} v(xdut.xarr.xr4c5.qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr4c6.q)={state*vdd} v(xdut.xarr.xr4c6.qb1)={vdd-state*vdd} v(xdut.xarr.xr4c6.qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr4c7.q)={state*vdd} v(xdut.xarr.xr4c7.qb1)={vdd-state*vdd} v(xdut.xarr.xr4c7.qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr4c8.q)={state*vdd} v(xdut.xarr.xr4c8.qb1)={vdd-state*vdd} v(xdut.xarr.xr4c8.qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr4c9.q)={state*vdd} v(xdut.xarr.xr4c9.qb1)={vdd-state*vdd} v(xdut.xarr.xr4c9.qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr4c10.q)={state*vdd} v(xdut.xarr.xr4c10.qb1)={vdd-state*vdd} v(xdut.xarr.xr4c10.qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr4c11.q)={state*vdd} v(xdut.xarr.xr4c11.qb1)={vdd-state*vdd} v(xdut.xarr.xr4c11.qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr4c12.q)={state*vdd} v(xdut.xarr.xr4c12.qb1)={vdd-state*vdd} v(xdut.xarr.xr4c12.qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr4c13.q)={state*vdd} v(xdut.xarr.xr4c13.qb1)={vdd-state*vdd} v(xdut.xarr.xr4c13.qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr4c14.q)={state*vdd} v(xdut.xarr.xr4c14.qb1)={vdd-state*vdd} v(xdut.xarr.xr4c14.qb2)={vdd-state*vdd}
.ic v(xdut.xcore.xr4_q)={state*vdd} v(xdut.xcore.xr4_qb1)={vdd-state*vdd} v(xdut.xcore.xr4_qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr5c0.q)={state*vdd} v(xdut.xarr.xr5c0.qb1)={vdd-state*vdd} v(xdut.xarr.xr5c0.qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr5c1.q)={state*vdd} v(xdut.xarr.xr5c1.qb1)={vdd-state*vdd} v(xdut.xarr.xr5c1.qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr5c2.q)={state*vdd} v(xdut.xarr.xr5c2.qb1)={vdd-state*vdd} v(xdut.xarr.xr5c2.qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr5c3.q)={state*vdd} v(xdut.xarr.xr5c3.qb1)={vdd-state*vdd} v(xdut.xarr.xr5c3.qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr5c4.q)={state*vdd} v(xdut.xarr.xr5c4.qb1)={vdd-state*vdd} v(xdut.xarr.xr5c4.qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr5c5.q)={state*vdd} v(xdut.xarr.xr5c5.qb1)={vdd-state*vdd} v(xdut.xarr.xr5c5.qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr5c6.q)={state*vdd} v(xdut.xarr.xr5c6.qb1)={vdd-state*vdd} v(xdut.xarr.xr5c6.qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr5c7.q)={state*vdd} v(xdut.xarr.xr5c7.qb1)={vdd-state*vdd} v(xdut.xarr.xr5c7.qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr5c8.q)={state*vdd} v(xdut.xarr.xr5c8.qb1)={vdd-state*vdd} v(xdut.xarr.xr5c8.qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr5c9.q)={state*vdd} v(xdut.xarr.xr5c9.qb1)={vdd-state*vdd} v(xdut.xarr.xr5c9.qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr5c10.q)={state*vdd} v(xdut.xarr.xr5c10.qb1)={vdd-state*vdd} v(xdut.xarr.xr5c10.qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr5c11.q)={state*vdd} v(xdut.xarr.xr5c11.qb1)={vdd-state*vdd} v(xdut.xarr.xr5c11.qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr5c12.q)={state*vdd} v(xdut.xarr.xr5c12.qb1)={vdd-state*vdd} v(xdut.xarr.xr5c12.qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr5c13.q)={state*vdd} v(xdut.xarr.xr5c13.qb1)={vdd-state*vdd} v(xdut.xarr.xr5c13.qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr5c14.q)={state*vdd} v(xdut.xarr.xr5c14.qb1)={vdd-state*vdd} v(xdut.xarr.xr5c14.qb2)={vdd-state*vdd}
.ic v(xdut.xcore.xr5_q)={state*vdd} v(xdut.xcore.xr5_qb1)={vdd-state*vdd} v(xdut.xcore.xr5_qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr6c0.q)={state*vdd} v(xdut.xarr.xr6c0.qb1)={vdd-state*vdd} v(xdut.xarr.xr6c0.qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr6c1.q)={state*vdd} v(xdut.xarr.xr6c1.qb1)={vdd-state*vdd} v(xdut.xarr.xr6c1.qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr6c2.q)={state*vdd} v(xdut.xarr.xr6c2.qb1)={vdd-state*vdd} v(xdut.xarr.xr6c2.qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr6c3.q)={state*vdd} v(xdut.xarr.xr6c3.qb1)={vdd-state*vdd} v(xdut.xarr.xr6c3.qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr6c4.q)={state*vdd} v(xdut.xarr.xr6c4.qb1)={vdd-state*vdd} v(xdut.xarr.xr6c4.qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr6c5.q)={state*vdd} v(xdut.xarr.xr6c5.qb1)={vdd-state*vdd} v(xdut.xarr.xr6c5.qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr6c6.q)={state*vdd} v(xdut.xarr.xr6c6.qb1)={vdd-state*vdd} v(xdut.xarr.xr6c6.qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr6c7.q)={state*vdd} v(xdut.xarr.xr6c7.qb1)={vdd-state*vdd} v(xdut.xarr.xr6c7.qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr6c8.q)={state*vdd} v(xdut.xarr.xr6c8.qb1)={vdd-state*vdd} v(xdut.xarr.xr6c8.qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr6c9.q)={state*vdd} v(xdut.xarr.xr6c9.qb1)={vdd-state*vdd} v(xdut.xarr.xr6c9.qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr6c10.q)={state*vdd} v(xdut.xarr.xr6c10.qb1)={vdd-state*vdd} v(xdut.xarr.xr6c10.qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr6c11.q)={state*vdd} v(xdut.xarr.xr6c11.qb1)={vdd-state*vdd} v(xdut.xarr.xr6c11.qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr6c12.q)={state*vdd} v(xdut.xarr.xr6c12.qb1)={vdd-state*vdd} v(xdut.xarr.xr6c12.qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr6c13.q)={state*vdd} v(xdut.xarr.xr6c13.qb1)={vdd-state*vdd} v(xdut.xarr.xr6c13.qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr6c14.q)={state*vdd} v(xdut.xarr.xr6c14.qb1)={vdd-state*vdd} v(xdut.xarr.xr6c14.qb2)={vdd-state*vdd}
.ic v(xdut.xcore.xr6_q)={state*vdd} v(xdut.xcore.xr6_qb1)={vdd-state*vdd} v(xdut.xcore.xr6_qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr7c0.q)={state*vdd} v(xdut.xarr.xr7c0.qb1)={vdd-state*vdd} v(xdut.xarr.xr7c0.qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr7c1.q)={state*vdd} v(xdut.xarr.xr7c1.qb1)={vdd-state*vdd} v(xdut.xarr.xr7c1.qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr7c2.q)={state*vdd} v(xdut.xarr.xr7c2.qb1)={vdd-state*vdd} v(xdut.xarr.xr7c2.qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr7c3.q)={state*vdd} v(xdut.xarr.xr7c3.qb1)={vdd-state*vdd} v(xdut.xarr.xr7c3.qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr7c4.q)={state*vdd} v(xdut.xarr.xr7c4.qb1)={vdd-state*vdd} v(xdut.xarr.xr7c4.qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr7c5.q)={state*vdd} v(xdut.xarr.xr7c5.qb1)={vdd-state*vdd} v(xdut.xarr.xr7c5.qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr7c6.q)={state*vdd} v(xdut.xarr.xr7c6.qb1)={vdd-state*vdd} v(xdut.xarr.xr7c6.qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr7c7.q)={state*vdd} v(xdut.xarr.xr7c7.qb1)={vdd-state*vdd} v(xdut.xarr.xr7c7.qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr7c8.q)={state*vdd} v(xdut.xarr.xr7c8.qb1)={vdd-state*vdd} v(xdut.xarr.xr7c8.qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr7c9.q)={state*vdd} v(xdut.xarr.xr7c9.qb1)={vdd-state*vdd} v(xdut.xarr.xr7c9.qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr7c10.q)={state*vdd} v(xdut.xarr.xr7c10.qb1)={vdd-state*vdd} v(xdut.xarr.xr7c10.qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr7c11.q)={state*vdd} v(xdut.xarr.xr7c11.qb1)={vdd-state*vdd} v(xdut.xarr.xr7c11.qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr7c12.q)={state*vdd} v(xdut.xarr.xr7c12.qb1)={vdd-state*vdd} v(xdut.xarr.xr7c12.qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr7c13.q)={state*vdd} v(xdut.xarr.xr7c13.qb1)={vdd-state*vdd} v(xdut.xarr.xr7c13.qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr7c14.q)={state*vdd} v(xdut.xarr.xr7c14.qb1)={vdd-state*vdd} v(xdut.xarr.xr7c14.qb2)={vdd-state*vdd}
.ic v(xdut.xcore.xr7_q)={state*vdd} v(xdut.xcore.xr7_qb1)={vdd-state*vdd} v(xdut.xcore.xr7_qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr8c0.q)={state*vdd} v(xdut.xarr.xr8c0.qb1)={vdd-state*vdd} v(xdut.xarr.xr8c0.qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr8c1.q)={state*vdd} v(xdut.xarr.xr8c1.qb1)={vdd-state*vdd} v(xdut.xarr.xr8c1.qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr8c2.q)={state*vdd} v(xdut.xarr.xr8c2.qb1)={vdd-state*vdd} v(xdut.xarr.xr8c2.qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr8c3.q)={state*vdd} v(xdut.xarr.xr8c3.qb1)={vdd-state*vdd} v(xdut.xarr.xr8c3.qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr8c4.q)={state*vdd} v(xdut.xarr.xr8c4.qb1)={vdd-state*vdd} v(xdut.xarr.xr8c4.qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr8c5.q)={state*vdd} v(xdut.xarr.xr8c5.qb1)={vdd-state*vdd} v(xdut.xarr.xr8c5.qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr8c6.q)={state*vdd} v(xdut.xarr.xr8c6.qb1)={vdd-state*vdd} v(xdut.xarr.xr8c6.qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr8c7.q)={state*vdd} v(xdut.xarr.xr8c7.qb1)={vdd-state*vdd} v(xdut.xarr.xr8c7.qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr8c8.q)={state*vdd} v(xdut.xarr.xr8c8.qb1)={vdd-state*vdd} v(xdut.xarr.xr8c8.qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr8c9.q)={state*vdd} v(xdut.xarr.xr8c9.qb1)={vdd-state*vdd} v(xdut.xarr.xr8c9.qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr8c10.q)={state*vdd} v(xdut.xarr.xr8c10.qb1)={vdd-state*vdd} v(xdut.xarr.xr8c10.qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr8c11.q)={state*vdd} v(xdut.xarr.xr8c11.qb1)={vdd-state*vdd} v(xdut.xarr.xr8c11.qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr8c12.q)={state*vdd} v(xdut.xarr.xr8c12.qb1)={vdd-state*vdd} v(xdut.xarr.xr8c12.qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr8c13.q)={state*vdd} v(xdut.xarr.xr8c13.qb1)={vdd-state*vdd} v(xdut.xarr.xr8c13.qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr8c14.q)={state*vdd} v(xdut.xarr.xr8c14.qb1)={vdd-state*vdd} v(xdut.xarr.xr8c14.qb2)={vdd-state*vdd}
.ic v(xdut.xcore.xr8_q)={state*vdd} v(xdut.xcore.xr8_qb1)={vdd-state*vdd} v(xdut.xcore.xr8_qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr9c0.q)={state*vdd} v(xdut.xarr.xr9c0.qb1)={vdd-state*vdd} v(xdut.xarr.xr9c0.qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr9c1.q)={state*vdd} v(xdut.xarr.xr9c1.qb1)={vdd-state*vdd} v(xdut.xarr.xr9c1.qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr9c2.q)={state*vdd} v(xdut.xarr.xr9c2.qb1)={vdd-state*vdd} v(xdut.xarr.xr9c2.qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr9c3.q)={state*vdd} v(xdut.xarr.xr9c3.qb1)={vdd-state*vdd} v(xdut.xarr.xr9c3.qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr9c4.q)={state*vdd} v(xdut.xarr.xr9c4.qb1)={vdd-state*vdd} v(xdut.xarr.xr9c4.qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr9c5.q)={state*vdd} v(xdut.xarr.xr9c5.qb1)={vdd-state*vdd} v(xdut.xarr.xr9c5.qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr9c6.q)={state*vdd} v(xdut.xarr.xr9c6.qb1)={vdd-state*vdd} v(xdut.xarr.xr9c6.qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr9c7.q)={state*vdd} v(xdut.xarr.xr9c7.qb1)={vdd-state*vdd} v(xdut.xarr.xr9c7.qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr9c8.q)={state*vdd} v(xdut.xarr.xr9c8.qb1)={vdd-state*vdd} v(xdut.xarr.xr9c8.qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr9c9.q)={state*vdd} v(xdut.xarr.xr9c9.qb1)={vdd-state*vdd} v(xdut.xarr.xr9c9.qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr9c10.q)={state*vdd} v(xdut.xarr.xr9c10.qb1)={vdd-state*vdd} v(xdut.xarr.xr9c10.qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr9c11.q)={state*vdd} v(xdut.xarr.xr9c11.qb1)={vdd-state*vdd} v(xdut.xarr.xr9c11.qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr9c12.q)={state*vdd} v(xdut.xarr.xr9c12.qb1)={vdd-state*vdd} v(xdut.xarr.xr9c12.qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr9c13.q)={state*vdd} v(xdut.xarr.xr9c13.qb1)={vdd-state*vdd} v(xdut.xarr.xr9c13.qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr9c14.q)={state*vdd} v(xdut.xarr.xr9c14.qb1)={vdd-state*vdd} v(xdut.xarr.xr9c14.qb2)={vdd-state*vdd}
.ic v(xdut.xcore.xr9_q)={state*vdd} v(xdut.xcore.xr9_qb1)={vdd-state*vdd} v(xdut.xcore.xr9_qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr10c0.q)={state*vdd} v(xdut.xarr.xr10c0.qb1)={vdd-state*vdd} v(xdut.xarr.xr10c0.qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr10c1.q)={state*vdd} v(xdut.xarr.xr10c1.qb1)={vdd-state*vdd} v(xdut.xarr.xr10c1.qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr10c2.q)={state*vdd} v(xdut.xarr.xr10c2.qb1)={vdd-state*vdd} v(xdut.xarr.xr10c2.qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr10c3.q)={state*vdd} v(xdut.xarr.xr10c3.qb1)={vdd-state*vdd} v(xdut.xarr.xr10c3.qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr10c4.q)={state*vdd} v(xdut.xarr.xr10c4.qb1)={vdd-state*vdd} v(xdut.xarr.xr10c4.qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr10c5.q)={state*vdd} v(xdut.xarr.xr10c5.qb1)={vdd-state*vdd} v(xdut.xarr.xr10c5.qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr10c6.q)={state*vdd} v(xdut.xarr.xr10c6.qb1)={vdd-state*vdd} v(xdut.xarr.xr10c6.qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr10c7.q)={state*vdd} v(xdut.xarr.xr10c7.qb1)={vdd-state*vdd} v(xdut.xarr.xr10c7.qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr10c8.q)={state*vdd} v(xdut.xarr.xr10c8.qb1)={vdd-state*vdd} v(xdut.xarr.xr10c8.qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr10c9.q)={state*vdd} v(xdut.xarr.xr10c9.qb1)={vdd-state*vdd} v(xdut.xarr.xr10c9.qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr10c10.q)={state*vdd} v(xdut.xarr.xr10c10.qb1)={vdd-state*vdd} v(xdut.xarr.xr10c10.qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr10c11.q)={state*vdd} v(xdut.xarr.xr10c11.qb1)={vdd-state*vdd} v(xdut.xarr.xr10c11.qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr10c12.q)={state*vdd} v(xdut.xarr.xr10c12.qb1)={vdd-state*vdd} v(xdut.xarr.xr10c12.qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr10c13.q)={state*vdd} v(xdut.xarr.xr10c13.qb1)={vdd-state*vdd} v(xdut.xarr.xr10c13.qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr10c14.q)={state*vdd} v(xdut.xarr.xr10c14.qb1)={vdd-state*vdd} v(xdut.xarr.xr10c14.qb2)={vdd-state*vdd}
.ic v(xdut.xcore.xr10_q)={state*vdd} v(xdut.xcore.xr10_qb1)={vdd-state*vdd} v(xdut.xcore.xr10_qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr11c0.q)={state*vdd} v(xdut.xarr.xr11c0.qb1)={vdd-state*vdd} v(xdut.xarr.xr11c0.qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr11c1.q)={state*vdd} v(xdut.xarr.xr11c1.qb1)={vdd-state*vdd} v(xdut.xarr.xr11c1.qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr11c2.q)={state*vdd} v(xdut.xarr.xr11c2.qb1)={vdd-state*vdd} v(xdut.xarr.xr11c2.qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr11c3.q)={state*vdd} v(xdut.xarr.xr11c3.qb1)={vdd-state*vdd} v(xdut.xarr.xr11c3.qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr11c4.q)={state*vdd} v(xdut.xarr.xr11c4.qb1)={vdd-state*vdd} v(xdut.xarr.xr11c4.qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr11c5.q)={state*vdd} v(xdut.xarr.xr11c5.qb1)={vdd-state*vdd} v(xdut.xarr.xr11c5.qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr11c6.q)={state*vdd} v(xdut.xarr.xr11c6.qb1)={vdd-state*vdd} v(xdut.xarr.xr11c6.qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr11c7.q)={state*vdd} v(xdut.xarr.xr11c7.qb1)={vdd-state*vdd} v(xdut.xarr.xr11c7.qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr11c8.q)={state*vdd} v(xdut.xarr.xr11c8.qb1)={vdd-state*vdd} v(xdut.xarr.xr11c8.qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr11c9.q)={state*vdd} v(xdut.xarr.xr11c9.qb1)={vdd-state*vdd} v(xdut.xarr.xr11c9.qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr11c10.q)={state*vdd} v(xdut.xarr.xr11c10.qb1)={vdd-state*vdd} v(xdut.xarr.xr11c10.qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr11c11.q)={state*vdd} v(xdut.xarr.xr11c11.qb1)={vdd-state*vdd} v(xdut.xarr.xr11c11.qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr11c12.q)={state*vdd} v(xdut.xarr.xr11c12.qb1)={vdd-state*vdd} v(xdut.xarr.xr11c12.qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr11c13.q)={state*vdd} v(xdut.xarr.xr11c13.qb1)={vdd-state*vdd} v(xdut.xarr.xr11c13.qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr11c14.q)={state*vdd} v(xdut.xarr.xr11c14.qb1)={vdd-state*vdd} v(xdut.xarr.xr11c14.qb2)={vdd-state*vdd}
.ic v(xdut.xcore.xr11_q)={state*vdd} v(xdut.xcore.xr11_qb1)={vdd-state*vdd} v(xdut.xcore.xr11_qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr12c0.q)={state*vdd} v(xdut.xarr.xr12c0.qb1)={vdd-state*vdd} v(xdut.xarr.xr12c0.qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr12c1.q)={state*vdd} v(xdut.xarr.xr12c1.qb1)={vdd-state*vdd} v(xdut.xarr.xr12c1.qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr12c2.q)={state*vdd} v(xdut.xarr.xr12c2.qb1)={vdd-state*vdd} v(xdut.xarr.xr12c2.qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr12c3.q)={state*vdd} v(xdut.xarr.xr12c3.qb1)={vdd-state*vdd} v(xdut.xarr.xr12c3.qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr12c4.q)={state*vdd} v(xdut.xarr.xr12c4.qb1)={vdd-state*vdd} v(xdut.xarr.xr12c4.qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr12c5.q)={state*vdd} v(xdut.xarr.xr12c5.qb1)={vdd-state*vdd} v(xdut.xarr.xr12c5.qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr12c6.q)={state*vdd} v(xdut.xarr.xr12c6.qb1)={vdd-state*vdd} v(xdut.xarr.xr12c6.qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr12c7.q)={state*vdd} v(xdut.xarr.xr12c7.qb1)={vdd-state*vdd} v(xdut.xarr.xr12c7.qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr12c8.q)={state*vdd} v(xdut.xarr.xr12c8.qb1)={vdd-state*vdd} v(xdut.xarr.xr12c8.qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr12c9.q)={state*vdd} v(xdut.xarr.xr12c9.qb1)={vdd-state*vdd} v(xdut.xarr.xr12c9.qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr12c10.q)={state*vdd} v(xdut.xarr.xr12c10.qb1)={vdd-state*vdd} v(xdut.xarr.xr12c10.qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr12c11.q)={state*vdd} v(xdut.xarr.xr12c11.qb1)={vdd-state*vdd} v(xdut.xarr.xr12c11.qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr12c12.q)={state*vdd} v(xdut.xarr.xr12c12.qb1)={vdd-state*vdd} v(xdut.xarr.xr12c12.qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr12c13.q)={state*vdd} v(xdut.xarr.xr12c13.qb1)={vdd-state*vdd} v(xdut.xarr.xr12c13.qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr12c14.q)={state*vdd} v(xdut.xarr.xr12c14.qb1)={vdd-state*vdd} v(xdut.xarr.xr12c14.qb2)={vdd-state*vdd}
.ic v(xdut.xcore.xr12_q)={state*vdd} v(xdut.xcore.xr12_qb1)={vdd-state*vdd} v(xdut.xcore.xr12_qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr13c0.q)={state*vdd} v(xdut.xarr.xr13c0.qb1)={vdd-state*vdd} v(xdut.xarr.xr13c0.qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr13c1.q)={state*vdd} v(xdut.xarr.xr13c1.qb1)={vdd-state*vdd} v(xdut.xarr.xr13c1.qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr13c2.q)={state*vdd} v(xdut.xarr.xr13c2.qb1)={vdd-state*vdd} v(xdut.xarr.xr13c2.qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr13c3.q)={state*vdd} v(xdut.xarr.xr13c3.qb1)={vdd-state*vdd} v(xdut.xarr.xr13c3.qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr13c4.q)={state*vdd} v(xdut.xarr.xr13c4.qb1)={vdd-state*vdd} v(xdut.xarr.xr13c4.qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr13c5.q)={state*vdd} v(xdut.xarr.xr13c5.qb1)={vdd-state*vdd} v(xdut.xarr.xr13c5.qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr13c6.q)={state*vdd} v(xdut.xarr.xr13c6.qb1)={vdd-state*vdd} v(xdut.xarr.xr13c6.qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr13c7.q)={state*vdd} v(xdut.xarr.xr13c7.qb1)={vdd-state*vdd} v(xdut.xarr.xr13c7.qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr13c8.q)={state*vdd} v(xdut.xarr.xr13c8.qb1)={vdd-state*vdd} v(xdut.xarr.xr13c8.qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr13c9.q)={state*vdd} v(xdut.xarr.xr13c9.qb1)={vdd-state*vdd} v(xdut.xarr.xr13c9.qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr13c10.q)={state*vdd} v(xdut.xarr.xr13c10.qb1)={vdd-state*vdd} v(xdut.xarr.xr13c10.qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr13c11.q)={state*vdd} v(xdut.xarr.xr13c11.qb1)={vdd-state*vdd} v(xdut.xarr.xr13c11.qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr13c12.q)={state*vdd} v(xdut.xarr.xr13c12.qb1)={vdd-state*vdd} v(xdut.xarr.xr13c12.qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr13c13.q)={state*vdd} v(xdut.xarr.xr13c13.qb1)={vdd-state*vdd} v(xdut.xarr.xr13c13.qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr13c14.q)={state*vdd} v(xdut.xarr.xr13c14.qb1)={vdd-state*vdd} v(xdut.xarr.xr13c14.qb2)={vdd-state*vdd}
.ic v(xdut.xcore.xr13_q)={state*vdd} v(xdut.xcore.xr13_qb1)={vdd-state*vdd} v(xdut.xcore.xr13_qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr14c0.q)={state*vdd} v(xdut.xarr.xr14c0.qb1)={vdd-state*vdd} v(xdut.xarr.xr14c0.qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr14c1.q)={state*vdd} v(xdut.xarr.xr14c1.qb1)={vdd-state*vdd} v(xdut.xarr.xr14c1.qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr14c2.q)={state*vdd} v(xdut.xarr.xr14c2.qb1)={vdd-state*vdd} v(xdut.xarr.xr14c2.qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr14c3.q)={state*vdd} v(xdut.xarr.xr14c3.qb1)={vdd-state*vdd} v(xdut.xarr.xr14c3.qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr14c4.q)={state*vdd} v(xdut.xarr.xr14c4.qb1)={vdd-state*vdd} v(xdut.xarr.xr14c4.qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr14c5.q)={state*vdd} v(xdut.xarr.xr14c5.qb1)={vdd-state*vdd} v(xdut.xarr.xr14c5.qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr14c6.q)={state*vdd} v(xdut.xarr.xr14c6.qb1)={vdd-state*vdd} v(xdut.xarr.xr14c6.qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr14c7.q)={state*vdd} v(xdut.xarr.xr14c7.qb1)={vdd-state*vdd} v(xdut.xarr.xr14c7.qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr14c8.q)={state*vdd} v(xdut.xarr.xr14c8.qb1)={vdd-state*vdd} v(xdut.xarr.xr14c8.qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr14c9.q)={state*vdd} v(xdut.xarr.xr14c9.qb1)={vdd-state*vdd} v(xdut.xarr.xr14c9.qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr14c10.q)={state*vdd} v(xdut.xarr.xr14c10.qb1)={vdd-state*vdd} v(xdut.xarr.xr14c10.qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr14c11.q)={state*vdd} v(xdut.xarr.xr14c11.qb1)={vdd-state*vdd} v(xdut.xarr.xr14c11.qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr14c12.q)={state*vdd} v(xdut.xarr.xr14c12.qb1)={vdd-state*vdd} v(xdut.xarr.xr14c12.qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr14c13.q)={state*vdd} v(xdut.xarr.xr14c13.qb1)={vdd-state*vdd} v(xdut.xarr.xr14c13.qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr14c14.q)={state*vdd} v(xdut.xarr.xr14c14.qb1)={vdd-state*vdd} v(xdut.xarr.xr14c14.qb2)={vdd-state*vdd}
.ic v(xdut.xcore.xr14_q)={state*vdd} v(xdut.xcore.xr14_qb1)={vdd-state*vdd} v(xdut.xcore.xr14_qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr15c0.q)={state*vdd} v(xdut.xarr.xr15c0.qb1)={vdd-state*vdd} v(xdut.xarr.xr15c0.qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr15c1.q)={state*vdd} v(xdut.xarr.xr15c1.qb1)={vdd-state*vdd} v(xdut.xarr.xr15c1.qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr15c2.q)={state*vdd} v(xdut.xarr.xr15c2.qb1)={vdd-state*vdd} v(xdut.xarr.xr15c2.qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr15c3.q)={state*vdd} v(xdut.xarr.xr15c3.qb1)={vdd-state*vdd} v(xdut.xarr.xr15c3.qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr15c4.q)={state*vdd} v(xdut.xarr.xr15c4.qb1)={vdd-state*vdd} v(xdut.xarr.xr15c4.qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr15c5.q)={state*vdd} v(xdut.xarr.xr15c5.qb1)={vdd-state*vdd} v(xdut.xarr.xr15c5.qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr15c6.q)={state*vdd} v(xdut.xarr.xr15c6.qb1)={vdd-state*vdd} v(xdut.xarr.xr15c6.qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr15c7.q)={state*vdd} v(xdut.xarr.xr15c7.qb1)={vdd-state*vdd} v(xdut.xarr.xr15c7.qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr15c8.q)={state*vdd} v(xdut.xarr.xr15c8.qb1)={vdd-state*vdd} v(xdut.xarr.xr15c8.qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr15c9.q)={state*vdd} v(xdut.xarr.xr15c9.qb1)={vdd-state*vdd} v(xdut.xarr.xr15c9.qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr15c10.q)={state*vdd} v(xdut.xarr.xr15c10.qb1)={vdd-state*vdd} v(xdut.xarr.xr15c10.qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr15c11.q)={state*vdd} v(xdut.xarr.xr15c11.qb1)={vdd-state*vdd} v(xdut.xarr.xr15c11.qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr15c12.q)={state*vdd} v(xdut.xarr.xr15c12.qb1)={vdd-state*vdd} v(xdut.xarr.xr15c12.qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr15c13.q)={state*vdd} v(xdut.xarr.xr15c13.qb1)={vdd-state*vdd} v(xdut.xarr.xr15c13.qb2)={vdd-state*vdd}
.ic v(xdut.xarr.xr15c14.q)={state*vdd} v(xdut.xarr.xr15c14.qb1)={vdd-state*vdd} v(xdut.xarr.xr15c14.qb2)={vdd-state*vdd}
.ic v(xdut.xcore.xr15_q)={state*vdd} v(xdut.xcore.xr15_qb1)={vdd-state*vdd} v(xdut.xcore.xr15_qb2)={vdd-state*vdd}
