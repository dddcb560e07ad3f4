* ==============================================================================
* decoder.inc
* Controller outputs for every address in read and write
* ==============================================================================
* Written by scripts/gen_stimulus.py; edit the script, not this file.

* ------------------------------------------------------------------------------
* Controller outputs, 5 ns cycles from 2.5 ns
* ------------------------------------------------------------------------------
vaddr_q0_s addr_q0_s 0 pwl(0.000n 0 7.850n 0 7.950n {vdd} 12.850n {vdd} 12.950n 0 17.850n 0 17.950n {vdd} 22.850n {vdd} 22.950n 0 27.850n 0 27.950n {vdd} 32.850n {vdd} 32.950n 0 37.850n 0 37.950n {vdd} 42.850n {vdd} 42.950n 0 47.850n 0 47.950n {vdd} 52.850n {vdd} 52.950n 0 57.850n 0 57.950n {vdd} 62.850n {vdd} 62.950n 0 67.850n 0 67.950n {vdd} 72.850n {vdd} 72.950n 0 77.850n 0 77.950n {vdd} 87.850n {vdd} 87.950n 0 92.850n 0 92.950n {vdd} 97.850n {vdd} 97.950n 0 102.850n 0 102.950n {vdd} 107.850n {vdd} 107.950n 0 112.850n 0 112.950n {vdd} 117.850n {vdd} 117.950n 0 122.850n 0 122.950n {vdd} 127.850n {vdd} 127.950n 0 132.850n 0 132.950n {vdd} 137.850n {vdd} 137.950n 0 142.850n 0 142.950n {vdd} 147.850n {vdd} 147.950n 0 152.850n 0 152.950n {vdd} 157.850n {vdd} 157.950n 0 162.850n 0 162.950n {vdd})
vaddr_q1_s addr_q1_s 0 pwl(0.000n 0 12.850n 0 12.950n {vdd} 22.850n {vdd} 22.950n 0 32.850n 0 32.950n {vdd} 42.850n {vdd} 42.950n 0 52.850n 0 52.950n {vdd} 62.850n {vdd} 62.950n 0 72.850n 0 72.950n {vdd} 87.850n {vdd} 87.950n 0 97.850n 0 97.950n {vdd} 107.850n {vdd} 107.950n 0 117.850n 0 117.950n {vdd} 127.850n {vdd} 127.950n 0 137.850n 0 137.950n {vdd} 147.850n {vdd} 147.950n 0 157.850n 0 157.950n {vdd})
vaddr_q2_s addr_q2_s 0 pwl(0.000n 0 22.850n 0 22.950n {vdd} 42.850n {vdd} 42.950n 0 62.850n 0 62.950n {vdd} 87.850n {vdd} 87.950n 0 107.850n 0 107.950n {vdd} 127.850n {vdd} 127.950n 0 147.850n 0 147.950n {vdd})
vaddr_q3_s addr_q3_s 0 pwl(0.000n 0 42.850n 0 42.950n {vdd} 87.850n {vdd} 87.950n 0 127.850n 0 127.950n {vdd})
vrd_en_s rd_en_s 0 pwl(0.000n 0 2.850n 0 2.950n {vdd} 4.350n {vdd} 4.450n 0 7.850n 0 7.950n {vdd} 9.350n {vdd} 9.450n 0 12.850n 0 12.950n {vdd} 14.350n {vdd} 14.450n 0 17.850n 0 17.950n {vdd} 19.350n {vdd} 19.450n 0 22.850n 0 22.950n {vdd} 24.350n {vdd} 24.450n 0 27.850n 0 27.950n {vdd} 29.350n {vdd} 29.450n 0 32.850n 0 32.950n {vdd} 34.350n {vdd} 34.450n 0 37.850n 0 37.950n {vdd} 39.350n {vdd} 39.450n 0 42.850n 0 42.950n {vdd} 44.350n {vdd} 44.450n 0 47.850n 0 47.950n {vdd} 49.350n {vdd} 49.450n 0 52.850n 0 52.950n {vdd} 54.350n {vdd} 54.450n 0 57.850n 0 57.950n {vdd} 59.350n {vdd} 59.450n 0 62.850n 0 62.950n {vdd} 64.350n {vdd} 64.450n 0 67.850n 0 67.950n {vdd} 69.350n {vdd} 69.450n 0 72.850n 0 72.950n {vdd} 74.350n {vdd} 74.450n 0 77.850n 0 77.950n {vdd} 79.350n {vdd} 79.450n 0)
vwr_en_s wr_en_s 0 pwl(0.000n 0 87.850n 0 87.950n {vdd} 90.350n {vdd} 90.450n 0 92.850n 0 92.950n {vdd} 95.350n {vdd} 95.450n 0 97.850n 0 97.950n {vdd} 100.350n {vdd} 100.450n 0 102.850n 0 102.950n {vdd} 105.350n {vdd} 105.450n 0 107.850n 0 107.950n {vdd} 110.350n {vdd} 110.450n 0 112.850n 0 112.950n {vdd} 115.350n {vdd} 115.450n 0 117.850n 0 117.950n {vdd} 120.350n {vdd} 120.450n 0 122.850n 0 122.950n {vdd} 125.350n {vdd} 125.450n 0 127.850n 0 127.950n {vdd} 130.350n {vdd} 130.450n 0 132.850n 0 132.950n {vdd} 135.350n {vdd} 135.450n 0 137.850n 0 137.950n {vdd} 140.350n {vdd} 140.450n 0 142.850n 0 142.950n {vdd} 145.350n {vdd} 145.450n 0 147.850n 0 147.950n {vdd} 150.350n {vdd} 150.450n 0 152.850n 0 152.950n {vdd} 155.350n {vdd} 155.450n 0 157.850n 0 157.950n {vdd} 160.350n {vdd} 160.450n 0 162.850n 0 162.950n {vdd} 165.350n {vdd} 165.450n 0)
vce_s ce_s 0 pwl(0.000n 0 0.500n 0 0.600n {vdd})

