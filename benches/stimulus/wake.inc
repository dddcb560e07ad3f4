* ==============================================================================
* wake.inc
* Power-up, then a long standby, each with its first accesses
* ==============================================================================
* Written by scripts/gen_stimulus.py; edit the script, not this file.
* Supplies ramp over 1000 ns, rst_n rises 50 ns later, first edge at 1060 ns, standby of 10000 ns, run ends at 11166 ns.
* 1060:W15 1070:W0 1080:R15 1090:R0 1100:W15 1110:W0 1120:I 11125:W15 11135:W0 11145:R15 11155:R0

* ------------------------------------------------------------------------------
* Supplies ramped from 0 V over 1000 ns
* ------------------------------------------------------------------------------
vvdd     vdd     0 pwl(0.000n 0 1000.000n {vdd})
vvdda    vdda    0 pwl(0.000n 0 1000.000n {vdd})
vvddc    vddc    0 pwl(0.000n 0 1000.000n {vdd})
vvbench  vbench  0 pwl(0.000n 0 1000.000n {vdd})
vvss     vss     0 0

* ------------------------------------------------------------------------------
* Pin sources, edges of 0.1 ns
* ------------------------------------------------------------------------------
vclk_s clk_s 0 pwl(0.000n 0 1059.950n 0 1060.050n {vdd} 1064.950n {vdd} 1065.050n 0 1069.950n 0 1070.050n {vdd} 1074.950n {vdd} 1075.050n 0 1079.950n 0 1080.050n {vdd} 1084.950n {vdd} 1085.050n 0 1089.950n 0 1090.050n {vdd} 1094.950n {vdd} 1095.050n 0 1099.950n 0 1100.050n {vdd} 1104.950n {vdd} 1105.050n 0 1109.950n 0 1110.050n {vdd} 1114.950n {vdd} 1115.050n 0 1119.950n 0 1120.050n {vdd} 1124.950n {vdd} 1125.050n 0 11124.950n 0 11125.050n {vdd} 11129.950n {vdd} 11130.050n 0 11134.950n 0 11135.050n {vdd} 11139.950n {vdd} 11140.050n 0 11144.950n 0 11145.050n {vdd} 11149.950n {vdd} 11150.050n 0 11154.950n 0 11155.050n {vdd} 11159.950n {vdd} 11160.050n 0)
vrst_n_s rst_n_s 0 pwl(0.000n 0 1050.000n 0 1050.100n {vdd})
vce_s ce_s 0 pwl(0.000n 0 1054.950n 0 1055.050n {vdd} 1110.500n {vdd} 1110.600n 0 11119.950n 0 11120.050n {vdd})
vwe_s we_s 0 pwl(0.000n 0 1055.000n 0 1055.100n {vdd} 1070.500n {vdd} 1070.600n 0 1090.500n 0 1090.600n {vdd} 1110.500n {vdd} 1110.600n 0 1120.500n 0 1120.600n {vdd} 11135.500n {vdd} 11135.600n 0)
vaddr0_s addr0_s 0 pwl(0.000n 0 1055.000n 0 1055.100n {vdd} 1060.500n {vdd} 1060.600n 0 1070.500n 0 1070.600n {vdd} 1080.500n {vdd} 1080.600n 0 1090.500n 0 1090.600n {vdd} 1100.500n {vdd} 1100.600n 0 1120.500n 0 1120.600n {vdd} 11125.500n {vdd} 11125.600n 0 11135.500n 0 11135.600n {vdd} 11145.500n {vdd} 11145.600n 0)
vaddr1_s addr1_s 0 pwl(0.000n 0 1055.000n 0 1055.100n {vdd} 1060.500n {vdd} 1060.600n 0 1070.500n 0 1070.600n {vdd} 1080.500n {vdd} 1080.600n 0 1090.500n 0 1090.600n {vdd} 1100.500n {vdd} 1100.600n 0 1120.500n 0 1120.600n {vdd} 11125.500n {vdd} 11125.600n 0 11135.500n 0 11135.600n {vdd} 11145.500n {vdd} 11145.600n 0)
vaddr2_s addr2_s 0 pwl(0.000n 0 1055.000n 0 1055.100n {vdd} 1060.500n {vdd} 1060.600n 0 1070.500n 0 1070.600n {vdd} 1080.500n {vdd} 1080.600n 0 1090.500n 0 1090.600n {vdd} 1100.500n {vdd} 1100.600n 0 1120.500n 0 1120.600n {vdd} 11125.500n {vdd} 11125.600n 0 11135.500n 0 11135.600n {vdd} 11145.500n {vdd} 11145.600n 0)
vaddr3_s addr3_s 0 pwl(0.000n 0 1055.000n 0 1055.100n {vdd} 1060.500n {vdd} 1060.600n 0 1070.500n 0 1070.600n {vdd} 1080.500n {vdd} 1080.600n 0 1090.500n 0 1090.600n {vdd} 1100.500n {vdd} 1100.600n 0 1120.500n 0 1120.600n {vdd} 11125.500n {vdd} 11125.600n 0 11135.500n 0 11135.600n {vdd} 11145.500n {vdd} 11145.600n 0)
vdin0_s din0_s 0 pwl(0.000n 0 1055.000n 0 1055.100n {vdd} 1060.500n {vdd} 1060.600n 0 1100.500n 0 1100.600n {vdd} 1110.500n {vdd} 1110.600n 0 1120.500n 0 1120.600n {vdd} 11125.500n {vdd} 11125.600n 0)
vdin1_s din1_s 0 pwl(0.000n 0 1055.000n 0 1055.100n {vdd} 1060.500n {vdd} 1060.600n 0 1100.500n 0 1100.600n {vdd} 1110.500n {vdd} 1110.600n 0 1120.500n 0 1120.600n {vdd} 11125.500n {vdd} 11125.600n 0)
vdin2_s din2_s 0 pwl(0.000n 0 1055.000n 0 1055.100n {vdd} 1060.500n {vdd} 1060.600n 0 1100.500n 0 1100.600n {vdd} 1110.500n {vdd} 1110.600n 0 1120.500n 0 1120.600n {vdd} 11125.500n {vdd} 11125.600n 0)
vdin3_s din3_s 0 pwl(0.000n 0 1055.000n 0 1055.100n {vdd} 1060.500n {vdd} 1060.600n 0 1100.500n 0 1100.600n {vdd} 1110.500n {vdd} 1110.600n 0 1120.500n 0 1120.600n {vdd} 11125.500n {vdd} 11125.600n 0)
vdin4_s din4_s 0 pwl(0.000n 0 1055.000n 0 1055.100n {vdd} 1060.500n {vdd} 1060.600n 0 1100.500n 0 1100.600n {vdd} 1110.500n {vdd} 1110.600n 0 1120.500n 0 1120.600n {vdd} 11125.500n {vdd} 11125.600n 0)
vdin5_s din5_s 0 pwl(0.000n 0 1055.000n 0 1055.100n {vdd} 1060.500n {vdd} 1060.600n 0 1100.500n 0 1100.600n {vdd} 1110.500n {vdd} 1110.600n 0 1120.500n 0 1120.600n {vdd} 11125.500n {vdd} 11125.600n 0)
vdin6_s din6_s 0 pwl(0.000n 0 1055.000n 0 1055.100n {vdd} 1060.500n {vdd} 1060.600n 0 1100.500n 0 1100.600n {vdd} 1110.500n {vdd} 1110.600n 0 1120.500n 0 1120.600n {vdd} 11125.500n {vdd} 11125.600n 0)
vdin7_s din7_s 0 pwl(0.000n 0 1055.000n 0 1055.100n {vdd} 1060.500n {vdd} 1060.600n 0 1100.500n 0 1100.600n {vdd} 1110.500n {vdd} 1110.600n 0 1120.500n 0 1120.600n {vdd} 11125.500n {vdd} 11125.600n 0)
vdin8_s din8_s 0 pwl(0.000n 0 1055.000n 0 1055.100n {vdd} 1060.500n {vdd} 1060.600n 0 1100.500n 0 1100.600n {vdd} 1110.500n {vdd} 1110.600n 0 1120.500n 0 1120.600n {vdd} 11125.500n {vdd} 11125.600n 0)
vdin9_s din9_s 0 pwl(0.000n 0 1055.000n 0 1055.100n {vdd} 1060.500n {vdd} 1060.600n 0 1100.500n 0 1100.600n {vdd} 1110.500n {vdd} 1110.600n 0 1120.500n 0 1120.600n {vdd} 11125.500n {vdd} 11125.600n 0)
vdin10_s din10_s 0 pwl(0.000n 0 1055.000n 0 1055.100n {vdd} 1060.500n {vdd} 1060.600n 0 1100.500n 0 1100.600n {vdd} 1110.500n {vdd} 1110.600n 0 1120.500n 0 1120.600n {vdd} 11125.500n {vdd} 11125.600n 0)
vdin11_s din11_s 0 pwl(0.000n 0 1055.000n 0 1055.100n {vdd} 1060.500n {vdd} 1060.600n 0 1100.500n 0 1100.600n {vdd} 1110.500n {vdd} 1110.600n 0 1120.500n 0 1120.600n {vdd} 11125.500n {vdd} 11125.600n 0)
vdin12_s din12_s 0 pwl(0.000n 0 1055.000n 0 1055.100n {vdd} 1060.500n {vdd} 1060.600n 0 1100.500n 0 1100.600n {vdd} 1110.500n {vdd} 1110.600n 0 1120.500n 0 1120.600n {vdd} 11125.500n {vdd} 11125.600n 0)
vdin13_s din13_s 0 pwl(0.000n 0 1055.000n 0 1055.100n {vdd} 1060.500n {vdd} 1060.600n 0 1100.500n 0 1100.600n {vdd} 1110.500n {vdd} 1110.600n 0 1120.500n 0 1120.600n {vdd} 11125.500n {vdd} 11125.600n 0)
vdin14_s din14_s 0 pwl(0.000n 0 1055.000n 0 1055.100n {vdd} 1060.500n {vdd} 1060.600n 0 1100.500n 0 1100.600n {vdd} 1110.500n {vdd} 1110.600n 0 1120.500n 0 1120.600n {vdd} 11125.500n {vdd} 11125.600n 0)
vdin15_s din15_s 0 pwl(0.000n 0 1055.000n 0 1055.100n {vdd} 1060.500n {vdd} 1060.600n 0 1100.500n 0 1100.600n {vdd} 1110.500n {vdd} 1110.600n 0 1120.500n 0 1120.600n {vdd} 11125.500n {vdd} 11125.600n 0)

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
* Step guide: breakpoints every 2 ns through the ramp and every 0.5 ns through the accesses
* ------------------------------------------------------------------------------
vguide guide 0 pwl(0.000n 0 2.000n 0 4.000n 0 6.000n 0 8.000n 0 10.000n 0 12.000n 0 14.000n 0 16.000n 0 18.000n 0 20.000n 0 22.000n 0 24.000n 0 26.000n 0 28.000n 0 30.000n 0 32.000n 0 34.000n 0 36.000n 0 38.000n 0 40.000n 0 42.000n 0 44.000n 0 46.000n 0 48.000n 0 50.000n 0 52.000n 0 54.000n 0 56.000n 0 58.000n 0 60.000n 0 62.000n 0 64.000n 0 66.000n 0 68.000n 0 70.000n 0 72.000n 0 74.000n 0 76.000n 0 78.000n 0 80.000n 0 82.000n 0 84.000n 0 86.000n 0 88.000n 0 90.000n 0 92.000n 0 94.000n 0 96.000n 0 98.000n 0 100.000n 0 102.000n 0 104.000n 0 106.000n 0 108.000n 0 110.000n 0 112.000n 0 114.000n 0 116.000n 0 118.000n 0 120.000n 0 122.000n 0 124.000n 0 126.000n 0 128.000n 0 130.000n 0 132.000n 0 134.000n 0 136.000n 0 138.000n 0 140.000n 0 142.000n 0 144.000n 0 146.000n 0 148.000n 0 150.000n 0 152.000n 0 154.000n 0 156.000n 0 158.000n 0 160.000n 0 162.000n 0 164.000n 0 166.000n 0 168.000n 0 170.000n 0 172.000n 0 174.000n 0 176.000n 0 178.000n 0 180.000n 0 182.000n 0 184.000n 0 186.000n 0 188.000n 0 190.000n 0 192.000n 0 194.000n 0 196.000n 0 198.000n 0 200.000n 0 202.000n 0 204.000n 0 206.000n 0 208.000n 0 210.000n 0 212.000n 0 214.000n 0 216.000n 0 218.000n 0 220.000n 0 222.000n 0 224.000n 0 226.000n 0 228.000n 0 230.000n 0 232.000n 0 234.000n 0 236.000n 0 238.000n 0 240.000n 0 242.000n 0 244.000n 0 246.000n 0 248.000n 0 250.000n 0 252.000n 0 254.000n 0 256.000n 0 258.000n 0 260.000n 0 262.000n 0 264.000n 0 266.000n 0 268.000n 0 270.000n 0 272.000n 0 274.000n 0 276.000n 0 278.000n 0 280.000n 0 282.000n 0 284.000n 0 286.000n 0 288.000n 0 290.000n 0 292.000n 0 294.000n 0 296.000n 0 298.000n 0 300.000n 0 302.000n 0 304.000n 0 306.000n 0 308.000n 0 310.000n 0 312.000n 0 314.000n 0 316.000n 0 318.000n 0 320.000n 0 322.000n 0 324.000n 0 326.000n 0 328.000n 0 330.000n 0 332.000n 0 334.000n 0 336.000n 0 338.000n 0 340.000n 0 342.000n 0 344.000n 0 346.000n 0 348.000n 0 350.000n 0 352.000n 0 354.000n 0 356.000n 0 358.000n 0 360.000n 0 362.000n 0 364.000n 0 366.000n 0 368.000n 0 370.000n 0 372.000n 0 374.000n 0 376.000n 0 378.000n 0 380.000n 0 382.000n 0 384.000n 0 386.000n 0 388.000n 0 390.000n 0 392.000n 0 394.000n 0 396.000n 0 398.000n 0 400.000n 0 402.000n 0 404.000n 0 406.000n 0 408.000n 0 410.000n 0 412.000n 0 414.000n 0 416.000n 0 418.000n 0 420.000n 0 422.000n 0 424.000n 0 426.000n 0 428.000n 0 430.000n 0 432.000n 0 434.000n 0 436.000n 0 438.000n 0 440.000n 0 442.000n 0 444.000n 0 446.000n 0 448.000n 0 450.000n 0 452.000n 0 454.000n 0 456.000n 0 458.000n 0 460.000n 0 462.000n 0 464.000n 0 466.000n 0 468.000n 0 470.000n 0 472.000n 0 474.000n 0 476.000n 0 478.000n 0 480.000n 0 482.000n 0 484.000n 0 486.000n 0 488.000n 0 490.000n 0 492.000n 0 494.000n 0 496.000n 0 498.000n 0 500.000n 0 502.000n 0 504.000n 0 506.000n 0 508.000n 0 510.000n 0 512.000n 0 514.000n 0 516.000n 0 518.000n 0 520.000n 0 522.000n 0 524.000n 0 526.000n 0 528.000n 0 530.000n 0 532.000n 0 534.000n 0 536.000n 0 538.000n 0 540.000n 0 542.000n 0 544.000n 0 546.000n 0 548.000n 0 550.000n 0 552.000n 0 554.000n 0 556.000n 0 558.000n 0 560.000n 0 562.000n 0 564.000n 0 566.000n 0 568.000n 0 570.000n 0 572.000n 0 574.000n 0 576.000n 0 578.000n 0 580.000n 0 582.000n 0 584.000n 0 586.000n 0 588.000n 0 590.000n 0 592.000n 0 594.000n 0 596.000n 0 598.000n 0 600.000n 0 602.000n 0 604.000n 0 606.000n 0 608.000n 0 610.000n 0 612.000n 0 614.000n 0 616.000n 0 618.000n 0 620.000n 0 622.000n 0 624.000n 0 626.000n 0 628.000n 0 630.000n 0 632.000n 0 634.000n 0 636.000n 0 638.000n 0 640.000n 0 642.000n 0 644.000n 0 646.000n 0 648.000n 0 650.000n 0 652.000n 0 654.000n 0 656.000n 0 658.000n 0 660.000n 0 662.000n 0 664.000n 0 666.000n 0 668.000n 0 670.000n 0 672.000n 0 674.000n 0 676.000n 0 678.000n 0 680.000n 0 682.000n 0 684.000n 0 686.000n 0 688.000n 0 690.000n 0 692.000n 0 694.000n 0 696.000n 0 698.000n 0 700.000n 0 702.000n 0 704.000n 0 706.000n 0 708.000n 0 710.000n 0 712.000n 0 714.000n 0 716.000n 0 718.000n 0 720.000n 0 722.000n 0 724.000n 0 726.000n 0 728.000n 0 730.000n 0 732.000n 0 734.000n 0 736.000n 0 738.000n 0 740.000n 0 742.000n 0 744.000n 0 746.000n 0 748.000n 0 750.000n 0 752.000n 0 754.000n 0 756.000n 0 758.000n 0 760.000n 0 762.000n 0 764.000n 0 766.000n 0 768.000n 0 770.000n 0 772.000n 0 774.000n 0 776.000n 0 778.000n 0 780.000n 0 782.000n 0 784.000n 0 786.000n 0 788.000n 0 790.000n 0 792.000n 0 794.000n 0 796.000n 0 798.000n 0 800.000n 0 802.000n 0 804.000n 0 806.000n 0 808.000n 0 810.000n 0 812.000n 0 814.000n 0 816.000n 0 818.000n 0 820.000n 0 822.000n 0 824.000n 0 826.000n 0 828.000n 0 830.000n 0 832.000n 0 834.000n 0 836.000n 0 838.000n 0 840.000n 0 842.000n 0 844.000n 0 846.000n 0 848.000n 0 850.000n 0 852.000n 0 854.000n 0 856.000n 0 858.000n 0 860.000n 0 862.000n 0 864.000n 0 866.000n 0 868.000n 0 870.000n 0 872.000n 0 874.000n 0 876.000n 0 878.000n 0 880.000n 0 882.000n 0 884.000n 0 886.000n 0 888.000n 0 890.000n 0 892.000n 0 894.000n 0 896.000n 0 898.000n 0 900.000n 0 902.000n 0 904.000n 0 906.000n 0 908.000n 0 910.000n 0 912.000n 0 914.000n 0 916.000n 0 918.000n 0 920.000n 0 922.000n 0 924.000n 0 926.000n 0 928.000n 0 930.000n 0 932.000n 0 934.000n 0 936.000n 0 938.000n 0 940.000n 0 942.000n 0 944.000n 0 946.000n 0 948.000n 0 950.000n 0 952.000n 0 954.000n 0 956.000n 0 958.000n 0 960.000n 0 962.000n 0 964.000n 0 966.000n 0 968.000n 0 970.000n 0 972.000n 0 974.000n 0 976.000n 0 978.000n 0 980.000n 0 982.000n 0 984.000n 0 986.000n 0 988.000n 0 990.000n 0 992.000n 0 994.000n 0 996.000n 0 998.000n 0 1000.000n 0 1050.000n 0 1050.500n 0 1051.000n 0 1051.500n 0 1052.000n 0 1052.500n 0 1053.000n 0 1053.500n 0 1054.000n 0 1054.500n 0 1055.000n 0 1055.500n 0 1056.000n 0 1056.500n 0 1057.000n 0 1057.500n 0 1058.000n 0 1058.500n 0 1059.000n 0 1059.500n 0 1060.000n 0 1060.500n 0 1061.000n 0 1061.500n 0 1062.000n 0 1062.500n 0 1063.000n 0 1063.500n 0 1064.000n 0 1064.500n 0 1065.000n 0 1065.500n 0 1066.000n 0 1066.500n 0 1067.000n 0 1067.500n 0 1068.000n 0 1068.500n 0 1069.000n 0 1069.500n 0 1070.000n 0 1070.500n 0 1071.000n 0 1071.500n 0 1072.000n 0 1072.500n 0 1073.000n 0 1073.500n 0 1074.000n 0 1074.500n 0 1075.000n 0 1075.500n 0 1076.000n 0 1076.500n 0 1077.000n 0 1077.500n 0 1078.000n 0 1078.500n 0 1079.000n 0 1079.500n 0 1080.000n 0 1080.500n 0 1081.000n 0 1081.500n 0 1082.000n 0 1082.500n 0 1083.000n 0 1083.500n 0 1084.000n 0 1084.500n 0 1085.000n 0 1085.500n 0 1086.000n 0 1086.500n 0 1087.000n 0 1087.500n 0 1088.000n 0 1088.500n 0 1089.000n 0 1089.500n 0 1090.000n 0 1090.500n 0 1091.000n 0 1091.500n 0 1092.000n 0 1092.500n 0 1093.000n 0 1093.500n 0 1094.000n 0 1094.500n 0 1095.000n 0 1095.500n 0 1096.000n 0 1096.500n 0 1097.000n 0 1097.500n 0 1098.000n 0 1098.500n 0 1099.000n 0 1099.500n 0 1100.000n 0 1100.500n 0 1101.000n 0 1101.500n 0 1102.000n 0 1102.500n 0 1103.000n 0 1103.500n 0 1104.000n 0 1104.500n 0 1105.000n 0 1105.500n 0 1106.000n 0 1106.500n 0 1107.000n 0 1107.500n 0 1108.000n 0 1108.500n 0 1109.000n 0 1109.500n 0 1110.000n 0 1110.500n 0 1111.000n 0 1111.500n 0 1112.000n 0 1112.500n 0 1113.000n 0 1113.500n 0 1114.000n 0 1114.500n 0 1115.000n 0 1115.500n 0 1116.000n 0 1116.500n 0 1117.000n 0 1117.500n 0 1118.000n 0 1118.500n 0 1119.000n 0 1119.500n 0 1120.000n 0 1120.500n 0 1121.000n 0 1121.500n 0 1122.000n 0 1122.500n 0 1123.000n 0 1123.500n 0 1124.000n 0 1124.500n 0 1125.000n 0 1125.500n 0 1126.000n 0 1126.500n 0 1127.000n 0 1127.500n 0 1128.000n 0 1128.500n 0 1129.000n 0 1129.500n 0 1130.000n 0 1130.500n 0 1131.000n 0 1131.500n 0 1132.000n 0 1132.500n 0 1133.000n 0 1133.500n 0 1134.000n 0 1134.500n 0 1135.000n 0 1135.500n 0 1136.000n 0 1136.500n 0 1137.000n 0 1137.500n 0 1138.000n 0 1138.500n 0 1139.000n 0 1139.500n 0 1140.000n 0 1140.500n 0 1141.000n 0 1141.500n 0 1142.000n 0 1142.500n 0 1143.000n 0 1143.500n 0 1144.000n 0 1144.500n 0 1145.000n 0 1145.500n 0 1146.000n 0 1146.500n 0 1147.000n 0 1147.500n 0 1148.000n 0 1148.500n 0 1149.000n 0 1149.500n 0 1150.000n 0 1150.500n 0 1151.000n 0 1151.500n 0 1152.000n 0 1152.500n 0 1153.000n 0 1153.500n 0 1154.000n 0 1154.500n 0 1155.000n 0 1155.500n 0 1156.000n 0 1156.500n 0 1157.000n 0 1157.500n 0 1158.000n 0 1158.500n 0 1159.000n 0 1159.500n 0 1160.000n 0 1160.500n 0 1161.000n 0 1161.500n 0 1162.000n 0 1162.500n 0 1163.000n 0 1163.500n 0 1164.000n 0 1164.500n 0 1165.000n 0 1165.500n 0 1166.000n 0 1166.500n 0 1167.000n 0 1167.500n 0 1168.000n 0 1168.500n 0 1169.000n 0 1169.500n 0 1170.000n 0 11115.000n 0 11115.500n 0 11116.000n 0 11116.500n 0 11117.000n 0 11117.500n 0 11118.000n 0 11118.500n 0 11119.000n 0 11119.500n 0 11120.000n 0 11120.500n 0 11121.000n 0 11121.500n 0 11122.000n 0 11122.500n 0 11123.000n 0 11123.500n 0 11124.000n 0 11124.500n 0 11125.000n 0 11125.500n 0 11126.000n 0 11126.500n 0 11127.000n 0 11127.500n 0 11128.000n 0 11128.500n 0 11129.000n 0 11129.500n 0 11130.000n 0 11130.500n 0 11131.000n 0 11131.500n 0 11132.000n 0 11132.500n 0 11133.000n 0 11133.500n 0 11134.000n 0 11134.500n 0 11135.000n 0 11135.500n 0 11136.000n 0 11136.500n 0 11137.000n 0 11137.500n 0 11138.000n 0 11138.500n 0 11139.000n 0 11139.500n 0 11140.000n 0 11140.500n 0 11141.000n 0 11141.500n 0 11142.000n 0 11142.500n 0 11143.000n 0 11143.500n 0 11144.000n 0 11144.500n 0 11145.000n 0 11145.500n 0 11146.000n 0 11146.500n 0 11147.000n 0 11147.500n 0 11148.000n 0 11148.500n 0 11149.000n 0 11149.500n 0 11150.000n 0 11150.500n 0 11151.000n 0 11151.500n 0 11152.000n 0 11152.500n 0 11153.000n 0 11153.500n 0 11154.000n 0 11154.500n 0 11155.000n 0 11155.500n 0 11156.000n 0 11156.500n 0 11157.000n 0 11157.500n 0 11158.000n 0 11158.500n 0 11159.000n 0 11159.500n 0 11160.000n 0 11160.500n 0 11161.000n 0 11161.500n 0 11162.000n 0 11162.500n 0 11163.000n 0 11163.500n 0 11164.000n 0 11164.500n 0 11165.000n 0 11165.500n 0 11166.000n 0)
rguide guide 0 1k

