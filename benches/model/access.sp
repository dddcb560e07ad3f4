kearam model access run: clock to last output, every bit rising and falling
* ==============================================================================
* access.sp
* Read access of the whole macro in three cycles
* ==============================================================================
* The access bench's macro and loads in a shorter program at 100 MHz with ce
* high throughout: word 15, preset to 0xffff, is read after the reset (every
* dout bit rises), written with 0x0000 and read again (every bit falls). The
* figure is the later of the two reads, from clk at vdd/2 to the last dout
* bit at vdd/2.

.include ip/levels/kearam_critical.sp
.include ip/levels/kearam_array_critical_outer.sp
.include ip/levels/kearam_row_decoder.sp
.include ip/levels/kearam_replica_drive.sp
.include ip/levels/kearam_column_headed.sp
.include build/ctrl/kearam_ctrl.sp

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
xdut clk rst_n ce we addr0 addr1 addr2 addr3
+    din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15
+    dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
+    vdda vddc vdd vss kearam_critical

* ------------------------------------------------------------------------------
* Pins through kit buffers: R15, W15 0x0000, R15
* ------------------------------------------------------------------------------
* Inputs change 0.5 ns after an edge, as the access bench drives them.
vclk_s   clk_s    0 pulse(0 {vdd} 4.950n 0.1n 0.1n 4.900n 10.0n 3)
vrst_n_s rst_n_s  0 pwl(0 0 2.000n 0 2.100n {vdd})
vce_s    ce_s     0 {vdd}
vwe_s    we_s     0 pwl(0 0 5.500n 0 5.600n {vdd} 15.500n {vdd} 15.600n 0)
vaddr_s  addr_s   0 pwl(0 0 0.500n 0 0.600n {vdd})
vdin_s   din_s    0 0
xbclk      clk      clk_s    vbench vss sg13g2_buf_2
xbrst_n    rst_n    rst_n_s  vbench vss sg13g2_buf_2
xbce       ce       ce_s     vbench vss sg13g2_buf_2
xbwe       we       we_s     vbench vss sg13g2_buf_2
xbaddr0    addr0    addr_s   vbench vss sg13g2_buf_2
xbaddr1    addr1    addr_s   vbench vss sg13g2_buf_2
xbaddr2    addr2    addr_s   vbench vss sg13g2_buf_2
xbaddr3    addr3    addr_s   vbench vss sg13g2_buf_2
xbdin0     din0     din_s    vbench vss sg13g2_buf_2
xbdin1     din1     din_s    vbench vss sg13g2_buf_2
xbdin2     din2     din_s    vbench vss sg13g2_buf_2
xbdin3     din3     din_s    vbench vss sg13g2_buf_2
xbdin4     din4     din_s    vbench vss sg13g2_buf_2
xbdin5     din5     din_s    vbench vss sg13g2_buf_2
xbdin6     din6     din_s    vbench vss sg13g2_buf_2
xbdin7     din7     din_s    vbench vss sg13g2_buf_2
xbdin8     din8     din_s    vbench vss sg13g2_buf_2
xbdin9     din9     din_s    vbench vss sg13g2_buf_2
xbdin10    din10    din_s    vbench vss sg13g2_buf_2
xbdin11    din11    din_s    vbench vss sg13g2_buf_2
xbdin12    din12    din_s    vbench vss sg13g2_buf_2
xbdin13    din13    din_s    vbench vss sg13g2_buf_2
xbdin14    din14    din_s    vbench vss sg13g2_buf_2
xbdin15    din15    din_s    vbench vss sg13g2_buf_2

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
* Access: clk at vdd/2 to the last dout at vdd/2
* ------------------------------------------------------------------------------
.meas tran clock_rise when v(clk)={vdd/2} rise=1
.meas tran clock_fall when v(clk)={vdd/2} rise=3
.meas tran rise0   when v(dout0)={vdd/2} rise=1 td=5n
.meas tran rise1   when v(dout1)={vdd/2} rise=1 td=5n
.meas tran rise2   when v(dout2)={vdd/2} rise=1 td=5n
.meas tran rise3   when v(dout3)={vdd/2} rise=1 td=5n
.meas tran rise4   when v(dout4)={vdd/2} rise=1 td=5n
.meas tran rise5   when v(dout5)={vdd/2} rise=1 td=5n
.meas tran rise6   when v(dout6)={vdd/2} rise=1 td=5n
.meas tran rise7   when v(dout7)={vdd/2} rise=1 td=5n
.meas tran rise8   when v(dout8)={vdd/2} rise=1 td=5n
.meas tran rise9   when v(dout9)={vdd/2} rise=1 td=5n
.meas tran rise10  when v(dout10)={vdd/2} rise=1 td=5n
.meas tran rise11  when v(dout11)={vdd/2} rise=1 td=5n
.meas tran rise12  when v(dout12)={vdd/2} rise=1 td=5n
.meas tran rise13  when v(dout13)={vdd/2} rise=1 td=5n
.meas tran rise14  when v(dout14)={vdd/2} rise=1 td=5n
.meas tran rise15  when v(dout15)={vdd/2} rise=1 td=5n
.meas tran fall0   when v(dout0)={vdd/2} fall=1 td=25n
.meas tran fall1   when v(dout1)={vdd/2} fall=1 td=25n
.meas tran fall2   when v(dout2)={vdd/2} fall=1 td=25n
.meas tran fall3   when v(dout3)={vdd/2} fall=1 td=25n
.meas tran fall4   when v(dout4)={vdd/2} fall=1 td=25n
.meas tran fall5   when v(dout5)={vdd/2} fall=1 td=25n
.meas tran fall6   when v(dout6)={vdd/2} fall=1 td=25n
.meas tran fall7   when v(dout7)={vdd/2} fall=1 td=25n
.meas tran fall8   when v(dout8)={vdd/2} fall=1 td=25n
.meas tran fall9   when v(dout9)={vdd/2} fall=1 td=25n
.meas tran fall10  when v(dout10)={vdd/2} fall=1 td=25n
.meas tran fall11  when v(dout11)={vdd/2} fall=1 td=25n
.meas tran fall12  when v(dout12)={vdd/2} fall=1 td=25n
.meas tran fall13  when v(dout13)={vdd/2} fall=1 td=25n
.meas tran fall14  when v(dout14)={vdd/2} fall=1 td=25n
.meas tran fall15  when v(dout15)={vdd/2} fall=1 td=25n
.meas tran last_rise param='max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(rise0,rise1),rise2),rise3),rise4),rise5),rise6),rise7),rise8),rise9),rise10),rise11),rise12),rise13),rise14),rise15)'
.meas tran last_fall param='max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(fall0,fall1),fall2),fall3),fall4),fall5),fall6),fall7),fall8),fall9),fall10),fall11),fall12),fall13),fall14),fall15)'
.meas tran one0    find v(dout0) at=14.5n
.meas tran one1    find v(dout1) at=14.5n
.meas tran one2    find v(dout2) at=14.5n
.meas tran one3    find v(dout3) at=14.5n
.meas tran one4    find v(dout4) at=14.5n
.meas tran one5    find v(dout5) at=14.5n
.meas tran one6    find v(dout6) at=14.5n
.meas tran one7    find v(dout7) at=14.5n
.meas tran one8    find v(dout8) at=14.5n
.meas tran one9    find v(dout9) at=14.5n
.meas tran one10   find v(dout10) at=14.5n
.meas tran one11   find v(dout11) at=14.5n
.meas tran one12   find v(dout12) at=14.5n
.meas tran one13   find v(dout13) at=14.5n
.meas tran one14   find v(dout14) at=14.5n
.meas tran one15   find v(dout15) at=14.5n
.meas tran zero0   find v(dout0) at=30.5n
.meas tran zero1   find v(dout1) at=30.5n
.meas tran zero2   find v(dout2) at=30.5n
.meas tran zero3   find v(dout3) at=30.5n
.meas tran zero4   find v(dout4) at=30.5n
.meas tran zero5   find v(dout5) at=30.5n
.meas tran zero6   find v(dout6) at=30.5n
.meas tran zero7   find v(dout7) at=30.5n
.meas tran zero8   find v(dout8) at=30.5n
.meas tran zero9   find v(dout9) at=30.5n
.meas tran zero10  find v(dout10) at=30.5n
.meas tran zero11  find v(dout11) at=30.5n
.meas tran zero12  find v(dout12) at=30.5n
.meas tran zero13  find v(dout13) at=30.5n
.meas tran zero14  find v(dout14) at=30.5n
.meas tran zero15  find v(dout15) at=30.5n
.meas tran dout_errors param='(one0 < vdd/2) + (one1 < vdd/2) + (one2 < vdd/2) + (one3 < vdd/2)
+ + (one4 < vdd/2) + (one5 < vdd/2) + (one6 < vdd/2) + (one7 < vdd/2)
+ + (one8 < vdd/2) + (one9 < vdd/2) + (one10 < vdd/2) + (one11 < vdd/2)
+ + (one12 < vdd/2) + (one13 < vdd/2) + (one14 < vdd/2) + (one15 < vdd/2)
+ + (zero0 > vdd/2) + (zero1 > vdd/2) + (zero2 > vdd/2) + (zero3 > vdd/2)
+ + (zero4 > vdd/2) + (zero5 > vdd/2) + (zero6 > vdd/2) + (zero7 > vdd/2)
+ + (zero8 > vdd/2) + (zero9 > vdd/2) + (zero10 > vdd/2) + (zero11 > vdd/2)
+ + (zero12 > vdd/2) + (zero13 > vdd/2) + (zero14 > vdd/2) + (zero15 > vdd/2)'
.meas tran access_rise_ns param='1e9*(last_rise - clock_rise)'
.meas tran access_fall_ns param='1e9*(last_fall - clock_fall)'
.meas tran tran_access_ns param='max(access_rise_ns, access_fall_ns)'

