kearam core bench: write and read every cell of the drawn data column
* ==============================================================================
* core.sp
* Write and read back through the extracted core at 100 MHz
* ==============================================================================

.include ip/levels/kearam_row_decoder.sp
.include ip/kearam_predecoder.sp
.include ip/kearam_enable_delay.sp
.include ip/kearam_row_nand3.sp
.include ip/kearam_wl_inverter.sp
.include ip/kearam_wl_header.sp
.include ip/kearam_write_rail.sp
.include ip/kearam_replica_timing.sp
.include ip/kearam_sense_amp.sp
.include ip/kearam_out_latch.sp

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
vvdd    vdd    0 {vdd}
vvdda   vdda   0 {vdd}
vvddp   vddp   0 {vdd}
vvbench vbench 0 {vdd}
vvss    vss    0 0

* ------------------------------------------------------------------------------
* Core
* ------------------------------------------------------------------------------
xcore rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+     wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+     din wde pre_n sae out1_n out0_n rbl wbl rwlr rblt ref vdda vdd vddp vss kearam_core

* ------------------------------------------------------------------------------
* Wordlines: the macro's decoder, header, write rail and replica row driver
* ------------------------------------------------------------------------------
xdec  addr_q0 addr_q1 addr_q2 addr_q3 rd_en wr_en
+     rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+     wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+     rd_en_d wr_en_d vddwl vwr vdd vss kearam_row_decoder
xhdr  ce ce ce ce vddwl vdd vss kearam_wl_header
xrail wr_en_d vss vwr vddwl vdd vss kearam_write_rail
xrn   vdd sae_n rd_en_d rsel vdd vss kearam_row_nand3
xri   rsel rwlr vddwl vss kearam_wl_inverter