* ------------------------------------------------------------------------------
* Checks: 36 bits of the critical row and column, reads and standby
* ------------------------------------------------------------------------------
.meas tran d2b0 find v(dout0) at=1089.800n
.meas tran d2b1 find v(dout1) at=1089.800n
.meas tran d2b2 find v(dout2) at=1089.800n
.meas tran d2b3 find v(dout3) at=1089.800n
.meas tran d2b4 find v(dout4) at=1089.800n
.meas tran d2b5 find v(dout5) at=1089.800n
.meas tran d2b6 find v(dout6) at=1089.800n
.meas tran d2b7 find v(dout7) at=1089.800n
.meas tran d2b8 find v(dout8) at=1089.800n
.meas tran d2b9 find v(dout9) at=1089.800n
.meas tran d2b10 find v(dout10) at=1089.800n
.meas tran d2b11 find v(dout11) at=1089.800n
.meas tran d2b12 find v(dout12) at=1089.800n
.meas tran d2b13 find v(dout13) at=1089.800n
.meas tran d2b14 find v(dout14) at=1089.800n
.meas tran d2b15 find v(dout15) at=1089.800n
.meas tran d3b15 find v(dout15) at=1099.800n
.meas tran s6b15 find v(dout15) at=6122.500n
.meas tran w6b15 find v(dout15) at=11124.800n
.meas tran d9b0 find v(dout0) at=11154.800n
.meas tran d9b1 find v(dout1) at=11154.800n
.meas tran d9b2 find v(dout2) at=11154.800n
.meas tran d9b3 find v(dout3) at=11154.800n
.meas tran d9b4 find v(dout4) at=11154.800n
.meas tran d9b5 find v(dout5) at=11154.800n
.meas tran d9b6 find v(dout6) at=11154.800n
.meas tran d9b7 find v(dout7) at=11154.800n
.meas tran d9b8 find v(dout8) at=11154.800n
.meas tran d9b9 find v(dout9) at=11154.800n
.meas tran d9b10 find v(dout10) at=11154.800n
.meas tran d9b11 find v(dout11) at=11154.800n
.meas tran d9b12 find v(dout12) at=11154.800n
.meas tran d9b13 find v(dout13) at=11154.800n
.meas tran d9b14 find v(dout14) at=11154.800n
.meas tran d9b15 find v(dout15) at=11154.800n
.meas tran d10b15 find v(dout15) at=11164.800n