* ------------------------------------------------------------------------------
* Initial state: word 15 holds 0xffff, every other cell 0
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
.ic v(xdut.xcore.xr15_q)={vdd} v(xdut.xcore.xr15_qb1)=0 v(xdut.xcore.xr15_qb2)=0 v(xdut.xcore.xr15_a)={vdd} v(xdut.xcore.xr15_b)={vdd}
.ic v(xdut.xarr.xr15c0.q)={vdd} v(xdut.xarr.xr15c0.qb1)=0 v(xdut.xarr.xr15c0.qb2)=0 v(xdut.xarr.xr15c0.a)={vdd} v(xdut.xarr.xr15c0.b)={vdd}
.ic v(xdut.xarr.xr15c1.q)={vdd} v(xdut.xarr.xr15c1.qb1)=0 v(xdut.xarr.xr15c1.qb2)=0 v(xdut.xarr.xr15c1.a)={vdd} v(xdut.xarr.xr15c1.b)={vdd}
.ic v(xdut.xarr.xr15c2.q)={vdd} v(xdut.xarr.xr15c2.qb1)=0 v(xdut.xarr.xr15c2.qb2)=0 v(xdut.xarr.xr15c2.a)={vdd} v(xdut.xarr.xr15c2.b)={vdd}
.ic v(xdut.xarr.xr15c3.q)={vdd} v(xdut.xarr.xr15c3.qb1)=0 v(xdut.xarr.xr15c3.qb2)=0 v(xdut.xarr.xr15c3.a)={vdd} v(xdut.xarr.xr15c3.b)={vdd}
.ic v(xdut.xarr.xr15c4.q)={vdd} v(xdut.xarr.xr15c4.qb1)=0 v(xdut.xarr.xr15c4.qb2)=0 v(xdut.xarr.xr15c4.a)={vdd} v(xdut.xarr.xr15c4.b)={vdd}
.ic v(xdut.xarr.xr15c5.q)={vdd} v(xdut.xarr.xr15c5.qb1)=0 v(xdut.xarr.xr15c5.qb2)=0 v(xdut.xarr.xr15c5.a)={vdd} v(xdut.xarr.xr15c5.b)={vdd}
.ic v(xdut.xarr.xr15c6.q)={vdd} v(xdut.xarr.xr15c6.qb1)=0 v(xdut.xarr.xr15c6.qb2)=0 v(xdut.xarr.xr15c6.a)={vdd} v(xdut.xarr.xr15c6.b)={vdd}
.ic v(xdut.xarr.xr15c7.q)={vdd} v(xdut.xarr.xr15c7.qb1)=0 v(xdut.xarr.xr15c7.qb2)=0 v(xdut.xarr.xr15c7.a)={vdd} v(xdut.xarr.xr15c7.b)={vdd}
.ic v(xdut.xarr.xr15c8.q)={vdd} v(xdut.xarr.xr15c8.qb1)=0 v(xdut.xarr.xr15c8.qb2)=0 v(xdut.xarr.xr15c8.a)={vdd} v(xdut.xarr.xr15c8.b)={vdd}
.ic v(xdut.xarr.xr15c9.q)={vdd} v(xdut.xarr.xr15c9.qb1)=0 v(xdut.xarr.xr15c9.qb2)=0 v(xdut.xarr.xr15c9.a)={vdd} v(xdut.xarr.xr15c9.b)={vdd}
.ic v(xdut.xarr.xr15c10.q)={vdd} v(xdut.xarr.xr15c10.qb1)=0 v(xdut.xarr.xr15c10.qb2)=0 v(xdut.xarr.xr15c10.a)={vdd} v(xdut.xarr.xr15c10.b)={vdd}
.ic v(xdut.xarr.xr15c11.q)={vdd} v(xdut.xarr.xr15c11.qb1)=0 v(xdut.xarr.xr15c11.qb2)=0 v(xdut.xarr.xr15c11.a)={vdd} v(xdut.xarr.xr15c11.b)={vdd}
.ic v(xdut.xarr.xr15c12.q)={vdd} v(xdut.xarr.xr15c12.qb1)=0 v(xdut.xarr.xr15c12.qb2)=0 v(xdut.xarr.xr15c12.a)={vdd} v(xdut.xarr.xr15c12.b)={vdd}
.ic v(xdut.xarr.xr15c13.q)={vdd} v(xdut.xarr.xr15c13.qb1)=0 v(xdut.xarr.xr15c13.qb2)=0 v(xdut.xarr.xr15c13.a)={vdd} v(xdut.xarr.xr15c13.b)={vdd}
.ic v(xdut.xarr.xr15c14.q)={vdd} v(xdut.xarr.xr15c14.qb1)=0 v(xdut.xarr.xr15c14.qb2)=0 v(xdut.xarr.xr15c14.a)={vdd} v(xdut.xarr.xr15c14.b)={vdd}

* ------------------------------------------------------------------------------
* Integration
* ------------------------------------------------------------------------------
* Gear steps of at most 0.1 ns and a 1 TOhm shunt on every node, as in the
* access bench (doc/notes/standby_wake.rst, doc/notes/cold_operating_point.rst).
.option rshunt=1e12

.save v(clk) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
+     v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
.tran 0.2n 31n 0 0.1n
.end