* The other 15 columns' access gates on every wordline, with the level
* netlists' wire estimate.
xlr0  vdd rwl0 vdd vss sg13_lv_nmos w=2.25u l=1.50u as=0.765p ad=0.765p ps=4.14u pd=4.14u
xlw0  vdd wwl0 vdd vss sg13_lv_nmos w=30.0u l=0.13u as=10.20p ad=10.20p ps=60.68u pd=60.68u
xlr1  vdd rwl1 vdd vss sg13_lv_nmos w=2.25u l=1.50u as=0.765p ad=0.765p ps=4.14u pd=4.14u
xlw1  vdd wwl1 vdd vss sg13_lv_nmos w=30.0u l=0.13u as=10.20p ad=10.20p ps=60.68u pd=60.68u
xlr2  vdd rwl2 vdd vss sg13_lv_nmos w=2.25u l=1.50u as=0.765p ad=0.765p ps=4.14u pd=4.14u
xlw2  vdd wwl2 vdd vss sg13_lv_nmos w=30.0u l=0.13u as=10.20p ad=10.20p ps=60.68u pd=60.68u
xlr3  vdd rwl3 vdd vss sg13_lv_nmos w=2.25u l=1.50u as=0.765p ad=0.765p ps=4.14u pd=4.14u
xlw3  vdd wwl3 vdd vss sg13_lv_nmos w=30.0u l=0.13u as=10.20p ad=10.20p ps=60.68u pd=60.68u
xlr4  vdd rwl4 vdd vss sg13_lv_nmos w=2.25u l=1.50u as=0.765p ad=0.765p ps=4.14u pd=4.14u
xlw4  vdd wwl4 vdd vss sg13_lv_nmos w=30.0u l=0.13u as=10.20p ad=10.20p ps=60.68u pd=60.68u
xlr5  vdd rwl5 vdd vss sg13_lv_nmos w=2.25u l=1.50u as=0.765p ad=0.765p ps=4.14u pd=4.14u
xlw5  vdd wwl5 vdd vss sg13_lv_nmos w=30.0u l=0.13u as=10.20p ad=10.20p ps=60.68u pd=60.68u
xlr6  vdd rwl6 vdd vss sg13_lv_nmos w=2.25u l=1.50u as=0.765p ad=0.765p ps=4.14u pd=4.14u
xlw6  vdd wwl6 vdd vss sg13_lv_nmos w=30.0u l=0.13u as=10.20p ad=10.20p ps=60.68u pd=60.68u
xlr7  vdd rwl7 vdd vss sg13_lv_nmos w=2.25u l=1.50u as=0.765p ad=0.765p ps=4.14u pd=4.14u
xlw7  vdd wwl7 vdd vss sg13_lv_nmos w=30.0u l=0.13u as=10.20p ad=10.20p ps=60.68u pd=60.68u
xlr8  vdd rwl8 vdd vss sg13_lv_nmos w=2.25u l=1.50u as=0.765p ad=0.765p ps=4.14u pd=4.14u
xlw8  vdd wwl8 vdd vss sg13_lv_nmos w=30.0u l=0.13u as=10.20p ad=10.20p ps=60.68u pd=60.68u
xlr9  vdd rwl9 vdd vss sg13_lv_nmos w=2.25u l=1.50u as=0.765p ad=0.765p ps=4.14u pd=4.14u
xlw9  vdd wwl9 vdd vss sg13_lv_nmos w=30.0u l=0.13u as=10.20p ad=10.20p ps=60.68u pd=60.68u
xlr10 vdd rwl10 vdd vss sg13_lv_nmos w=2.25u l=1.50u as=0.765p ad=0.765p ps=4.14u pd=4.14u
xlw10 vdd wwl10 vdd vss sg13_lv_nmos w=30.0u l=0.13u as=10.20p ad=10.20p ps=60.68u pd=60.68u
xlr11 vdd rwl11 vdd vss sg13_lv_nmos w=2.25u l=1.50u as=0.765p ad=0.765p ps=4.14u pd=4.14u
xlw11 vdd wwl11 vdd vss sg13_lv_nmos w=30.0u l=0.13u as=10.20p ad=10.20p ps=60.68u pd=60.68u
xlr12 vdd rwl12 vdd vss sg13_lv_nmos w=2.25u l=1.50u as=0.765p ad=0.765p ps=4.14u pd=4.14u
xlw12 vdd wwl12 vdd vss sg13_lv_nmos w=30.0u l=0.13u as=10.20p ad=10.20p ps=60.68u pd=60.68u
xlr13 vdd rwl13 vdd vss sg13_lv_nmos w=2.25u l=1.50u as=0.765p ad=0.765p ps=4.14u pd=4.14u
xlw13 vdd wwl13 vdd vss sg13_lv_nmos w=30.0u l=0.13u as=10.20p ad=10.20p ps=60.68u pd=60.68u
xlr14 vdd rwl14 vdd vss sg13_lv_nmos w=2.25u l=1.50u as=0.765p ad=0.765p ps=4.14u pd=4.14u
xlw14 vdd wwl14 vdd vss sg13_lv_nmos w=30.0u l=0.13u as=10.20p ad=10.20p ps=60.68u pd=60.68u
xlr15 vdd rwl15 vdd vss sg13_lv_nmos w=2.25u l=1.50u as=0.765p ad=0.765p ps=4.14u pd=4.14u
xlw15 vdd wwl15 vdd vss sg13_lv_nmos w=30.0u l=0.13u as=10.20p ad=10.20p ps=60.68u pd=60.68u
cwrwl0  rwl0 vss 19.2f
cwrwl1  rwl1 vss 19.2f
cwrwl2  rwl2 vss 19.2f
cwrwl3  rwl3 vss 19.2f
cwrwl4  rwl4 vss 19.2f
cwrwl5  rwl5 vss 19.2f
cwrwl6  rwl6 vss 19.2f
cwrwl7  rwl7 vss 19.2f
cwrwl8  rwl8 vss 19.2f
cwrwl9  rwl9 vss 19.2f
cwrwl10 rwl10 vss 19.2f
cwrwl11 rwl11 vss 19.2f
cwrwl12 rwl12 vss 19.2f
cwrwl13 rwl13 vss 19.2f
cwrwl14 rwl14 vss 19.2f
cwrwl15 rwl15 vss 19.2f
cwwwl0  wwl0 vss 19.2f
cwwwl1  wwl1 vss 19.2f
cwwwl2  wwl2 vss 19.2f
cwwwl3  wwl3 vss 19.2f
cwwwl4  wwl4 vss 19.2f
cwwwl5  wwl5 vss 19.2f
cwwwl6  wwl6 vss 19.2f
cwwwl7  wwl7 vss 19.2f
cwwwl8  wwl8 vss 19.2f
cwwwl9  wwl9 vss 19.2f
cwwwl10 wwl10 vss 19.2f
cwwwl11 wwl11 vss 19.2f
cwwwl12 wwl12 vss 19.2f
cwwwl13 wwl13 vss 19.2f
cwwwl14 wwl14 vss 19.2f
cwwwl15 wwl15 vss 19.2f

* ------------------------------------------------------------------------------
* Sense timing from the replica: its inverter on rblt drives sae; next stages
* 15 amplifiers on ref and the output latch
* ------------------------------------------------------------------------------
xrt   rblt rdone sae sae_n vdd vss kearam_replica_timing
xref1  sae vddp ref ref_out1_1 ref_out0_1 vddp vss kearam_sense_amp
xref2  sae vddp ref ref_out1_2 ref_out0_2 vddp vss kearam_sense_amp
xref3  sae vddp ref ref_out1_3 ref_out0_3 vddp vss kearam_sense_amp
xref4  sae vddp ref ref_out1_4 ref_out0_4 vddp vss kearam_sense_amp
xref5  sae vddp ref ref_out1_5 ref_out0_5 vddp vss kearam_sense_amp
xref6  sae vddp ref ref_out1_6 ref_out0_6 vddp vss kearam_sense_amp
xref7  sae vddp ref ref_out1_7 ref_out0_7 vddp vss kearam_sense_amp
xref8  sae vddp ref ref_out1_8 ref_out0_8 vddp vss kearam_sense_amp
xref9  sae vddp ref ref_out1_9 ref_out0_9 vddp vss kearam_sense_amp
xref10 sae vddp ref ref_out1_10 ref_out0_10 vddp vss kearam_sense_amp
xref11 sae vddp ref ref_out1_11 ref_out0_11 vddp vss kearam_sense_amp
xref12 sae vddp ref ref_out1_12 ref_out0_12 vddp vss kearam_sense_amp
xref13 sae vddp ref ref_out1_13 ref_out0_13 vddp vss kearam_sense_amp
xref14 sae vddp ref ref_out1_14 ref_out0_14 vddp vss kearam_sense_amp
xref15 sae vddp ref ref_out1_15 ref_out0_15 vddp vss kearam_sense_amp
xlat  out1_n out0_n rst_n vss dout vdd vss kearam_out_latch   $ never isolated here
xld   ldq ldqn vss dout rst_n vbench vss sg13g2_dfrbp_1
cwd   dout vss 10f