* ------------------------------------------------------------------------------
* Checks: 17 cells as the standby starts
* ------------------------------------------------------------------------------
.meas tran c15b0 find v(xdut.xarr.xr15c0.q) at=1119.800n
.meas tran c15b1 find v(xdut.xarr.xr15c1.q) at=1119.800n
.meas tran c15b2 find v(xdut.xarr.xr15c2.q) at=1119.800n
.meas tran c15b3 find v(xdut.xarr.xr15c3.q) at=1119.800n
.meas tran c15b4 find v(xdut.xarr.xr15c4.q) at=1119.800n
.meas tran c15b5 find v(xdut.xarr.xr15c5.q) at=1119.800n
.meas tran c15b6 find v(xdut.xarr.xr15c6.q) at=1119.800n
.meas tran c15b7 find v(xdut.xarr.xr15c7.q) at=1119.800n
.meas tran c15b8 find v(xdut.xarr.xr15c8.q) at=1119.800n
.meas tran c15b9 find v(xdut.xarr.xr15c9.q) at=1119.800n
.meas tran c15b10 find v(xdut.xarr.xr15c10.q) at=1119.800n
.meas tran c15b11 find v(xdut.xarr.xr15c11.q) at=1119.800n
.meas tran c15b12 find v(xdut.xarr.xr15c12.q) at=1119.800n
.meas tran c15b13 find v(xdut.xarr.xr15c13.q) at=1119.800n
.meas tran c15b14 find v(xdut.xarr.xr15c14.q) at=1119.800n
.meas tran c15b15 find v(xdut.xcore.xr15_q) at=1119.800n
.meas tran c0b15 find v(xdut.xcore.xr0_q) at=1119.800n

