* ==============================================================================
* macro.inc
* Checkerboard and inverse over 16 words
* ==============================================================================
* Written by scripts/gen_stimulus.py; edit the script, not this file.
* Cycles of 10 ns, first rising edge at 5 ns, run ends at 676 ns.
* 0:I 1:W0 2:W1 3:W2 4:W3 5:W4 6:W5 7:W6 8:W7 9:W8 10:W9 11:W10 12:W11 13:W12 14:W13 15:W14 16:W15 17:I 18:R0 19:R1 20:R2 21:R3 22:R4 23:R5 24:R6 25:R7 26:R8 27:R9 28:R10 29:R11 30:R12 31:R13 32:R14 33:R15 34:W0 35:W1 36:W2 37:W3 38:W4 39:W5 40:W6 41:W7 42:W8 43:W9 44:W10 45:W11 46:W12 47:W13 48:W14 49:W15 50:I 51:R0 52:R1 53:R2 54:R3 55:R4 56:R5 57:R6 58:R7 59:R8 60:R9 61:R10 62:R11 63:R12 64:R13 65:R14 66:R15

* ------------------------------------------------------------------------------
* Pin sources, edges of 0.1 ns
* ------------------------------------------------------------------------------
vclk_s clk_s 0 pulse(0 {vdd} 4.950n 0.1n 0.1n 4.900n 10.0n 67)
vrst_n_s rst_n_s 0 pwl(0.000n 0 2.000n 0 2.100n {vdd})
vce_s ce_s 0 pwl(0.000n 0 9.950n 0 10.050n {vdd} 165.500n {vdd} 165.600n 0 179.950n 0 180.050n {vdd} 495.500n {vdd} 495.600n 0 509.950n 0 510.050n {vdd})
vwe_s we_s 0 pwl(0.000n 0 5.500n 0 5.600n {vdd} 165.500n {vdd} 165.600n 0 335.500n 0 335.600n {vdd} 495.500n {vdd} 495.600n 0)
vaddr0_s addr0_s 0 pwl(0.000n 0 15.500n 0 15.600n {vdd} 25.500n {vdd} 25.600n 0 35.500n 0 35.600n {vdd} 45.500n {vdd} 45.600n 0 55.500n 0 55.600n {vdd} 65.500n {vdd} 65.600n 0 75.500n 0 75.600n {vdd} 85.500n {vdd} 85.600n 0 95.500n 0 95.600n {vdd} 105.500n {vdd} 105.600n 0 115.500n 0 115.600n {vdd} 125.500n {vdd} 125.600n 0 135.500n 0 135.600n {vdd} 145.500n {vdd} 145.600n 0 155.500n 0 155.600n {vdd} 165.500n {vdd} 165.600n 0 185.500n 0 185.600n {vdd} 195.500n {vdd} 195.600n 0 205.500n 0 205.600n {vdd} 215.500n {vdd} 215.600n 0 225.500n 0 225.600n {vdd} 235.500n {vdd} 235.600n 0 245.500n 0 245.600n {vdd} 255.500n {vdd} 255.600n 0 265.500n 0 265.600n {vdd} 275.500n {vdd} 275.600n 0 285.500n 0 285.600n {vdd} 295.500n {vdd} 295.600n 0 305.500n 0 305.600n {vdd} 315.500n {vdd} 315.600n 0 325.500n 0 325.600n {vdd} 335.500n {vdd} 335.600n 0 345.500n 0 345.600n {vdd} 355.500n {vdd} 355.600n 0 365.500n 0 365.600n {vdd} 375.500n {vdd} 375.600n 0 385.500n 0 385.600n {vdd} 395.500n {vdd} 395.600n 0 405.500n 0 405.600n {vdd} 415.500n {vdd} 415.600n 0 425.500n 0 425.600n {vdd} 435.500n {vdd} 435.600n 0 445.500n 0 445.600n {vdd} 455.500n {vdd} 455.600n 0 465.500n 0 465.600n {vdd} 475.500n {vdd} 475.600n 0 485.500n 0 485.600n {vdd} 495.500n {vdd} 495.600n 0 515.500n 0 515.600n {vdd} 525.500n {vdd} 525.600n 0 535.500n 0 535.600n {vdd} 545.500n {vdd} 545.600n 0 555.500n 0 555.600n {vdd} 565.500n {vdd} 565.600n 0 575.500n 0 575.600n {vdd} 585.500n {vdd} 585.600n 0 595.500n 0 595.600n {vdd} 605.500n {vdd} 605.600n 0 615.500n 0 615.600n {vdd} 625.500n {vdd} 625.600n 0 635.500n 0 635.600n {vdd} 645.500n {vdd} 645.600n 0 655.500n 0 655.600n {vdd})
vaddr1_s addr1_s 0 pwl(0.000n 0 25.500n 0 25.600n {vdd} 45.500n {vdd} 45.600n 0 65.500n 0 65.600n {vdd} 85.500n {vdd} 85.600n 0 105.500n 0 105.600n {vdd} 125.500n {vdd} 125.600n 0 145.500n 0 145.600n {vdd} 165.500n {vdd} 165.600n 0 195.500n 0 195.600n {vdd} 215.500n {vdd} 215.600n 0 235.500n 0 235.600n {vdd} 255.500n {vdd} 255.600n 0 275.500n 0 275.600n {vdd} 295.500n {vdd} 295.600n 0 315.500n 0 315.600n {vdd} 335.500n {vdd} 335.600n 0 355.500n 0 355.600n {vdd} 375.500n {vdd} 375.600n 0 395.500n 0 395.600n {vdd} 415.500n {vdd} 415.600n 0 435.500n 0 435.600n {vdd} 455.500n {vdd} 455.600n 0 475.500n 0 475.600n {vdd} 495.500n {vdd} 495.600n 0 525.500n 0 525.600n {vdd} 545.500n {vdd} 545.600n 0 565.500n 0 565.600n {vdd} 585.500n {vdd} 585.600n 0 605.500n 0 605.600n {vdd} 625.500n {vdd} 625.600n 0 645.500n 0 645.600n {vdd})
vaddr2_s addr2_s 0 pwl(0.000n 0 45.500n 0 45.600n {vdd} 85.500n {vdd} 85.600n 0 125.500n 0 125.600n {vdd} 165.500n {vdd} 165.600n 0 215.500n 0 215.600n {vdd} 255.500n {vdd} 255.600n 0 295.500n 0 295.600n {vdd} 335.500n {vdd} 335.600n 0 375.500n 0 375.600n {vdd} 415.500n {vdd} 415.600n 0 455.500n 0 455.600n {vdd} 495.500n {vdd} 495.600n 0 545.500n 0 545.600n {vdd} 585.500n {vdd} 585.600n 0 625.500n 0 625.600n {vdd})
vaddr3_s addr3_s 0 pwl(0.000n 0 85.500n 0 85.600n {vdd} 165.500n {vdd} 165.600n 0 255.500n 0 255.600n {vdd} 335.500n {vdd} 335.600n 0 415.500n 0 415.600n {vdd} 495.500n {vdd} 495.600n 0 585.500n 0 585.600n {vdd})
vdin0_s din0_s 0 pwl(0.000n 0 15.500n 0 15.600n {vdd} 25.500n {vdd} 25.600n 0 35.500n 0 35.600n {vdd} 45.500n {vdd} 45.600n 0 55.500n 0 55.600n {vdd} 65.500n {vdd} 65.600n 0 75.500n 0 75.600n {vdd} 85.500n {vdd} 85.600n 0 95.500n 0 95.600n {vdd} 105.500n {vdd} 105.600n 0 115.500n 0 115.600n {vdd} 125.500n {vdd} 125.600n 0 135.500n 0 135.600n {vdd} 145.500n {vdd} 145.600n 0 155.500n 0 155.600n {vdd} 165.500n {vdd} 165.600n 0 335.500n 0 335.600n {vdd} 345.500n {vdd} 345.600n 0 355.500n 0 355.600n {vdd} 365.500n {vdd} 365.600n 0 375.500n 0 375.600n {vdd} 385.500n {vdd} 385.600n 0 395.500n 0 395.600n {vdd} 405.500n {vdd} 405.600n 0 415.500n 0 415.600n {vdd} 425.500n {vdd} 425.600n 0 435.500n 0 435.600n {vdd} 445.500n {vdd} 445.600n 0 455.500n 0 455.600n {vdd} 465.500n {vdd} 465.600n 0 475.500n 0 475.600n {vdd} 485.500n {vdd} 485.600n 0)
vdin1_s din1_s 0 pwl(0.000n 0 5.500n 0 5.600n {vdd} 15.500n {vdd} 15.600n 0 25.500n 0 25.600n {vdd} 35.500n {vdd} 35.600n 0 45.500n 0 45.600n {vdd} 55.500n {vdd} 55.600n 0 65.500n 0 65.600n {vdd} 75.500n {vdd} 75.600n 0 85.500n 0 85.600n {vdd} 95.500n {vdd} 95.600n 0 105.500n 0 105.600n {vdd} 115.500n {vdd} 115.600n 0 125.500n 0 125.600n {vdd} 135.500n {vdd} 135.600n 0 145.500n 0 145.600n {vdd} 155.500n {vdd} 155.600n 0 345.500n 0 345.600n {vdd} 355.500n {vdd} 355.600n 0 365.500n 0 365.600n {vdd} 375.500n {vdd} 375.600n 0 385.500n 0 385.600n {vdd} 395.500n {vdd} 395.600n 0 405.500n 0 405.600n {vdd} 415.500n {vdd} 415.600n 0 425.500n 0 425.600n {vdd} 435.500n {vdd} 435.600n 0 445.500n 0 445.600n {vdd} 455.500n {vdd} 455.600n 0 465.500n 0 465.600n {vdd} 475.500n {vdd} 475.600n 0 485.500n 0 485.600n {vdd} 495.500n {vdd} 495.600n 0)
vdin2_s din2_s 0 pwl(0.000n 0 15.500n 0 15.600n {vdd} 25.500n {vdd} 25.600n 0 35.500n 0 35.600n {vdd} 45.500n {vdd} 45.600n 0 55.500n 0 55.600n {vdd} 65.500n {vdd} 65.600n 0 75.500n 0 75.600n {vdd} 85.500n {vdd} 85.600n 0 95.500n 0 95.600n {vdd} 105.500n {vdd} 105.600n 0 115.500n 0 115.600n {vdd} 125.500n {vdd} 125.600n 0 135.500n 0 135.600n {vdd} 145.500n {vdd} 145.600n 0 155.500n 0 155.600n {vdd} 165.500n {vdd} 165.600n 0 335.500n 0 335.600n {vdd} 345.500n {vdd} 345.600n 0 355.500n 0 355.600n {vdd} 365.500n {vdd} 365.600n 0 375.500n 0 375.600n {vdd} 385.500n {vdd} 385.600n 0 395.500n 0 395.600n {vdd} 405.500n {vdd} 405.600n 0 415.500n 0 415.600n {vdd} 425.500n {vdd} 425.600n 0 435.500n 0 435.600n {vdd} 445.500n {vdd} 445.600n 0 455.500n 0 455.600n {vdd} 465.500n {vdd} 465.600n 0 475.500n 0 475.600n {vdd} 485.500n {vdd} 485.600n 0)
vdin3_s din3_s 0 pwl(0.000n 0 5.500n 0 5.600n {vdd} 15.500n {vdd} 15.600n 0 25.500n 0 25.600n {vdd} 35.500n {vdd} 35.600n 0 45.500n 0 45.600n {vdd} 55.500n {vdd} 55.600n 0 65.500n 0 65.600n {vdd} 75.500n {vdd} 75.600n 0 85.500n 0 85.600n {vdd} 95.500n {vdd} 95.600n 0 105.500n 0 105.600n {vdd} 115.500n {vdd} 115.600n 0 125.500n 0 125.600n {vdd} 135.500n {vdd} 135.600n 0 145.500n 0 145.600n {vdd} 155.500n {vdd} 155.600n 0 345.500n 0 345.600n {vdd} 355.500n {vdd} 355.600n 0 365.500n 0 365.600n {vdd} 375.500n {vdd} 375.600n 0 385.500n 0 385.600n {vdd} 395.500n {vdd} 395.600n 0 405.500n 0 405.600n {vdd} 415.500n {vdd} 415.600n 0 425.500n 0 425.600n {vdd} 435.500n {vdd} 435.600n 0 445.500n 0 445.600n {vdd} 455.500n {vdd} 455.600n 0 465.500n 0 465.600n {vdd} 475.500n {vdd} 475.600n 0 485.500n 0 485.600n {vdd} 495.500n {vdd} 495.600n 0)
vdin4_s din4_s 0 pwl(0.000n 0 15.500n 0 15.600n {vdd} 25.500n {vdd} 25.600n 0 35.500n 0 35.600n {vdd} 45.500n {vdd} 45.600n 0 55.500n 0 55.600n {vdd} 65.500n {vdd} 65.600n 0 75.500n 0 75.600n {vdd} 85.500n {vdd} 85.600n 0 95.500n 0 95.600n {vdd} 105.500n {vdd} 105.600n 0 115.500n 0 115.600n {vdd} 125.500n {vdd} 125.600n 0 135.500n 0 135.600n {vdd} 145.500n {vdd} 145.600n 0 155.500n 0 155.600n {vdd} 165.500n {vdd} 165.600n 0 335.500n 0 335.600n {vdd} 345.500n {vdd} 345.600n 0 355.500n 0 355.600n {vdd} 365.500n {vdd} 365.600n 0 375.500n 0 375.600n {vdd} 385.500n {vdd} 385.600n 0 395.500n 0 395.600n {vdd} 405.500n {vdd} 405.600n 0 415.500n 0 415.600n {vdd} 425.500n {vdd} 425.600n 0 435.500n 0 435.600n {vdd} 445.500n {vdd} 445.600n 0 455.500n 0 455.600n {vdd} 465.500n {vdd} 465.600n 0 475.500n 0 475.600n {vdd} 485.500n {vdd} 485.600n 0)
vdin5_s din5_s 0 pwl(0.000n 0 5.500n 0 5.600n {vdd} 15.500n {vdd} 15.600n 0 25.500n 0 25.600n {vdd} 35.500n {vdd} 35.600n 0 45.500n 0 45.600n {vdd} 55.500n {vdd} 55.600n 0 65.500n 0 65.600n {vdd} 75.500n {vdd} 75.600n 0 85.500n 0 85.600n {vdd} 95.500n {vdd} 95.600n 0 105.500n 0 105.600n {vdd} 115.500n {vdd} 115.600n 0 125.500n 0 125.600n {vdd} 135.500n {vdd} 135.600n 0 145.500n 0 145.600n {vdd} 155.500n {vdd} 155.600n 0 345.500n 0 345.600n {vdd} 355.500n {vdd} 355.600n 0 365.500n 0 365.600n {vdd} 375.500n {vdd} 375.600n 0 385.500n 0 385.600n {vdd} 395.500n {vdd} 395.600n 0 405.500n 0 405.600n {vdd} 415.500n {vdd} 415.600n 0 425.500n 0 425.600n {vdd} 435.500n {vdd} 435.600n 0 445.500n 0 445.600n {vdd} 455.500n {vdd} 455.600n 0 465.500n 0 465.600n {vdd} 475.500n {vdd} 475.600n 0 485.500n 0 485.600n {vdd} 495.500n {vdd} 495.600n 0)
vdin6_s din6_s 0 pwl(0.000n 0 15.500n 0 15.600n {vdd} 25.500n {vdd} 25.600n 0 35.500n 0 35.600n {vdd} 45.500n {vdd} 45.600n 0 55.500n 0 55.600n {vdd} 65.500n {vdd} 65.600n 0 75.500n 0 75.600n {vdd} 85.500n {vdd} 85.600n 0 95.500n 0 95.600n {vdd} 105.500n {vdd} 105.600n 0 115.500n 0 115.600n {vdd} 125.500n {vdd} 125.600n 0 135.500n 0 135.600n {vdd} 145.500n {vdd} 145.600n 0 155.500n 0 155.600n {vdd} 165.500n {vdd} 165.600n 0 335.500n 0 335.600n {vdd} 345.500n {vdd} 345.600n 0 355.500n 0 355.600n {vdd} 365.500n {vdd} 365.600n 0 375.500n 0 375.600n {vdd} 385.500n {vdd} 385.600n 0 395.500n 0 395.600n {vdd} 405.500n {vdd} 405.600n 0 415.500n 0 415.600n {vdd} 425.500n {vdd} 425.600n 0 435.500n 0 435.600n {vdd} 445.500n {vdd} 445.600n 0 455.500n 0 455.600n {vdd} 465.500n {vdd} 465.600n 0 475.500n 0 475.600n {vdd} 485.500n {vdd} 485.600n 0)
vdin7_s din7_s 0 pwl(0.000n 0 5.500n 0 5.600n {vdd} 15.500n {vdd} 15.600n 0 25.500n 0 25.600n {vdd} 35.500n {vdd} 35.600n 0 45.500n 0 45.600n {vdd} 55.500n {vdd} 55.600n 0 65.500n 0 65.600n {vdd} 75.500n {vdd} 75.600n 0 85.500n 0 85.600n {vdd} 95.500n {vdd} 95.600n 0 105.500n 0 105.600n {vdd} 115.500n {vdd} 115.600n 0 125.500n 0 125.600n {vdd} 135.500n {vdd} 135.600n 0 145.500n 0 145.600n {vdd} 155.500n {vdd} 155.600n 0 345.500n 0 345.600n {vdd} 355.500n {vdd} 355.600n 0 365.500n 0 365.600n {vdd} 375.500n {vdd} 375.600n 0 385.500n 0 385.600n {vdd} 395.500n {vdd} 395.600n 0 405.500n 0 405.600n {vdd} 415.500n {vdd} 415.600n 0 425.500n 0 425.600n {vdd} 435.500n {vdd} 435.600n 0 445.500n 0 445.600n {vdd} 455.500n {vdd} 455.600n 0 465.500n 0 465.600n {vdd} 475.500n {vdd} 475.600n 0 485.500n 0 485.600n {vdd} 495.500n {vdd} 495.600n 0)
vdin8_s din8_s 0 pwl(0.000n 0 15.500n 0 15.600n {vdd} 25.500n {vdd} 25.600n 0 35.500n 0 35.600n {vdd} 45.500n {vdd} 45.600n 0 55.500n 0 55.600n {vdd} 65.500n {vdd} 65.600n 0 75.500n 0 75.600n {vdd} 85.500n {vdd} 85.600n 0 95.500n 0 95.600n {vdd} 105.500n {vdd} 105.600n 0 115.500n 0 115.600n {vdd} 125.500n {vdd} 125.600n 0 135.500n 0 135.600n {vdd} 145.500n {vdd} 145.600n 0 155.500n 0 155.600n {vdd} 165.500n {vdd} 165.600n 0 335.500n 0 335.600n {vdd} 345.500n {vdd} 345.600n 0 355.500n 0 355.600n {vdd} 365.500n {vdd} 365.600n 0 375.500n 0 375.600n {vdd} 385.500n {vdd} 385.600n 0 395.500n 0 395.600n {vdd} 405.500n {vdd} 405.600n 0 415.500n 0 415.600n {vdd} 425.500n {vdd} 425.600n 0 435.500n 0 435.600n {vdd} 445.500n {vdd} 445.600n 0 455.500n 0 455.600n {vdd} 465.500n {vdd} 465.600n 0 475.500n 0 475.600n {vdd} 485.500n {vdd} 485.600n 0)
vdin9_s din9_s 0 pwl(0.000n 0 5.500n 0 5.600n {vdd} 15.500n {vdd} 15.600n 0 25.500n 0 25.600n {vdd} 35.500n {vdd} 35.600n 0 45.500n 0 45.600n {vdd} 55.500n {vdd} 55.600n 0 65.500n 0 65.600n {vdd} 75.500n {vdd} 75.600n 0 85.500n 0 85.600n {vdd} 95.500n {vdd} 95.600n 0 105.500n 0 105.600n {vdd} 115.500n {vdd} 115.600n 0 125.500n 0 125.600n {vdd} 135.500n {vdd} 135.600n 0 145.500n 0 145.600n {vdd} 155.500n {vdd} 155.600n 0 345.500n 0 345.600n {vdd} 355.500n {vdd} 355.600n 0 365.500n 0 365.600n {vdd} 375.500n {vdd} 375.600n 0 385.500n 0 385.600n {vdd} 395.500n {vdd} 395.600n 0 405.500n 0 405.600n {vdd} 415.500n {vdd} 415.600n 0 425.500n 0 425.600n {vdd} 435.500n {vdd} 435.600n 0 445.500n 0 445.600n {vdd} 455.500n {vdd} 455.600n 0 465.500n 0 465.600n {vdd} 475.500n {vdd} 475.600n 0 485.500n 0 485.600n {vdd} 495.500n {vdd} 495.600n 0)
vdin10_s din10_s 0 pwl(0.000n 0 15.500n 0 15.600n {vdd} 25.500n {vdd} 25.600n 0 35.500n 0 35.600n {vdd} 45.500n {vdd} 45.600n 0 55.500n 0 55.600n {vdd} 65.500n {vdd} 65.600n 0 75.500n 0 75.600n {vdd} 85.500n {vdd} 85.600n 0 95.500n 0 95.600n {vdd} 105.500n {vdd} 105.600n 0 115.500n 0 115.600n {vdd} 125.500n {vdd} 125.600n 0 135.500n 0 135.600n {vdd} 145.500n {vdd} 145.600n 0 155.500n 0 155.600n {vdd} 165.500n {vdd} 165.600n 0 335.500n 0 335.600n {vdd} 345.500n {vdd} 345.600n 0 355.500n 0 355.600n {vdd} 365.500n {vdd} 365.600n 0 375.500n 0 375.600n {vdd} 385.500n {vdd} 385.600n 0 395.500n 0 395.600n {vdd} 405.500n {vdd} 405.600n 0 415.500n 0 415.600n {vdd} 425.500n {vdd} 425.600n 0 435.500n 0 435.600n {vdd} 445.500n {vdd} 445.600n 0 455.500n 0 455.600n {vdd} 465.500n {vdd} 465.600n 0 475.500n 0 475.600n {vdd} 485.500n {vdd} 485.600n 0)
vdin11_s din11_s 0 pwl(0.000n 0 5.500n 0 5.600n {vdd} 15.500n {vdd} 15.600n 0 25.500n 0 25.600n {vdd} 35.500n {vdd} 35.600n 0 45.500n 0 45.600n {vdd} 55.500n {vdd} 55.600n 0 65.500n 0 65.600n {vdd} 75.500n {vdd} 75.600n 0 85.500n 0 85.600n {vdd} 95.500n {vdd} 95.600n 0 105.500n 0 105.600n {vdd} 115.500n {vdd} 115.600n 0 125.500n 0 125.600n {vdd} 135.500n {vdd} 135.600n 0 145.500n 0 145.600n {vdd} 155.500n {vdd} 155.600n 0 345.500n 0 345.600n {vdd} 355.500n {vdd} 355.600n 0 365.500n 0 365.600n {vdd} 375.500n {vdd} 375.600n 0 385.500n 0 385.600n {vdd} 395.500n {vdd} 395.600n 0 405.500n 0 405.600n {vdd} 415.500n {vdd} 415.600n 0 425.500n 0 425.600n {vdd} 435.500n {vdd} 435.600n 0 445.500n 0 445.600n {vdd} 455.500n {vdd} 455.600n 0 465.500n 0 465.600n {vdd} 475.500n {vdd} 475.600n 0 485.500n 0 485.600n {vdd} 495.500n {vdd} 495.600n 0)
vdin12_s din12_s 0 pwl(0.000n 0 15.500n 0 15.600n {vdd} 25.500n {vdd} 25.600n 0 35.500n 0 35.600n {vdd} 45.500n {vdd} 45.600n 0 55.500n 0 55.600n {vdd} 65.500n {vdd} 65.600n 0 75.500n 0 75.600n {vdd} 85.500n {vdd} 85.600n 0 95.500n 0 95.600n {vdd} 105.500n {vdd} 105.600n 0 115.500n 0 115.600n {vdd} 125.500n {vdd} 125.600n 0 135.500n 0 135.600n {vdd} 145.500n {vdd} 145.600n 0 155.500n 0 155.600n {vdd} 165.500n {vdd} 165.600n 0 335.500n 0 335.600n {vdd} 345.500n {vdd} 345.600n 0 355.500n 0 355.600n {vdd} 365.500n {vdd} 365.600n 0 375.500n 0 375.600n {vdd} 385.500n {vdd} 385.600n 0 395.500n 0 395.600n {vdd} 405.500n {vdd} 405.600n 0 415.500n 0 415.600n {vdd} 425.500n {vdd} 425.600n 0 435.500n 0 435.600n {vdd} 445.500n {vdd} 445.600n 0 455.500n 0 455.600n {vdd} 465.500n {vdd} 465.600n 0 475.500n 0 475.600n {vdd} 485.500n {vdd} 485.600n 0)
vdin13_s din13_s 0 pwl(0.000n 0 5.500n 0 5.600n {vdd} 15.500n {vdd} 15.600n 0 25.500n 0 25.600n {vdd} 35.500n {vdd} 35.600n 0 45.500n 0 45.600n {vdd} 55.500n {vdd} 55.600n 0 65.500n 0 65.600n {vdd} 75.500n {vdd} 75.600n 0 85.500n 0 85.600n {vdd} 95.500n {vdd} 95.600n 0 105.500n 0 105.600n {vdd} 115.500n {vdd} 115.600n 0 125.500n 0 125.600n {vdd} 135.500n {vdd} 135.600n 0 145.500n 0 145.600n {vdd} 155.500n {vdd} 155.600n 0 345.500n 0 345.600n {vdd} 355.500n {vdd} 355.600n 0 365.500n 0 365.600n {vdd} 375.500n {vdd} 375.600n 0 385.500n 0 385.600n {vdd} 395.500n {vdd} 395.600n 0 405.500n 0 405.600n {vdd} 415.500n {vdd} 415.600n 0 425.500n 0 425.600n {vdd} 435.500n {vdd} 435.600n 0 445.500n 0 445.600n {vdd} 455.500n {vdd} 455.600n 0 465.500n 0 465.600n {vdd} 475.500n {vdd} 475.600n 0 485.500n 0 485.600n {vdd} 495.500n {vdd} 495.600n 0)
vdin14_s din14_s 0 pwl(0.000n 0 15.500n 0 15.600n {vdd} 25.500n {vdd} 25.600n 0 35.500n 0 35.600n {vdd} 45.500n {vdd} 45.600n 0 55.500n 0 55.600n {vdd} 65.500n {vdd} 65.600n 0 75.500n 0 75.600n {vdd} 85.500n {vdd} 85.600n 0 95.500n 0 95.600n {vdd} 105.500n {vdd} 105.600n 0 115.500n 0 115.600n {vdd} 125.500n {vdd} 125.600n 0 135.500n 0 135.600n {vdd} 145.500n {vdd} 145.600n 0 155.500n 0 155.600n {vdd} 165.500n {vdd} 165.600n 0 335.500n 0 335.600n {vdd} 345.500n {vdd} 345.600n 0 355.500n 0 355.600n {vdd} 365.500n {vdd} 365.600n 0 375.500n 0 375.600n {vdd} 385.500n {vdd} 385.600n 0 395.500n 0 395.600n {vdd} 405.500n {vdd} 405.600n 0 415.500n 0 415.600n {vdd} 425.500n {vdd} 425.600n 0 435.500n 0 435.600n {vdd} 445.500n {vdd} 445.600n 0 455.500n 0 455.600n {vdd} 465.500n {vdd} 465.600n 0 475.500n 0 475.600n {vdd} 485.500n {vdd} 485.600n 0)
vdin15_s din15_s 0 pwl(0.000n 0 5.500n 0 5.600n {vdd} 15.500n {vdd} 15.600n 0 25.500n 0 25.600n {vdd} 35.500n {vdd} 35.600n 0 45.500n 0 45.600n {vdd} 55.500n {vdd} 55.600n 0 65.500n 0 65.600n {vdd} 75.500n {vdd} 75.600n 0 85.500n 0 85.600n {vdd} 95.500n {vdd} 95.600n 0 105.500n 0 105.600n {vdd} 115.500n {vdd} 115.600n 0 125.500n 0 125.600n {vdd} 135.500n {vdd} 135.600n 0 145.500n 0 145.600n {vdd} 155.500n {vdd} 155.600n 0 345.500n 0 345.600n {vdd} 355.500n {vdd} 355.600n 0 365.500n 0 365.600n {vdd} 375.500n {vdd} 375.600n 0 385.500n 0 385.600n {vdd} 395.500n {vdd} 395.600n 0 405.500n 0 405.600n {vdd} 415.500n {vdd} 415.600n 0 425.500n 0 425.600n {vdd} 435.500n {vdd} 435.600n 0 445.500n 0 445.600n {vdd} 455.500n {vdd} 455.600n 0 465.500n 0 465.600n {vdd} 475.500n {vdd} 475.600n 0 485.500n 0 485.600n {vdd} 495.500n {vdd} 495.600n 0)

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
* Checks: 126 bits of the critical row and column, reads and standby
* ------------------------------------------------------------------------------
.meas tran d18b15 find v(dout15) at=194.800n
.meas tran d19b15 find v(dout15) at=204.800n
.meas tran d20b15 find v(dout15) at=214.800n
.meas tran d21b15 find v(dout15) at=224.800n
.meas tran d22b15 find v(dout15) at=234.800n
.meas tran d23b15 find v(dout15) at=244.800n
.meas tran d24b15 find v(dout15) at=254.800n
.meas tran d25b15 find v(dout15) at=264.800n
.meas tran d26b15 find v(dout15) at=274.800n
.meas tran d27b15 find v(dout15) at=284.800n
.meas tran d28b15 find v(dout15) at=294.800n
.meas tran d29b15 find v(dout15) at=304.800n
.meas tran d30b15 find v(dout15) at=314.800n
.meas tran d31b15 find v(dout15) at=324.800n
.meas tran d32b15 find v(dout15) at=334.800n
.meas tran d33b0 find v(dout0) at=344.800n
.meas tran d33b1 find v(dout1) at=344.800n
.meas tran d33b2 find v(dout2) at=344.800n
.meas tran d33b3 find v(dout3) at=344.800n
.meas tran d33b4 find v(dout4) at=344.800n
.meas tran d33b5 find v(dout5) at=344.800n
.meas tran d33b6 find v(dout6) at=344.800n
.meas tran d33b7 find v(dout7) at=344.800n
.meas tran d33b8 find v(dout8) at=344.800n
.meas tran d33b9 find v(dout9) at=344.800n
.meas tran d33b10 find v(dout10) at=344.800n
.meas tran d33b11 find v(dout11) at=344.800n
.meas tran d33b12 find v(dout12) at=344.800n
.meas tran d33b13 find v(dout13) at=344.800n
.meas tran d33b14 find v(dout14) at=344.800n
.meas tran d33b15 find v(dout15) at=344.800n
.meas tran d51b15 find v(dout15) at=524.800n
.meas tran d52b15 find v(dout15) at=534.800n
.meas tran d53b15 find v(dout15) at=544.800n
.meas tran d54b15 find v(dout15) at=554.800n
.meas tran d55b15 find v(dout15) at=564.800n
.meas tran d56b15 find v(dout15) at=574.800n
.meas tran d57b15 find v(dout15) at=584.800n
.meas tran d58b15 find v(dout15) at=594.800n
.meas tran d59b15 find v(dout15) at=604.800n
.meas tran d60b15 find v(dout15) at=614.800n
.meas tran d61b15 find v(dout15) at=624.800n
.meas tran d62b15 find v(dout15) at=634.800n
.meas tran d63b15 find v(dout15) at=644.800n
.meas tran d64b15 find v(dout15) at=654.800n
.meas tran d65b15 find v(dout15) at=664.800n
.meas tran d66b0 find v(dout0) at=674.800n
.meas tran d66b1 find v(dout1) at=674.800n
.meas tran d66b2 find v(dout2) at=674.800n
.meas tran d66b3 find v(dout3) at=674.800n
.meas tran d66b4 find v(dout4) at=674.800n
.meas tran d66b5 find v(dout5) at=674.800n
.meas tran d66b6 find v(dout6) at=674.800n
.meas tran d66b7 find v(dout7) at=674.800n
.meas tran d66b8 find v(dout8) at=674.800n
.meas tran d66b9 find v(dout9) at=674.800n
.meas tran d66b10 find v(dout10) at=674.800n
.meas tran d66b11 find v(dout11) at=674.800n
.meas tran d66b12 find v(dout12) at=674.800n
.meas tran d66b13 find v(dout13) at=674.800n
.meas tran d66b14 find v(dout14) at=674.800n
.meas tran d66b15 find v(dout15) at=674.800n
.meas tran s17b0 find v(dout0) at=180.000n
.meas tran s17b1 find v(dout1) at=180.000n
.meas tran s17b2 find v(dout2) at=180.000n
.meas tran s17b3 find v(dout3) at=180.000n
.meas tran s17b4 find v(dout4) at=180.000n
.meas tran s17b5 find v(dout5) at=180.000n
.meas tran s17b6 find v(dout6) at=180.000n
.meas tran s17b7 find v(dout7) at=180.000n
.meas tran s17b8 find v(dout8) at=180.000n
.meas tran s17b9 find v(dout9) at=180.000n
.meas tran s17b10 find v(dout10) at=180.000n
.meas tran s17b11 find v(dout11) at=180.000n
.meas tran s17b12 find v(dout12) at=180.000n
.meas tran s17b13 find v(dout13) at=180.000n
.meas tran s17b14 find v(dout14) at=180.000n
.meas tran s17b15 find v(dout15) at=180.000n
.meas tran w17b0 find v(dout0) at=184.800n
.meas tran w17b1 find v(dout1) at=184.800n
.meas tran w17b2 find v(dout2) at=184.800n
.meas tran w17b3 find v(dout3) at=184.800n
.meas tran w17b4 find v(dout4) at=184.800n
.meas tran w17b5 find v(dout5) at=184.800n
.meas tran w17b6 find v(dout6) at=184.800n
.meas tran w17b7 find v(dout7) at=184.800n
.meas tran w17b8 find v(dout8) at=184.800n
.meas tran w17b9 find v(dout9) at=184.800n
.meas tran w17b10 find v(dout10) at=184.800n
.meas tran w17b11 find v(dout11) at=184.800n
.meas tran w17b12 find v(dout12) at=184.800n
.meas tran w17b13 find v(dout13) at=184.800n
.meas tran w17b14 find v(dout14) at=184.800n
.meas tran w17b15 find v(dout15) at=184.800n
.meas tran s50b0 find v(dout0) at=510.000n
.meas tran s50b1 find v(dout1) at=510.000n
.meas tran s50b2 find v(dout2) at=510.000n
.meas tran s50b3 find v(dout3) at=510.000n
.meas tran s50b4 find v(dout4) at=510.000n
.meas tran s50b5 find v(dout5) at=510.000n
.meas tran s50b6 find v(dout6) at=510.000n
.meas tran s50b7 find v(dout7) at=510.000n
.meas tran s50b8 find v(dout8) at=510.000n
.meas tran s50b9 find v(dout9) at=510.000n
.meas tran s50b10 find v(dout10) at=510.000n
.meas tran s50b11 find v(dout11) at=510.000n
.meas tran s50b12 find v(dout12) at=510.000n
.meas tran s50b13 find v(dout13) at=510.000n
.meas tran s50b14 find v(dout14) at=510.000n
.meas tran s50b15 find v(dout15) at=510.000n
.meas tran w50b0 find v(dout0) at=514.800n
.meas tran w50b1 find v(dout1) at=514.800n
.meas tran w50b2 find v(dout2) at=514.800n
.meas tran w50b3 find v(dout3) at=514.800n
.meas tran w50b4 find v(dout4) at=514.800n
.meas tran w50b5 find v(dout5) at=514.800n
.meas tran w50b6 find v(dout6) at=514.800n
.meas tran w50b7 find v(dout7) at=514.800n
.meas tran w50b8 find v(dout8) at=514.800n
.meas tran w50b9 find v(dout9) at=514.800n
.meas tran w50b10 find v(dout10) at=514.800n
.meas tran w50b11 find v(dout11) at=514.800n
.meas tran w50b12 find v(dout12) at=514.800n
.meas tran w50b13 find v(dout13) at=514.800n
.meas tran w50b14 find v(dout14) at=514.800n
.meas tran w50b15 find v(dout15) at=514.800n
.meas tran wrong0 param='(d18b15 < vdd/2 ? 1 : 0) + (d19b15 > vdd/2 ? 1 : 0) + (d20b15 < vdd/2 ? 1 : 0) + (d21b15 > vdd/2 ? 1 : 0) + (d22b15 < vdd/2 ? 1 : 0) + (d23b15 > vdd/2 ? 1 : 0) + (d24b15 < vdd/2 ? 1 : 0) + (d25b15 > vdd/2 ? 1 : 0) + (d26b15 < vdd/2 ? 1 : 0) + (d27b15 > vdd/2 ? 1 : 0) + (d28b15 < vdd/2 ? 1 : 0) + (d29b15 > vdd/2 ? 1 : 0) + (d30b15 < vdd/2 ? 1 : 0) + (d31b15 > vdd/2 ? 1 : 0) + (d32b15 < vdd/2 ? 1 : 0) + (d33b0 < vdd/2 ? 1 : 0)'
.meas tran wrong1 param='(d33b1 > vdd/2 ? 1 : 0) + (d33b2 < vdd/2 ? 1 : 0) + (d33b3 > vdd/2 ? 1 : 0) + (d33b4 < vdd/2 ? 1 : 0) + (d33b5 > vdd/2 ? 1 : 0) + (d33b6 < vdd/2 ? 1 : 0) + (d33b7 > vdd/2 ? 1 : 0) + (d33b8 < vdd/2 ? 1 : 0) + (d33b9 > vdd/2 ? 1 : 0) + (d33b10 < vdd/2 ? 1 : 0) + (d33b11 > vdd/2 ? 1 : 0) + (d33b12 < vdd/2 ? 1 : 0) + (d33b13 > vdd/2 ? 1 : 0) + (d33b14 < vdd/2 ? 1 : 0) + (d33b15 > vdd/2 ? 1 : 0) + (d51b15 > vdd/2 ? 1 : 0)'
.meas tran wrong2 param='(d52b15 < vdd/2 ? 1 : 0) + (d53b15 > vdd/2 ? 1 : 0) + (d54b15 < vdd/2 ? 1 : 0) + (d55b15 > vdd/2 ? 1 : 0) + (d56b15 < vdd/2 ? 1 : 0) + (d57b15 > vdd/2 ? 1 : 0) + (d58b15 < vdd/2 ? 1 : 0) + (d59b15 > vdd/2 ? 1 : 0) + (d60b15 < vdd/2 ? 1 : 0) + (d61b15 > vdd/2 ? 1 : 0) + (d62b15 < vdd/2 ? 1 : 0) + (d63b15 > vdd/2 ? 1 : 0) + (d64b15 < vdd/2 ? 1 : 0) + (d65b15 > vdd/2 ? 1 : 0) + (d66b0 > vdd/2 ? 1 : 0) + (d66b1 < vdd/2 ? 1 : 0)'
.meas tran wrong3 param='(d66b2 > vdd/2 ? 1 : 0) + (d66b3 < vdd/2 ? 1 : 0) + (d66b4 > vdd/2 ? 1 : 0) + (d66b5 < vdd/2 ? 1 : 0) + (d66b6 > vdd/2 ? 1 : 0) + (d66b7 < vdd/2 ? 1 : 0) + (d66b8 > vdd/2 ? 1 : 0) + (d66b9 < vdd/2 ? 1 : 0) + (d66b10 > vdd/2 ? 1 : 0) + (d66b11 < vdd/2 ? 1 : 0) + (d66b12 > vdd/2 ? 1 : 0) + (d66b13 < vdd/2 ? 1 : 0) + (d66b14 > vdd/2 ? 1 : 0) + (d66b15 < vdd/2 ? 1 : 0) + (s17b0 > vdd/2 ? 1 : 0) + (s17b1 > vdd/2 ? 1 : 0)'
.meas tran wrong4 param='(s17b2 > vdd/2 ? 1 : 0) + (s17b3 > vdd/2 ? 1 : 0) + (s17b4 > vdd/2 ? 1 : 0) + (s17b5 > vdd/2 ? 1 : 0) + (s17b6 > vdd/2 ? 1 : 0) + (s17b7 > vdd/2 ? 1 : 0) + (s17b8 > vdd/2 ? 1 : 0) + (s17b9 > vdd/2 ? 1 : 0) + (s17b10 > vdd/2 ? 1 : 0) + (s17b11 > vdd/2 ? 1 : 0) + (s17b12 > vdd/2 ? 1 : 0) + (s17b13 > vdd/2 ? 1 : 0) + (s17b14 > vdd/2 ? 1 : 0) + (s17b15 > vdd/2 ? 1 : 0) + (w17b0 > vdd/2 ? 1 : 0) + (w17b1 > vdd/2 ? 1 : 0)'
.meas tran wrong5 param='(w17b2 > vdd/2 ? 1 : 0) + (w17b3 > vdd/2 ? 1 : 0) + (w17b4 > vdd/2 ? 1 : 0) + (w17b5 > vdd/2 ? 1 : 0) + (w17b6 > vdd/2 ? 1 : 0) + (w17b7 > vdd/2 ? 1 : 0) + (w17b8 > vdd/2 ? 1 : 0) + (w17b9 > vdd/2 ? 1 : 0) + (w17b10 > vdd/2 ? 1 : 0) + (w17b11 > vdd/2 ? 1 : 0) + (w17b12 > vdd/2 ? 1 : 0) + (w17b13 > vdd/2 ? 1 : 0) + (w17b14 > vdd/2 ? 1 : 0) + (w17b15 > vdd/2 ? 1 : 0) + (s50b0 < vdd/2 ? 1 : 0) + (s50b1 > vdd/2 ? 1 : 0)'
.meas tran wrong6 param='(s50b2 < vdd/2 ? 1 : 0) + (s50b3 > vdd/2 ? 1 : 0) + (s50b4 < vdd/2 ? 1 : 0) + (s50b5 > vdd/2 ? 1 : 0) + (s50b6 < vdd/2 ? 1 : 0) + (s50b7 > vdd/2 ? 1 : 0) + (s50b8 < vdd/2 ? 1 : 0) + (s50b9 > vdd/2 ? 1 : 0) + (s50b10 < vdd/2 ? 1 : 0) + (s50b11 > vdd/2 ? 1 : 0) + (s50b12 < vdd/2 ? 1 : 0) + (s50b13 > vdd/2 ? 1 : 0) + (s50b14 < vdd/2 ? 1 : 0) + (s50b15 > vdd/2 ? 1 : 0) + (w50b0 < vdd/2 ? 1 : 0) + (w50b1 > vdd/2 ? 1 : 0)'
.meas tran wrong7 param='(w50b2 < vdd/2 ? 1 : 0) + (w50b3 > vdd/2 ? 1 : 0) + (w50b4 < vdd/2 ? 1 : 0) + (w50b5 > vdd/2 ? 1 : 0) + (w50b6 < vdd/2 ? 1 : 0) + (w50b7 > vdd/2 ? 1 : 0) + (w50b8 < vdd/2 ? 1 : 0) + (w50b9 > vdd/2 ? 1 : 0) + (w50b10 < vdd/2 ? 1 : 0) + (w50b11 > vdd/2 ? 1 : 0) + (w50b12 < vdd/2 ? 1 : 0) + (w50b13 > vdd/2 ? 1 : 0) + (w50b14 < vdd/2 ? 1 : 0) + (w50b15 > vdd/2 ? 1 : 0)'
.meas tran errors param='wrong0 + wrong1 + wrong2 + wrong3 + wrong4 + wrong5 + wrong6 + wrong7'
.meas tran checked param='126'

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