* ------------------------------------------------------------------------------
* Controls through kit buffers
* ------------------------------------------------------------------------------
* Cycles of 10 ns from 5 ns: writes of rows 0 to 15 with din = row parity,
* reads of rows 0 to 15, then the same with din inverted. A write holds
* wr_en for 4.5 ns. A read holds rd_en for 3 ns and fires sae 2.5 ns after
* it, late enough for the slow and cold read, then restores the bitlines
* from 4.5 ns.
vce_s    ce_s    0 {vdd}
vrst_s   rst_s   0 pwl(0 0 2n 0 2.1n {vdd})
vaddr0_s addr0_s 0 pwl(0.0n 0 15.0n 0 15.1n {vdd} 25.0n {vdd} 25.1n 0 35.0n 0 35.1n {vdd} 45.0n {vdd} 45.1n 0 55.0n 0 55.1n {vdd} 65.0n {vdd} 65.1n 0 75.0n 0 75.1n {vdd} 85.0n {vdd} 85.1n 0 95.0n 0 95.1n {vdd} 105.0n {vdd} 105.1n 0 115.0n 0 115.1n {vdd} 125.0n {vdd} 125.1n 0 135.0n 0 135.1n {vdd} 145.0n {vdd} 145.1n 0 155.0n 0 155.1n {vdd} 165.0n {vdd} 165.1n 0 175.0n 0 175.1n {vdd} 185.0n {vdd} 185.1n 0 195.0n 0 195.1n {vdd} 205.0n {vdd} 205.1n 0 215.0n 0 215.1n {vdd} 225.0n {vdd} 225.1n 0 235.0n 0 235.1n {vdd} 245.0n {vdd} 245.1n 0 255.0n 0 255.1n {vdd} 265.0n {vdd} 265.1n 0 275.0n 0 275.1n {vdd} 285.0n {vdd} 285.1n 0 295.0n 0 295.1n {vdd} 305.0n {vdd} 305.1n 0 315.0n 0 315.1n {vdd} 325.0n {vdd} 325.1n 0 335.0n 0 335.1n {vdd} 345.0n {vdd} 345.1n 0 355.0n 0 355.1n {vdd} 365.0n {vdd} 365.1n 0 375.0n 0 375.1n {vdd} 385.0n {vdd} 385.1n 0 395.0n 0 395.1n {vdd} 405.0n {vdd} 405.1n 0 415.0n 0 415.1n {vdd} 425.0n {vdd} 425.1n 0 435.0n 0 435.1n {vdd} 445.0n {vdd} 445.1n 0 455.0n 0 455.1n {vdd} 465.0n {vdd} 465.1n 0 475.0n 0 475.1n {vdd} 485.0n {vdd} 485.1n 0 495.0n 0 495.1n {vdd} 505.0n {vdd} 505.1n 0 515.0n 0 515.1n {vdd} 525.0n {vdd} 525.1n 0 535.0n 0 535.1n {vdd} 545.0n {vdd} 545.1n 0 555.0n 0 555.1n {vdd} 565.0n {vdd} 565.1n 0 575.0n 0 575.1n {vdd} 585.0n {vdd} 585.1n 0 595.0n 0 595.1n {vdd} 605.0n {vdd} 605.1n 0 615.0n 0 615.1n {vdd} 625.0n {vdd} 625.1n 0 635.0n 0 635.1n {vdd})
vaddr1_s addr1_s 0 pwl(0.0n 0 25.0n 0 25.1n {vdd} 45.0n {vdd} 45.1n 0 65.0n 0 65.1n {vdd} 85.0n {vdd} 85.1n 0 105.0n 0 105.1n {vdd} 125.0n {vdd} 125.1n 0 145.0n 0 145.1n {vdd} 165.0n {vdd} 165.1n 0 185.0n 0 185.1n {vdd} 205.0n {vdd} 205.1n 0 225.0n 0 225.1n {vdd} 245.0n {vdd} 245.1n 0 265.0n 0 265.1n {vdd} 285.0n {vdd} 285.1n 0 305.0n 0 305.1n {vdd} 325.0n {vdd} 325.1n 0 345.0n 0 345.1n {vdd} 365.0n {vdd} 365.1n 0 385.0n 0 385.1n {vdd} 405.0n {vdd} 405.1n 0 425.0n 0 425.1n {vdd} 445.0n {vdd} 445.1n 0 465.0n 0 465.1n {vdd} 485.0n {vdd} 485.1n 0 505.0n 0 505.1n {vdd} 525.0n {vdd} 525.1n 0 545.0n 0 545.1n {vdd} 565.0n {vdd} 565.1n 0 585.0n 0 585.1n {vdd} 605.0n {vdd} 605.1n 0 625.0n 0 625.1n {vdd})
vaddr2_s addr2_s 0 pwl(0.0n 0 45.0n 0 45.1n {vdd} 85.0n {vdd} 85.1n 0 125.0n 0 125.1n {vdd} 165.0n {vdd} 165.1n 0 205.0n 0 205.1n {vdd} 245.0n {vdd} 245.1n 0 285.0n 0 285.1n {vdd} 325.0n {vdd} 325.1n 0 365.0n 0 365.1n {vdd} 405.0n {vdd} 405.1n 0 445.0n 0 445.1n {vdd} 485.0n {vdd} 485.1n 0 525.0n 0 525.1n {vdd} 565.0n {vdd} 565.1n 0 605.0n 0 605.1n {vdd})
vaddr3_s addr3_s 0 pwl(0.0n 0 85.0n 0 85.1n {vdd} 165.0n {vdd} 165.1n 0 245.0n 0 245.1n {vdd} 325.0n {vdd} 325.1n 0 405.0n 0 405.1n {vdd} 485.0n {vdd} 485.1n 0 565.0n 0 565.1n {vdd})
vdin_s   din_s   0 pwl(0.0n 0 15.0n 0 15.1n {vdd} 25.0n {vdd} 25.1n 0 35.0n 0 35.1n {vdd} 45.0n {vdd} 45.1n 0 55.0n 0 55.1n {vdd} 65.0n {vdd} 65.1n 0 75.0n 0 75.1n {vdd} 85.0n {vdd} 85.1n 0 95.0n 0 95.1n {vdd} 105.0n {vdd} 105.1n 0 115.0n 0 115.1n {vdd} 125.0n {vdd} 125.1n 0 135.0n 0 135.1n {vdd} 145.0n {vdd} 145.1n 0 155.0n 0 155.1n {vdd} 335.0n {vdd} 335.1n 0 345.0n 0 345.1n {vdd} 355.0n {vdd} 355.1n 0 365.0n 0 365.1n {vdd} 375.0n {vdd} 375.1n 0 385.0n 0 385.1n {vdd} 395.0n {vdd} 395.1n 0 405.0n 0 405.1n {vdd} 415.0n {vdd} 415.1n 0 425.0n 0 425.1n {vdd} 435.0n {vdd} 435.1n 0 445.0n 0 445.1n {vdd} 455.0n {vdd} 455.1n 0 465.0n 0 465.1n {vdd} 475.0n {vdd} 475.1n 0)
vwde_s   wde_s   0 pwl(0.0n 0 5.3n 0 5.4n {vdd} 10.5n {vdd} 10.6n 0 15.3n 0 15.4n {vdd} 20.5n {vdd} 20.6n 0 25.3n 0 25.4n {vdd} 30.5n {vdd} 30.6n 0 35.3n 0 35.4n {vdd} 40.5n {vdd} 40.6n 0 45.3n 0 45.4n {vdd} 50.5n {vdd} 50.6n 0 55.3n 0 55.4n {vdd} 60.5n {vdd} 60.6n 0 65.3n 0 65.4n {vdd} 70.5n {vdd} 70.6n 0 75.3n 0 75.4n {vdd} 80.5n {vdd} 80.6n 0 85.3n 0 85.4n {vdd} 90.5n {vdd} 90.6n 0 95.3n 0 95.4n {vdd} 100.5n {vdd} 100.6n 0 105.3n 0 105.4n {vdd} 110.5n {vdd} 110.6n 0 115.3n 0 115.4n {vdd} 120.5n {vdd} 120.6n 0 125.3n 0 125.4n {vdd} 130.5n {vdd} 130.6n 0 135.3n 0 135.4n {vdd} 140.5n {vdd} 140.6n 0 145.3n 0 145.4n {vdd} 150.5n {vdd} 150.6n 0 155.3n 0 155.4n {vdd} 160.5n {vdd} 160.6n 0 325.3n 0 325.4n {vdd} 330.5n {vdd} 330.6n 0 335.3n 0 335.4n {vdd} 340.5n {vdd} 340.6n 0 345.3n 0 345.4n {vdd} 350.5n {vdd} 350.6n 0 355.3n 0 355.4n {vdd} 360.5n {vdd} 360.6n 0 365.3n 0 365.4n {vdd} 370.5n {vdd} 370.6n 0 375.3n 0 375.4n {vdd} 380.5n {vdd} 380.6n 0 385.3n 0 385.4n {vdd} 390.5n {vdd} 390.6n 0 395.3n 0 395.4n {vdd} 400.5n {vdd} 400.6n 0 405.3n 0 405.4n {vdd} 410.5n {vdd} 410.6n 0 415.3n 0 415.4n {vdd} 420.5n {vdd} 420.6n 0 425.3n 0 425.4n {vdd} 430.5n {vdd} 430.6n 0 435.3n 0 435.4n {vdd} 440.5n {vdd} 440.6n 0 445.3n 0 445.4n {vdd} 450.5n {vdd} 450.6n 0 455.3n 0 455.4n {vdd} 460.5n {vdd} 460.6n 0 465.3n 0 465.4n {vdd} 470.5n {vdd} 470.6n 0 475.3n 0 475.4n {vdd} 480.5n {vdd} 480.6n 0)
vwr_s    wr_s    0 pwl(0.0n 0 5.5n 0 5.6n {vdd} 10.0n {vdd} 10.1n 0 15.5n 0 15.6n {vdd} 20.0n {vdd} 20.1n 0 25.5n 0 25.6n {vdd} 30.0n {vdd} 30.1n 0 35.5n 0 35.6n {vdd} 40.0n {vdd} 40.1n 0 45.5n 0 45.6n {vdd} 50.0n {vdd} 50.1n 0 55.5n 0 55.6n {vdd} 60.0n {vdd} 60.1n 0 65.5n 0 65.6n {vdd} 70.0n {vdd} 70.1n 0 75.5n 0 75.6n {vdd} 80.0n {vdd} 80.1n 0 85.5n 0 85.6n {vdd} 90.0n {vdd} 90.1n 0 95.5n 0 95.6n {vdd} 100.0n {vdd} 100.1n 0 105.5n 0 105.6n {vdd} 110.0n {vdd} 110.1n 0 115.5n 0 115.6n {vdd} 120.0n {vdd} 120.1n 0 125.5n 0 125.6n {vdd} 130.0n {vdd} 130.1n 0 135.5n 0 135.6n {vdd} 140.0n {vdd} 140.1n 0 145.5n 0 145.6n {vdd} 150.0n {vdd} 150.1n 0 155.5n 0 155.6n {vdd} 160.0n {vdd} 160.1n 0 325.5n 0 325.6n {vdd} 330.0n {vdd} 330.1n 0 335.5n 0 335.6n {vdd} 340.0n {vdd} 340.1n 0 345.5n 0 345.6n {vdd} 350.0n {vdd} 350.1n 0 355.5n 0 355.6n {vdd} 360.0n {vdd} 360.1n 0 365.5n 0 365.6n {vdd} 370.0n {vdd} 370.1n 0 375.5n 0 375.6n {vdd} 380.0n {vdd} 380.1n 0 385.5n 0 385.6n {vdd} 390.0n {vdd} 390.1n 0 395.5n 0 395.6n {vdd} 400.0n {vdd} 400.1n 0 405.5n 0 405.6n {vdd} 410.0n {vdd} 410.1n 0 415.5n 0 415.6n {vdd} 420.0n {vdd} 420.1n 0 425.5n 0 425.6n {vdd} 430.0n {vdd} 430.1n 0 435.5n 0 435.6n {vdd} 440.0n {vdd} 440.1n 0 445.5n 0 445.6n {vdd} 450.0n {vdd} 450.1n 0 455.5n 0 455.6n {vdd} 460.0n {vdd} 460.1n 0 465.5n 0 465.6n {vdd} 470.0n {vdd} 470.1n 0 475.5n 0 475.6n {vdd} 480.0n {vdd} 480.1n 0)
vrd_s    rd_s    0 pwl(0.0n 0 165.5n 0 165.6n {vdd} 168.5n {vdd} 168.6n 0 175.5n 0 175.6n {vdd} 178.5n {vdd} 178.6n 0 185.5n 0 185.6n {vdd} 188.5n {vdd} 188.6n 0 195.5n 0 195.6n {vdd} 198.5n {vdd} 198.6n 0 205.5n 0 205.6n {vdd} 208.5n {vdd} 208.6n 0 215.5n 0 215.6n {vdd} 218.5n {vdd} 218.6n 0 225.5n 0 225.6n {vdd} 228.5n {vdd} 228.6n 0 235.5n 0 235.6n {vdd} 238.5n {vdd} 238.6n 0 245.5n 0 245.6n {vdd} 248.5n {vdd} 248.6n 0 255.5n 0 255.6n {vdd} 258.5n {vdd} 258.6n 0 265.5n 0 265.6n {vdd} 268.5n {vdd} 268.6n 0 275.5n 0 275.6n {vdd} 278.5n {vdd} 278.6n 0 285.5n 0 285.6n {vdd} 288.5n {vdd} 288.6n 0 295.5n 0 295.6n {vdd} 298.5n {vdd} 298.6n 0 305.5n 0 305.6n {vdd} 308.5n {vdd} 308.6n 0 315.5n 0 315.6n {vdd} 318.5n {vdd} 318.6n 0 485.5n 0 485.6n {vdd} 488.5n {vdd} 488.6n 0 495.5n 0 495.6n {vdd} 498.5n {vdd} 498.6n 0 505.5n 0 505.6n {vdd} 508.5n {vdd} 508.6n 0 515.5n 0 515.6n {vdd} 518.5n {vdd} 518.6n 0 525.5n 0 525.6n {vdd} 528.5n {vdd} 528.6n 0 535.5n 0 535.6n {vdd} 538.5n {vdd} 538.6n 0 545.5n 0 545.6n {vdd} 548.5n {vdd} 548.6n 0 555.5n 0 555.6n {vdd} 558.5n {vdd} 558.6n 0 565.5n 0 565.6n {vdd} 568.5n {vdd} 568.6n 0 575.5n 0 575.6n {vdd} 578.5n {vdd} 578.6n 0 585.5n 0 585.6n {vdd} 588.5n {vdd} 588.6n 0 595.5n 0 595.6n {vdd} 598.5n {vdd} 598.6n 0 605.5n 0 605.6n {vdd} 608.5n {vdd} 608.6n 0 615.5n 0 615.6n {vdd} 618.5n {vdd} 618.6n 0 625.5n 0 625.6n {vdd} 628.5n {vdd} 628.6n 0 635.5n 0 635.6n {vdd} 638.5n {vdd} 638.6n 0)
vpre_s   pre_s   0 pwl(0.0n 0 165.3n 0 165.4n {vdd} 169.5n {vdd} 169.6n 0 175.3n 0 175.4n {vdd} 179.5n {vdd} 179.6n 0 185.3n 0 185.4n {vdd} 189.5n {vdd} 189.6n 0 195.3n 0 195.4n {vdd} 199.5n {vdd} 199.6n 0 205.3n 0 205.4n {vdd} 209.5n {vdd} 209.6n 0 215.3n 0 215.4n {vdd} 219.5n {vdd} 219.6n 0 225.3n 0 225.4n {vdd} 229.5n {vdd} 229.6n 0 235.3n 0 235.4n {vdd} 239.5n {vdd} 239.6n 0 245.3n 0 245.4n {vdd} 249.5n {vdd} 249.6n 0 255.3n 0 255.4n {vdd} 259.5n {vdd} 259.6n 0 265.3n 0 265.4n {vdd} 269.5n {vdd} 269.6n 0 275.3n 0 275.4n {vdd} 279.5n {vdd} 279.6n 0 285.3n 0 285.4n {vdd} 289.5n {vdd} 289.6n 0 295.3n 0 295.4n {vdd} 299.5n {vdd} 299.6n 0 305.3n 0 305.4n {vdd} 309.5n {vdd} 309.6n 0 315.3n 0 315.4n {vdd} 319.5n {vdd} 319.6n 0 485.3n 0 485.4n {vdd} 489.5n {vdd} 489.6n 0 495.3n 0 495.4n {vdd} 499.5n {vdd} 499.6n 0 505.3n 0 505.4n {vdd} 509.5n {vdd} 509.6n 0 515.3n 0 515.4n {vdd} 519.5n {vdd} 519.6n 0 525.3n 0 525.4n {vdd} 529.5n {vdd} 529.6n 0 535.3n 0 535.4n {vdd} 539.5n {vdd} 539.6n 0 545.3n 0 545.4n {vdd} 549.5n {vdd} 549.6n 0 555.3n 0 555.4n {vdd} 559.5n {vdd} 559.6n 0 565.3n 0 565.4n {vdd} 569.5n {vdd} 569.6n 0 575.3n 0 575.4n {vdd} 579.5n {vdd} 579.6n 0 585.3n 0 585.4n {vdd} 589.5n {vdd} 589.6n 0 595.3n 0 595.4n {vdd} 599.5n {vdd} 599.6n 0 605.3n 0 605.4n {vdd} 609.5n {vdd} 609.6n 0 615.3n 0 615.4n {vdd} 619.5n {vdd} 619.6n 0 625.3n 0 625.4n {vdd} 629.5n {vdd} 629.6n 0 635.3n 0 635.4n {vdd} 639.5n {vdd} 639.6n 0)

