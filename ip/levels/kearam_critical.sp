* ==============================================================================
* kearam_critical.sp
* The macro with hold loads off the critical row and column
* ==============================================================================
* Written by scripts/gen_levels.py; edit the script, not this file.
* Plain capacitors named cw* are wire estimates at 0.2 fF/um, to be replaced
* by the drawn core's extraction.

.subckt kearam_critical clk rst_n ce we addr0 addr1 addr2 addr3 din0 din1 din2 din3 din4 din5 din6
+ din7 din8 din9 din10 din11 din12 din13 din14 din15 dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7
+ dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 vdda vddc vdd vss

* ------------------------------------------------------------------------------
* Controller
* ------------------------------------------------------------------------------
xctrl clk rst_n ce we addr0 addr1 addr2 addr3 din0 din1 din2 din3 din4 din5 din6 din7 din8 din9
+ din10 din11 din12 din13 din14 din15 rdone addr_q0 addr_q1 addr_q2 addr_q3 din_q0 din_q1 din_q2
+ din_q3 din_q4 din_q5 din_q6 din_q7 din_q8 din_q9 din_q10 din_q11 din_q12 din_q13 din_q14 din_q15
+ rd_en wr_en ce_q vddc vss kearam_ctrl

* ------------------------------------------------------------------------------
* Wordline supplies
* ------------------------------------------------------------------------------
xhdr   ce ce_q rd_en wr_en vddwl vdd vss kearam_wl_header
xrail  wr_en_d vwr vddwl vdd vss kearam_write_rail

* ------------------------------------------------------------------------------
* Row decoder
* ------------------------------------------------------------------------------
xdec addr_q0 addr_q1 addr_q2 addr_q3 rd_en wr_en rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9
+ rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11
+ wwl12 wwl13 wwl14 wwl15 rd_en_d wr_en_d vddwl vwr vdd vss kearam_row_decoder

* ------------------------------------------------------------------------------
* Replica column and bitline control
* ------------------------------------------------------------------------------
xrep   rd_en_d pre_n ref rdone sae rwlr vddwl vdd vss kearam_replica_column
xblc   rd_en rwlr wr_en wr_en_d pre_n wde vdd vss kearam_bitline_control

* ------------------------------------------------------------------------------
* Columns
* ------------------------------------------------------------------------------
xcol0   din_q0 wde pre_n sae rst_n rbl0 wbl0 ref dout0 vdd vss kearam_column_periphery
xcol1   din_q1 wde pre_n sae rst_n rbl1 wbl1 ref dout1 vdd vss kearam_column_periphery
xcol2   din_q2 wde pre_n sae rst_n rbl2 wbl2 ref dout2 vdd vss kearam_column_periphery
xcol3   din_q3 wde pre_n sae rst_n rbl3 wbl3 ref dout3 vdd vss kearam_column_periphery
xcol4   din_q4 wde pre_n sae rst_n rbl4 wbl4 ref dout4 vdd vss kearam_column_periphery
xcol5   din_q5 wde pre_n sae rst_n rbl5 wbl5 ref dout5 vdd vss kearam_column_periphery
xcol6   din_q6 wde pre_n sae rst_n rbl6 wbl6 ref dout6 vdd vss kearam_column_periphery
xcol7   din_q7 wde pre_n sae rst_n rbl7 wbl7 ref dout7 vdd vss kearam_column_periphery
xcol8   din_q8 wde pre_n sae rst_n rbl8 wbl8 ref dout8 vdd vss kearam_column_periphery
xcol9   din_q9 wde pre_n sae rst_n rbl9 wbl9 ref dout9 vdd vss kearam_column_periphery
xcol10  din_q10 wde pre_n sae rst_n rbl10 wbl10 ref dout10 vdd vss kearam_column_periphery
xcol11  din_q11 wde pre_n sae rst_n rbl11 wbl11 ref dout11 vdd vss kearam_column_periphery
xcol12  din_q12 wde pre_n sae rst_n rbl12 wbl12 ref dout12 vdd vss kearam_column_periphery
xcol13  din_q13 wde pre_n sae rst_n rbl13 wbl13 ref dout13 vdd vss kearam_column_periphery
xcol14  din_q14 wde pre_n sae rst_n rbl14 wbl14 ref dout14 vdd vss kearam_column_periphery
xcol15  din_q15 wde pre_n sae rst_n rbl15 wbl15 ref dout15 vdd vss kearam_column_periphery

* ------------------------------------------------------------------------------
* Wire estimates
* ------------------------------------------------------------------------------
cwsae          sae        vss  20.4f
cwpren         pre_n      vss  20.4f
cwwde          wde        vss  20.4f
cwref          ref        vss  20.4f
cwdin0         din_q0     vss  10.2f
cwdin1         din_q1     vss  10.2f
cwdin2         din_q2     vss  10.2f
cwdin3         din_q3     vss  10.2f
cwdin4         din_q4     vss  10.2f
cwdin5         din_q5     vss  10.2f
cwdin6         din_q6     vss  10.2f
cwdin7         din_q7     vss  10.2f
cwdin8         din_q8     vss  10.2f
cwdin9         din_q9     vss  10.2f
cwdin10        din_q10    vss  10.2f
cwdin11        din_q11    vss  10.2f
cwdin12        din_q12    vss  10.2f
cwdin13        din_q13    vss  10.2f
cwdin14        din_q14    vss  10.2f
cwdin15        din_q15    vss  10.2f

* ------------------------------------------------------------------------------
* Array
* ------------------------------------------------------------------------------
xarr rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 wwl0 wwl1
+ wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rbl0 rbl1 rbl2 rbl3
+ rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 rbl15 wbl0 wbl1 wbl2 wbl3 wbl4 wbl5
+ wbl6 wbl7 wbl8 wbl9 wbl10 wbl11 wbl12 wbl13 wbl14 wbl15 vdda vss kearam_array_critical

.ends kearam_critical