* ------------------------------------------------------------------------------
* Errors
* ------------------------------------------------------------------------------
.meas tran powerup_errors param='(d2b0 < vdd/2 ? 1 : 0) + (d2b1 < vdd/2 ? 1 : 0) + (d2b2 < vdd/2 ? 1 : 0) + (d2b3 < vdd/2 ? 1 : 0) + (d2b4 < vdd/2 ? 1 : 0) + (d2b5 < vdd/2 ? 1 : 0) + (d2b6 < vdd/2 ? 1 : 0) + (d2b7 < vdd/2 ? 1 : 0) + (d2b8 < vdd/2 ? 1 : 0) + (d2b9 < vdd/2 ? 1 : 0) + (d2b10 < vdd/2 ? 1 : 0) + (d2b11 < vdd/2 ? 1 : 0) + (d2b12 < vdd/2 ? 1 : 0) + (d2b13 < vdd/2 ? 1 : 0) + (d2b14 < vdd/2 ? 1 : 0) + (d2b15 < vdd/2 ? 1 : 0) + (d3b15 > vdd/2 ? 1 : 0)'
.meas tran setup_errors param='(c15b0 > vdd/2 ? 1 : 0) + (c15b1 > vdd/2 ? 1 : 0) + (c15b2 > vdd/2 ? 1 : 0) + (c15b3 > vdd/2 ? 1 : 0) + (c15b4 > vdd/2 ? 1 : 0) + (c15b5 > vdd/2 ? 1 : 0) + (c15b6 > vdd/2 ? 1 : 0) + (c15b7 > vdd/2 ? 1 : 0) + (c15b8 > vdd/2 ? 1 : 0) + (c15b9 > vdd/2 ? 1 : 0) + (c15b10 > vdd/2 ? 1 : 0) + (c15b11 > vdd/2 ? 1 : 0) + (c15b12 > vdd/2 ? 1 : 0) + (c15b13 > vdd/2 ? 1 : 0) + (c15b14 > vdd/2 ? 1 : 0) + (c15b15 > vdd/2 ? 1 : 0) + (c0b15 < vdd/2 ? 1 : 0)'
.meas tran standby_errors param='(s6b15 > vdd/2 ? 1 : 0) + (w6b15 > vdd/2 ? 1 : 0)'
.meas tran wake_errors param='(d9b0 < vdd/2 ? 1 : 0) + (d9b1 < vdd/2 ? 1 : 0) + (d9b2 < vdd/2 ? 1 : 0) + (d9b3 < vdd/2 ? 1 : 0) + (d9b4 < vdd/2 ? 1 : 0) + (d9b5 < vdd/2 ? 1 : 0) + (d9b6 < vdd/2 ? 1 : 0) + (d9b7 < vdd/2 ? 1 : 0) + (d9b8 < vdd/2 ? 1 : 0) + (d9b9 < vdd/2 ? 1 : 0) + (d9b10 < vdd/2 ? 1 : 0) + (d9b11 < vdd/2 ? 1 : 0) + (d9b12 < vdd/2 ? 1 : 0) + (d9b13 < vdd/2 ? 1 : 0) + (d9b14 < vdd/2 ? 1 : 0) + (d9b15 < vdd/2 ? 1 : 0) + (d10b15 > vdd/2 ? 1 : 0)'
.meas tran errors param='powerup_errors + setup_errors + standby_errors + wake_errors'
.meas tran checked param='53'