xbce     ce      ce_s     vbench vss sg13g2_buf_2
xbrst    rst_n   rst_s    vbench vss sg13g2_buf_2
xba0     addr_q0 addr0_s  vbench vss sg13g2_buf_2
xba1     addr_q1 addr1_s  vbench vss sg13g2_buf_2
xba2     addr_q2 addr2_s  vbench vss sg13g2_buf_2
xba3     addr_q3 addr3_s  vbench vss sg13g2_buf_2
xbdin    din     din_s    vbench vss sg13g2_buf_2
xbwde    wde     wde_s    vbench vss sg13g2_buf_4
xbwr     wr_en   wr_s     vbench vss sg13g2_buf_2
xbrd     rd_en   rd_s     vbench vss sg13g2_buf_2
xbpre    pre_n   pre_s    vbench vss sg13g2_buf_8

* ------------------------------------------------------------------------------
* Every data cell starts at 0
* ------------------------------------------------------------------------------
.ic v(xcore.xr0_q)=0 v(xcore.xr0_a)=0 v(xcore.xr0_b)=0 v(xcore.xr0_qb1)={vdd} v(xcore.xr0_qb2)={vdd}
.ic v(xcore.xr1_q)=0 v(xcore.xr1_a)=0 v(xcore.xr1_b)=0 v(xcore.xr1_qb1)={vdd} v(xcore.xr1_qb2)={vdd}
.ic v(xcore.xr2_q)=0 v(xcore.xr2_a)=0 v(xcore.xr2_b)=0 v(xcore.xr2_qb1)={vdd} v(xcore.xr2_qb2)={vdd}
.ic v(xcore.xr3_q)=0 v(xcore.xr3_a)=0 v(xcore.xr3_b)=0 v(xcore.xr3_qb1)={vdd} v(xcore.xr3_qb2)={vdd}
.ic v(xcore.xr4_q)=0 v(xcore.xr4_a)=0 v(xcore.xr4_b)=0 v(xcore.xr4_qb1)={vdd} v(xcore.xr4_qb2)={vdd}
.ic v(xcore.xr5_q)=0 v(xcore.xr5_a)=0 v(xcore.xr5_b)=0 v(xcore.xr5_qb1)={vdd} v(xcore.xr5_qb2)={vdd}
.ic v(xcore.xr6_q)=0 v(xcore.xr6_a)=0 v(xcore.xr6_b)=0 v(xcore.xr6_qb1)={vdd} v(xcore.xr6_qb2)={vdd}
.ic v(xcore.xr7_q)=0 v(xcore.xr7_a)=0 v(xcore.xr7_b)=0 v(xcore.xr7_qb1)={vdd} v(xcore.xr7_qb2)={vdd}
.ic v(xcore.xr8_q)=0 v(xcore.xr8_a)=0 v(xcore.xr8_b)=0 v(xcore.xr8_qb1)={vdd} v(xcore.xr8_qb2)={vdd}
.ic v(xcore.xr9_q)=0 v(xcore.xr9_a)=0 v(xcore.xr9_b)=0 v(xcore.xr9_qb1)={vdd} v(xcore.xr9_qb2)={vdd}
.ic v(xcore.xr10_q)=0 v(xcore.xr10_a)=0 v(xcore.xr10_b)=0 v(xcore.xr10_qb1)={vdd} v(xcore.xr10_qb2)={vdd}
.ic v(xcore.xr11_q)=0 v(xcore.xr11_a)=0 v(xcore.xr11_b)=0 v(xcore.xr11_qb1)={vdd} v(xcore.xr11_qb2)={vdd}
.ic v(xcore.xr12_q)=0 v(xcore.xr12_a)=0 v(xcore.xr12_b)=0 v(xcore.xr12_qb1)={vdd} v(xcore.xr12_qb2)={vdd}
.ic v(xcore.xr13_q)=0 v(xcore.xr13_a)=0 v(xcore.xr13_b)=0 v(xcore.xr13_qb1)={vdd} v(xcore.xr13_qb2)={vdd}
.ic v(xcore.xr14_q)=0 v(xcore.xr14_a)=0 v(xcore.xr14_b)=0 v(xcore.xr14_qb1)={vdd} v(xcore.xr14_qb2)={vdd}
.ic v(xcore.xr15_q)=0 v(xcore.xr15_a)=0 v(xcore.xr15_b)=0 v(xcore.xr15_qb1)={vdd} v(xcore.xr15_qb2)={vdd}

