* ==============================================================================
* kearam_row_decoder.sp
* Row decoder and wordline drivers
* ==============================================================================
* Written by scripts/gen_levels.py; edit the script, not this file.
* Plain capacitors named cw* are wire estimates at 0.2 fF/um. The drawn
* core (kearam_core) carries its extracted wires and no estimate.

.subckt kearam_row_decoder addr_q0 addr_q1 addr_q2 addr_q3 rd_en wr_en rwl0 rwl1 rwl2 rwl3 rwl4 rwl5
+ rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7
+ wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rd_en_d wr_en_d vddwl vwr vdd vss

* ------------------------------------------------------------------------------
* Predecoders
* ------------------------------------------------------------------------------
xplow   addr_q0 addr_q1 pl0 pl1 pl2 pl3 vdd vss kearam_predecoder
xphigh  addr_q2 addr_q3 ph0 ph1 ph2 ph3 vdd vss kearam_predecoder

* ------------------------------------------------------------------------------
* Enables
* ------------------------------------------------------------------------------
xrden   rd_en rd_en_d vdd vss kearam_enable_delay
xwren   wr_en wr_en_d vdd vss kearam_enable_delay

* ------------------------------------------------------------------------------
* Row 0
* ------------------------------------------------------------------------------
xrn0    pl0 ph0 rd_en_d rsel0 vdd vss kearam_row_nand3
xri0    rsel0 rwl0 vddwl vss kearam_wl_inverter
xwn0    pl0 ph0 wr_en_d wsel0 vwr vss kearam_row_nand3
xwi0    wsel0 wwl0 vwr vss kearam_wl_inverter

* ------------------------------------------------------------------------------
* Row 1
* ------------------------------------------------------------------------------
xrn1    pl1 ph0 rd_en_d rsel1 vdd vss kearam_row_nand3
xri1    rsel1 rwl1 vddwl vss kearam_wl_inverter
xwn1    pl1 ph0 wr_en_d wsel1 vwr vss kearam_row_nand3
xwi1    wsel1 wwl1 vwr vss kearam_wl_inverter

* ------------------------------------------------------------------------------
* Row 2
* ------------------------------------------------------------------------------
xrn2    pl2 ph0 rd_en_d rsel2 vdd vss kearam_row_nand3
xri2    rsel2 rwl2 vddwl vss kearam_wl_inverter
xwn2    pl2 ph0 wr_en_d wsel2 vwr vss kearam_row_nand3
xwi2    wsel2 wwl2 vwr vss kearam_wl_inverter

* ------------------------------------------------------------------------------
* Row 3
* ------------------------------------------------------------------------------
xrn3    pl3 ph0 rd_en_d rsel3 vdd vss kearam_row_nand3
xri3    rsel3 rwl3 vddwl vss kearam_wl_inverter
xwn3    pl3 ph0 wr_en_d wsel3 vwr vss kearam_row_nand3
xwi3    wsel3 wwl3 vwr vss kearam_wl_inverter

* ------------------------------------------------------------------------------
* Row 4
* ------------------------------------------------------------------------------
xrn4    pl0 ph1 rd_en_d rsel4 vdd vss kearam_row_nand3
xri4    rsel4 rwl4 vddwl vss kearam_wl_inverter
xwn4    pl0 ph1 wr_en_d wsel4 vwr vss kearam_row_nand3
xwi4    wsel4 wwl4 vwr vss kearam_wl_inverter

* ------------------------------------------------------------------------------
* Row 5
* ------------------------------------------------------------------------------
xrn5    pl1 ph1 rd_en_d rsel5 vdd vss kearam_row_nand3
xri5    rsel5 rwl5 vddwl vss kearam_wl_inverter
xwn5    pl1 ph1 wr_en_d wsel5 vwr vss kearam_row_nand3
xwi5    wsel5 wwl5 vwr vss kearam_wl_inverter

* ------------------------------------------------------------------------------
* Row 6
* ------------------------------------------------------------------------------
xrn6    pl2 ph1 rd_en_d rsel6 vdd vss kearam_row_nand3
xri6    rsel6 rwl6 vddwl vss kearam_wl_inverter
xwn6    pl2 ph1 wr_en_d wsel6 vwr vss kearam_row_nand3
xwi6    wsel6 wwl6 vwr vss kearam_wl_inverter