* ------------------------------------------------------------------------------
* Probes: first edge after power-up, before the standby, 1 us before its end, at its end, 5 ns after ce rises
* ------------------------------------------------------------------------------
.meas tran vddp_powerup find v(xdut.vddp) at=1059.900n
.meas tran vddp_before find v(xdut.vddp) at=1119.800n
.meas tran vddp_late find v(xdut.vddp) at=10120.000n
.meas tran vddp_end find v(xdut.vddp) at=11119.900n
.meas tran vddp_wake find v(xdut.vddp) at=11124.900n
.meas tran vddwl_powerup find v(xdut.vddwl) at=1059.900n
.meas tran vddwl_before find v(xdut.vddwl) at=1119.800n
.meas tran vddwl_late find v(xdut.vddwl) at=10120.000n
.meas tran vddwl_end find v(xdut.vddwl) at=11119.900n
.meas tran vddwl_wake find v(xdut.vddwl) at=11124.900n
.meas tran vddch_powerup find v(xdut.vddch) at=1059.900n
.meas tran vddch_before find v(xdut.vddch) at=1119.800n
.meas tran vddch_late find v(xdut.vddch) at=10120.000n
.meas tran vddch_end find v(xdut.vddch) at=11119.900n
.meas tran vddch_wake find v(xdut.vddch) at=11124.900n
.meas tran vwr_powerup find v(xdut.vwr) at=1059.900n
.meas tran vwr_before find v(xdut.vwr) at=1119.800n
.meas tran vwr_late find v(xdut.vwr) at=10120.000n
.meas tran vwr_end find v(xdut.vwr) at=11119.900n
.meas tran vwr_wake find v(xdut.vwr) at=11124.900n
.meas tran vclamp_powerup find v(xdut.xrail.vclamp) at=1059.900n
.meas tran vclamp_before find v(xdut.xrail.vclamp) at=1119.800n
.meas tran vclamp_late find v(xdut.xrail.vclamp) at=10120.000n
.meas tran vclamp_end find v(xdut.xrail.vclamp) at=11119.900n
.meas tran vclamp_wake find v(xdut.xrail.vclamp) at=11124.900n
.meas tran vmid_powerup find v(xdut.xrail.vmid) at=1059.900n
.meas tran vmid_before find v(xdut.xrail.vmid) at=1119.800n
.meas tran vmid_late find v(xdut.xrail.vmid) at=10120.000n
.meas tran vmid_end find v(xdut.xrail.vmid) at=11119.900n
.meas tran vmid_wake find v(xdut.xrail.vmid) at=11124.900n
.meas tran kick_powerup find v(xdut.xrail.kick) at=1059.900n
.meas tran kick_before find v(xdut.xrail.kick) at=1119.800n
.meas tran kick_late find v(xdut.xrail.kick) at=10120.000n
.meas tran kick_end find v(xdut.xrail.kick) at=11119.900n
.meas tran kick_wake find v(xdut.xrail.kick) at=11124.900n
.meas tran ref_powerup find v(xdut.ref) at=1059.900n
.meas tran ref_before find v(xdut.ref) at=1119.800n
.meas tran ref_late find v(xdut.ref) at=10120.000n
.meas tran ref_end find v(xdut.ref) at=11119.900n
.meas tran ref_wake find v(xdut.ref) at=11124.900n
.meas tran rblt_powerup find v(xdut.rblt) at=1059.900n
.meas tran rblt_before find v(xdut.rblt) at=1119.800n
.meas tran rblt_late find v(xdut.rblt) at=10120.000n
.meas tran rblt_end find v(xdut.rblt) at=11119.900n
.meas tran rblt_wake find v(xdut.rblt) at=11124.900n
.meas tran rbl15_powerup find v(xdut.rbl15) at=1059.900n
.meas tran rbl15_before find v(xdut.rbl15) at=1119.800n
.meas tran rbl15_late find v(xdut.rbl15) at=10120.000n
.meas tran rbl15_end find v(xdut.rbl15) at=11119.900n
.meas tran rbl15_wake find v(xdut.rbl15) at=11124.900n
.meas tran wbl15_powerup find v(xdut.wbl15) at=1059.900n
.meas tran wbl15_before find v(xdut.wbl15) at=1119.800n
.meas tran wbl15_late find v(xdut.wbl15) at=10120.000n
.meas tran wbl15_end find v(xdut.wbl15) at=11119.900n
.meas tran wbl15_wake find v(xdut.wbl15) at=11124.900n
.meas tran pre_n_powerup find v(xdut.pre_n) at=1059.900n
.meas tran pre_n_before find v(xdut.pre_n) at=1119.800n
.meas tran pre_n_late find v(xdut.pre_n) at=10120.000n
.meas tran pre_n_end find v(xdut.pre_n) at=11119.900n
.meas tran pre_n_wake find v(xdut.pre_n) at=11124.900n
.meas tran wde_powerup find v(xdut.wde) at=1059.900n
.meas tran wde_before find v(xdut.wde) at=1119.800n
.meas tran wde_late find v(xdut.wde) at=10120.000n
.meas tran wde_end find v(xdut.wde) at=11119.900n
.meas tran wde_wake find v(xdut.wde) at=11124.900n
.meas tran sae_powerup find v(xdut.sae) at=1059.900n
.meas tran sae_before find v(xdut.sae) at=1119.800n
.meas tran sae_late find v(xdut.sae) at=10120.000n
.meas tran sae_end find v(xdut.sae) at=11119.900n
.meas tran sae_wake find v(xdut.sae) at=11124.900n
.meas tran rd_en_powerup find v(xdut.rd_en) at=1059.900n
.meas tran rd_en_before find v(xdut.rd_en) at=1119.800n
.meas tran rd_en_late find v(xdut.rd_en) at=10120.000n
.meas tran rd_en_end find v(xdut.rd_en) at=11119.900n
.meas tran rd_en_wake find v(xdut.rd_en) at=11124.900n
.meas tran wr_en_powerup find v(xdut.wr_en) at=1059.900n
.meas tran wr_en_before find v(xdut.wr_en) at=1119.800n
.meas tran wr_en_late find v(xdut.wr_en) at=10120.000n
.meas tran wr_en_end find v(xdut.wr_en) at=11119.900n
.meas tran wr_en_wake find v(xdut.wr_en) at=11124.900n
.meas tran wr_en_d_powerup find v(xdut.wr_en_d) at=1059.900n
.meas tran wr_en_d_before find v(xdut.wr_en_d) at=1119.800n
.meas tran wr_en_d_late find v(xdut.wr_en_d) at=10120.000n
.meas tran wr_en_d_end find v(xdut.wr_en_d) at=11119.900n
.meas tran wr_en_d_wake find v(xdut.wr_en_d) at=11124.900n
.meas tran iso_powerup find v(xdut.iso) at=1059.900n
.meas tran iso_before find v(xdut.iso) at=1119.800n
.meas tran iso_late find v(xdut.iso) at=10120.000n
.meas tran iso_end find v(xdut.iso) at=11119.900n
.meas tran iso_wake find v(xdut.iso) at=11124.900n
.meas tran header_off_powerup find v(xdut.header_off) at=1059.900n
.meas tran header_off_before find v(xdut.header_off) at=1119.800n
.meas tran header_off_late find v(xdut.header_off) at=10120.000n
.meas tran header_off_end find v(xdut.header_off) at=11119.900n
.meas tran header_off_wake find v(xdut.header_off) at=11124.900n
.meas tran q0_powerup find v(xdut.xcore.xr0_q) at=1059.900n
.meas tran q0_before find v(xdut.xcore.xr0_q) at=1119.800n
.meas tran q0_late find v(xdut.xcore.xr0_q) at=10120.000n
.meas tran q0_end find v(xdut.xcore.xr0_q) at=11119.900n
.meas tran q0_wake find v(xdut.xcore.xr0_q) at=11124.900n
.meas tran q15_powerup find v(xdut.xcore.xr15_q) at=1059.900n
.meas tran q15_before find v(xdut.xcore.xr15_q) at=1119.800n
.meas tran q15_late find v(xdut.xcore.xr15_q) at=10120.000n
.meas tran q15_end find v(xdut.xcore.xr15_q) at=11119.900n
.meas tran q15_wake find v(xdut.xcore.xr15_q) at=11124.900n