.save v(vdd) v(dout) v(rbl) v(ref) v(rblt) v(wbl) v(sae) v(pre_n) v(rwl15) v(wwl15) v(rwl0) v(wwl0)
+     v(out1_n) v(out0_n) v(rwlr) v(xcore.xr15_q) v(xcore.xr0_q)

* ------------------------------------------------------------------------------
* Reads against the written pattern
* ------------------------------------------------------------------------------
.control
* Trapezoidal steps of up to 0.5 ns: a 0.05 ns print step also capped the
* steps, which nearly doubled their count for the same reads
option method=trap
tran 0.5n 645n
meas tran supply find v(vdd) at=1n
let errors = 0
meas tran dout0 find v(dout) at=174.5n
meas tran dout1 find v(dout) at=184.5n
meas tran dout2 find v(dout) at=194.5n
meas tran dout3 find v(dout) at=204.5n
meas tran dout4 find v(dout) at=214.5n
meas tran dout5 find v(dout) at=224.5n
meas tran dout6 find v(dout) at=234.5n
meas tran dout7 find v(dout) at=244.5n
meas tran dout8 find v(dout) at=254.5n
meas tran dout9 find v(dout) at=264.5n
meas tran dout10 find v(dout) at=274.5n
meas tran dout11 find v(dout) at=284.5n
meas tran dout12 find v(dout) at=294.5n
meas tran dout13 find v(dout) at=304.5n
meas tran dout14 find v(dout) at=314.5n
meas tran dout15 find v(dout) at=324.5n
meas tran dout16 find v(dout) at=494.5n
meas tran dout17 find v(dout) at=504.5n
meas tran dout18 find v(dout) at=514.5n
meas tran dout19 find v(dout) at=524.5n
meas tran dout20 find v(dout) at=534.5n
meas tran dout21 find v(dout) at=544.5n
meas tran dout22 find v(dout) at=554.5n
meas tran dout23 find v(dout) at=564.5n
meas tran dout24 find v(dout) at=574.5n
meas tran dout25 find v(dout) at=584.5n
meas tran dout26 find v(dout) at=594.5n
meas tran dout27 find v(dout) at=604.5n
meas tran dout28 find v(dout) at=614.5n
meas tran dout29 find v(dout) at=624.5n
meas tran dout30 find v(dout) at=634.5n
meas tran dout31 find v(dout) at=644.5n
if abs(dout0 - 0*supply) > supply/2
  let errors = errors + 1
  echo read 0 row 0: expected 0, dout $&dout0