* ------------------------------------------------------------------------------
* Row 7
* ------------------------------------------------------------------------------
xrn7    pl3 ph1 rd_en_d rsel7 vdd vss kearam_row_nand3
xri7    rsel7 rwl7 vddwl vss kearam_wl_inverter
xwn7    pl3 ph1 wr_en_d wsel7 vwr vss kearam_row_nand3
xwi7    wsel7 wwl7 vwr vss kearam_wl_inverter

* ------------------------------------------------------------------------------
* Row 8
* ------------------------------------------------------------------------------
xrn8    pl0 ph2 rd_en_d rsel8 vdd vss kearam_row_nand3
xri8    rsel8 rwl8 vddwl vss kearam_wl_inverter
xwn8    pl0 ph2 wr_en_d wsel8 vwr vss kearam_row_nand3
xwi8    wsel8 wwl8 vwr vss kearam_wl_inverter

* ------------------------------------------------------------------------------
* Row 9
* ------------------------------------------------------------------------------
xrn9    pl1 ph2 rd_en_d rsel9 vdd vss kearam_row_nand3
xri9    rsel9 rwl9 vddwl vss kearam_wl_inverter
xwn9    pl1 ph2 wr_en_d wsel9 vwr vss kearam_row_nand3
xwi9    wsel9 wwl9 vwr vss kearam_wl_inverter

* ------------------------------------------------------------------------------
* Row 10
* ------------------------------------------------------------------------------
xrn10   pl2 ph2 rd_en_d rsel10 vdd vss kearam_row_nand3
xri10   rsel10 rwl10 vddwl vss kearam_wl_inverter
xwn10   pl2 ph2 wr_en_d wsel10 vwr vss kearam_row_nand3
xwi10   wsel10 wwl10 vwr vss kearam_wl_inverter

* ------------------------------------------------------------------------------
* Row 11
* ------------------------------------------------------------------------------
xrn11   pl3 ph2 rd_en_d rsel11 vdd vss kearam_row_nand3
xri11   rsel11 rwl11 vddwl vss kearam_wl_inverter
xwn11   pl3 ph2 wr_en_d wsel11 vwr vss kearam_row_nand3
xwi11   wsel11 wwl11 vwr vss kearam_wl_inverter

* ------------------------------------------------------------------------------
* Row 12
* ------------------------------------------------------------------------------
xrn12   pl0 ph3 rd_en_d rsel12 vdd vss kearam_row_nand3
xri12   rsel12 rwl12 vddwl vss kearam_wl_inverter
xwn12   pl0 ph3 wr_en_d wsel12 vwr vss kearam_row_nand3
xwi12   wsel12 wwl12 vwr vss kearam_wl_inverter

* ------------------------------------------------------------------------------
* Row 13
* ------------------------------------------------------------------------------
xrn13   pl1 ph3 rd_en_d rsel13 vdd vss kearam_row_nand3
xri13   rsel13 rwl13 vddwl vss kearam_wl_inverter
xwn13   pl1 ph3 wr_en_d wsel13 vwr vss kearam_row_nand3
xwi13   wsel13 wwl13 vwr vss kearam_wl_inverter

* ------------------------------------------------------------------------------
* Row 14
* ------------------------------------------------------------------------------
xrn14   pl2 ph3 rd_en_d rsel14 vdd vss kearam_row_nand3
xri14   rsel14 rwl14 vddwl vss kearam_wl_inverter
xwn14   pl2 ph3 wr_en_d wsel14 vwr vss kearam_row_nand3
xwi14   wsel14 wwl14 vwr vss kearam_wl_inverter

* ------------------------------------------------------------------------------
* Row 15
* ------------------------------------------------------------------------------
xrn15   pl3 ph3 rd_en_d rsel15 vdd vss kearam_row_nand3
xri15   rsel15 rwl15 vddwl vss kearam_wl_inverter
xwn15   pl3 ph3 wr_en_d wsel15 vwr vss kearam_row_nand3
xwi15   wsel15 wwl15 vwr vss kearam_wl_inverter

* ------------------------------------------------------------------------------
* Wire estimates
* ------------------------------------------------------------------------------
cwpl0          pl0        vss  9.6f
cwph0          ph0        vss  9.6f
cwpl1          pl1        vss  9.6f
cwph1          ph1        vss  9.6f
cwpl2          pl2        vss  9.6f
cwph2          ph2        vss  9.6f
cwpl3          pl3        vss  9.6f
cwph3          ph3        vss  9.6f
cwrden         rd_en_d    vss  9.6f
cwwren         wr_en_d    vss  9.6f

.ends kearam_row_decoder