* ------------------------------------------------------------------------------
* Controller output buffers
* ------------------------------------------------------------------------------
xbaddr_q0  addr_q0  addr_q0_s  vbench vss sg13g2_buf_2
xbaddr_q1  addr_q1  addr_q1_s  vbench vss sg13g2_buf_2
xbaddr_q2  addr_q2  addr_q2_s  vbench vss sg13g2_buf_2
xbaddr_q3  addr_q3  addr_q3_s  vbench vss sg13g2_buf_2
xbrd_en    rd_en    rd_en_s    vbench vss sg13g2_buf_2
xbwr_en    wr_en    wr_en_s    vbench vss sg13g2_buf_2
xbce       ce       ce_s       vbench vss sg13g2_buf_2
xbce_q     ce_q     ce_s       vbench vss sg13g2_buf_2

* ------------------------------------------------------------------------------
* Initial state: every storage cell holds 0
* ------------------------------------------------------------------------------
.ic v(xarr.xr0c15.q)=0 v(xarr.xr0c15.qb1)={vdd} v(xarr.xr0c15.qb2)={vdd} v(xarr.xr0c15.a)=0 v(xarr.xr0c15.b)=0
.ic v(xarr.xr1c15.q)=0 v(xarr.xr1c15.qb1)={vdd} v(xarr.xr1c15.qb2)={vdd} v(xarr.xr1c15.a)=0 v(xarr.xr1c15.b)=0
.ic v(xarr.xr2c15.q)=0 v(xarr.xr2c15.qb1)={vdd} v(xarr.xr2c15.qb2)={vdd} v(xarr.xr2c15.a)=0 v(xarr.xr2c15.b)=0
.ic v(xarr.xr3c15.q)=0 v(xarr.xr3c15.qb1)={vdd} v(xarr.xr3c15.qb2)={vdd} v(xarr.xr3c15.a)=0 v(xarr.xr3c15.b)=0
.ic v(xarr.xr4c15.q)=0 v(xarr.xr4c15.qb1)={vdd} v(xarr.xr4c15.qb2)={vdd} v(xarr.xr4c15.a)=0 v(xarr.xr4c15.b)=0
.ic v(xarr.xr5c15.q)=0 v(xarr.xr5c15.qb1)={vdd} v(xarr.xr5c15.qb2)={vdd} v(xarr.xr5c15.a)=0 v(xarr.xr5c15.b)=0
.ic v(xarr.xr6c15.q)=0 v(xarr.xr6c15.qb1)={vdd} v(xarr.xr6c15.qb2)={vdd} v(xarr.xr6c15.a)=0 v(xarr.xr6c15.b)=0
.ic v(xarr.xr7c15.q)=0 v(xarr.xr7c15.qb1)={vdd} v(xarr.xr7c15.qb2)={vdd} v(xarr.xr7c15.a)=0 v(xarr.xr7c15.b)=0
.ic v(xarr.xr8c15.q)=0 v(xarr.xr8c15.qb1)={vdd} v(xarr.xr8c15.qb2)={vdd} v(xarr.xr8c15.a)=0 v(xarr.xr8c15.b)=0
.ic v(xarr.xr9c15.q)=0 v(xarr.xr9c15.qb1)={vdd} v(xarr.xr9c15.qb2)={vdd} v(xarr.xr9c15.a)=0 v(xarr.xr9c15.b)=0
.ic v(xarr.xr10c15.q)=0 v(xarr.xr10c15.qb1)={vdd} v(xarr.xr10c15.qb2)={vdd} v(xarr.xr10c15.a)=0 v(xarr.xr10c15.b)=0
.ic v(xarr.xr11c15.q)=0 v(xarr.xr11c15.qb1)={vdd} v(xarr.xr11c15.qb2)={vdd} v(xarr.xr11c15.a)=0 v(xarr.xr11c15.b)=0
.ic v(xarr.xr12c15.q)=0 v(xarr.xr12c15.qb1)={vdd} v(xarr.xr12c15.qb2)={vdd} v(xarr.xr12c15.a)=0 v(xarr.xr12c15.b)=0
.ic v(xarr.xr13c15.q)=0 v(xarr.xr13c15.qb1)={vdd} v(xarr.xr13c15.qb2)={vdd} v(xarr.xr13c15.a)=0 v(xarr.xr13c15.b)=0
.ic v(xarr.xr14c15.q)=0 v(xarr.xr14c15.qb1)={vdd} v(xarr.xr14c15.qb2)={vdd} v(xarr.xr14c15.a)=0 v(xarr.xr14c15.b)=0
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
.ic v(xarr.xr15c15.q)=0 v(xarr.xr15c15.qb1)={vdd} v(xarr.xr15c15.qb2)={vdd} v(xarr.xr15c15.a)=0 v(xarr.xr15c15.b)=0