end
if abs(dout1 - 1*supply) > supply/2
  let errors = errors + 1
  echo read 1 row 1: expected 1, dout $&dout1
end
if abs(dout2 - 0*supply) > supply/2
  let errors = errors + 1
  echo read 2 row 2: expected 0, dout $&dout2
end
if abs(dout3 - 1*supply) > supply/2
  let errors = errors + 1
  echo read 3 row 3: expected 1, dout $&dout3
end
if abs(dout4 - 0*supply) > supply/2
  let errors = errors + 1
  echo read 4 row 4: expected 0, dout $&dout4
end
if abs(dout5 - 1*supply) > supply/2
  let errors = errors + 1
  echo read 5 row 5: expected 1, dout $&dout5
end
if abs(dout6 - 0*supply) > supply/2
  let errors = errors + 1
  echo read 6 row 6: expected 0, dout $&dout6
end
if abs(dout7 - 1*supply) > supply/2
  let errors = errors + 1
  echo read 7 row 7: expected 1, dout $&dout7
end
if abs(dout8 - 0*supply) > supply/2
  let errors = errors + 1
  echo read 8 row 8: expected 0, dout $&dout8
end
if abs(dout9 - 1*supply) > supply/2
  let errors = errors + 1
  echo read 9 row 9: expected 1, dout $&dout9
end
if abs(dout10 - 0*supply) > supply/2
  let errors = errors + 1
  echo read 10 row 10: expected 0, dout $&dout10
end
if abs(dout11 - 1*supply) > supply/2
  let errors = errors + 1
  echo read 11 row 11: expected 1, dout $&dout11
end
if abs(dout12 - 0*supply) > supply/2
  let errors = errors + 1
  echo read 12 row 12: expected 0, dout $&dout12
end
if abs(dout13 - 1*supply) > supply/2
  let errors = errors + 1
  echo read 13 row 13: expected 1, dout $&dout13
end
if abs(dout14 - 0*supply) > supply/2
  let errors = errors + 1
  echo read 14 row 14: expected 0, dout $&dout14
end
if abs(dout15 - 1*supply) > supply/2
  let errors = errors + 1
  echo read 15 row 15: expected 1, dout $&dout15
end
if abs(dout16 - 1*supply) > supply/2
  let errors = errors + 1
  echo read 16 row 0: expected 1, dout $&dout16
end
if abs(dout17 - 0*supply) > supply/2
  let errors = errors + 1
  echo read 17 row 1: expected 0, dout $&dout17
end
if abs(dout18 - 1*supply) > supply/2
  let errors = errors + 1
  echo read 18 row 2: expected 1, dout $&dout18
end
if abs(dout19 - 0*supply) > supply/2
  let errors = errors + 1
  echo read 19 row 3: expected 0, dout $&dout19
end
if abs(dout20 - 1*supply) > supply/2
  let errors = errors + 1
  echo read 20 row 4: expected 1, dout $&dout20
end
if abs(dout21 - 0*supply) > supply/2
  let errors = errors + 1
  echo read 21 row 5: expected 0, dout $&dout21
end
if abs(dout22 - 1*supply) > supply/2
  let errors = errors + 1
  echo read 22 row 6: expected 1, dout $&dout22
end
if abs(dout23 - 0*supply) > supply/2
  let errors = errors + 1
  echo read 23 row 7: expected 0, dout $&dout23
end
if abs(dout24 - 1*supply) > supply/2
  let errors = errors + 1
  echo read 24 row 8: expected 1, dout $&dout24
end
if abs(dout25 - 0*supply) > supply/2
  let errors = errors + 1
  echo read 25 row 9: expected 0, dout $&dout25
end
if abs(dout26 - 1*supply) > supply/2
  let errors = errors + 1
  echo read 26 row 10: expected 1, dout $&dout26
end
if abs(dout27 - 0*supply) > supply/2
  let errors = errors + 1
  echo read 27 row 11: expected 0, dout $&dout27
end
if abs(dout28 - 1*supply) > supply/2
  let errors = errors + 1
  echo read 28 row 12: expected 1, dout $&dout28
end
if abs(dout29 - 0*supply) > supply/2
  let errors = errors + 1
  echo read 29 row 13: expected 0, dout $&dout29
end
if abs(dout30 - 1*supply) > supply/2
  let errors = errors + 1
  echo read 30 row 14: expected 1, dout $&dout30
end
if abs(dout31 - 0*supply) > supply/2
  let errors = errors + 1
  echo read 31 row 15: expected 0, dout $&dout31
end
print errors
.endc
.end
