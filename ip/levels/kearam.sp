* ==============================================================================
* kearam.sp
* The kearam macro
* ==============================================================================
* Written by scripts/gen_levels.py; edit the script, not this file.
* Plain capacitors named cw* are wire estimates at 0.2 fF/um. The drawn
* core (kearam_core) carries its extracted wires and no estimate.

.subckt kearam clk rst_n ce we addr0 addr1 addr2 addr3 din0 din1 din2 din3 din4 din5 din6 din7 din8
+ din9 din10 din11 din12 din13 din14 din15 dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8
+ dout9 dout10 dout11 dout12 dout13 dout14 dout15 vdda vddc vdd vss

* ------------------------------------------------------------------------------
* Standby control and headers
* ------------------------------------------------------------------------------
xsby   clk ce rst_n header_off iso iso_n vdd vss kearam_standby_control
xhp0    vddp   header_off vdd kearam_header
xhp1    vddp   header_off vdd kearam_header
xhp2    vddp   header_off vdd kearam_header
xhp3    vddp   header_off vdd kearam_header
xhp4    vddp   header_off vdd kearam_header
xhp5    vddp   header_off vdd kearam_header
xhwl0   vddwl  header_off vdd kearam_header
xhwl1   vddwl  header_off vdd kearam_header
xhch0   vddch  header_off vddc kearam_header
xhch1   vddch  header_off vddc kearam_header
xhch2   vddch  header_off vddc kearam_header

* ------------------------------------------------------------------------------
* Controller
* ------------------------------------------------------------------------------
xctrl clk rst_n iso_n ce we addr0 addr1 addr2 addr3 din0 din1 din2 din3 din4 din5 din6 din7 din8
+ din9 din10 din11 din12 din13 din14 din15 rdone addr_q0 addr_q1 addr_q2 addr_q3 din_q0 din_q1
+ din_q2 din_q3 din_q4 din_q5 din_q6 din_q7 din_q8 din_q9 din_q10 din_q11 din_q12 din_q13 din_q14
+ din_q15 rd_en wr_en vddch vss kearam_ctrl

* ------------------------------------------------------------------------------
* Write rail
* ------------------------------------------------------------------------------
xrail  wr_en_d iso vwr vddwl vddp vss kearam_write_rail

* ------------------------------------------------------------------------------
* Row decoder
* ------------------------------------------------------------------------------
xdec addr_q0 addr_q1 addr_q2 addr_q3 rd_en wr_en rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9
+ rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11
+ wwl12 wwl13 wwl14 wwl15 rd_en_d wr_en_d vddwl vwr vddp vss kearam_row_decoder

* ------------------------------------------------------------------------------
* Replica drive and bitline control
* ------------------------------------------------------------------------------
xrepd  rd_en_d rblt rdone sae rwlr rwlt vddwl vddp vss kearam_replica_drive
xblc   rd_en rwlt wr_en wr_en_d pre_n wde vddp vss kearam_bitline_control

* ------------------------------------------------------------------------------
* Standby clamps
* ------------------------------------------------------------------------------
xcr0    rwl0      iso vss kearam_clamp
xcw0    wwl0      iso vss kearam_clamp
xcr1    rwl1      iso vss kearam_clamp
xcw1    wwl1      iso vss kearam_clamp
xcr2    rwl2      iso vss kearam_clamp
xcw2    wwl2      iso vss kearam_clamp
xcr3    rwl3      iso vss kearam_clamp
xcw3    wwl3      iso vss kearam_clamp
xcr4    rwl4      iso vss kearam_clamp
xcw4    wwl4      iso vss kearam_clamp
xcr5    rwl5      iso vss kearam_clamp
xcw5    wwl5      iso vss kearam_clamp
xcr6    rwl6      iso vss kearam_clamp
xcw6    wwl6      iso vss kearam_clamp
xcr7    rwl7      iso vss kearam_clamp
xcw7    wwl7      iso vss kearam_clamp
xcr8    rwl8      iso vss kearam_clamp
xcw8    wwl8      iso vss kearam_clamp
xcr9    rwl9      iso vss kearam_clamp
xcw9    wwl9      iso vss kearam_clamp
xcr10   rwl10     iso vss kearam_clamp
xcw10   wwl10     iso vss kearam_clamp
xcr11   rwl11     iso vss kearam_clamp
xcw11   wwl11     iso vss kearam_clamp
xcr12   rwl12     iso vss kearam_clamp
xcw12   wwl12     iso vss kearam_clamp
xcr13   rwl13     iso vss kearam_clamp
xcw13   wwl13     iso vss kearam_clamp
xcr14   rwl14     iso vss kearam_clamp
xcw14   wwl14     iso vss kearam_clamp
xcr15   rwl15     iso vss kearam_clamp
xcw15   wwl15     iso vss kearam_clamp
xcrwlr  rwlr      iso vss kearam_clamp
xcpren  pre_n     iso vss kearam_clamp
xcwde   wde       iso vss kearam_clamp

* ------------------------------------------------------------------------------
* Columns 0 to 14
* ------------------------------------------------------------------------------
xcol0   din_q0 wde pre_n sae rst_n iso rbl0 wbl0 ref dout0 vddp vdd vss kearam_column_headed
xcol1   din_q1 wde pre_n sae rst_n iso rbl1 wbl1 ref dout1 vddp vdd vss kearam_column_headed
xcol2   din_q2 wde pre_n sae rst_n iso rbl2 wbl2 ref dout2 vddp vdd vss kearam_column_headed
xcol3   din_q3 wde pre_n sae rst_n iso rbl3 wbl3 ref dout3 vddp vdd vss kearam_column_headed
xcol4   din_q4 wde pre_n sae rst_n iso rbl4 wbl4 ref dout4 vddp vdd vss kearam_column_headed
xcol5   din_q5 wde pre_n sae rst_n iso rbl5 wbl5 ref dout5 vddp vdd vss kearam_column_headed
xcol6   din_q6 wde pre_n sae rst_n iso rbl6 wbl6 ref dout6 vddp vdd vss kearam_column_headed
xcol7   din_q7 wde pre_n sae rst_n iso rbl7 wbl7 ref dout7 vddp vdd vss kearam_column_headed
xcol8   din_q8 wde pre_n sae rst_n iso rbl8 wbl8 ref dout8 vddp vdd vss kearam_column_headed
xcol9   din_q9 wde pre_n sae rst_n iso rbl9 wbl9 ref dout9 vddp vdd vss kearam_column_headed
xcol10  din_q10 wde pre_n sae rst_n iso rbl10 wbl10 ref dout10 vddp vdd vss kearam_column_headed
xcol11  din_q11 wde pre_n sae rst_n iso rbl11 wbl11 ref dout11 vddp vdd vss kearam_column_headed
xcol12  din_q12 wde pre_n sae rst_n iso rbl12 wbl12 ref dout12 vddp vdd vss kearam_column_headed
xcol13  din_q13 wde pre_n sae rst_n iso rbl13 wbl13 ref dout13 vddp vdd vss kearam_column_headed
xcol14  din_q14 wde pre_n sae rst_n iso rbl14 wbl14 ref dout14 vddp vdd vss kearam_column_headed

* ------------------------------------------------------------------------------
* Drawn core: column 15, its periphery and the replica column
* ------------------------------------------------------------------------------
xcore rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 wwl0
+ wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 din_q15 wde pre_n
+ sae out1_n15 out0_n15 rbl15 wbl15 rwlr rblt ref vdda vdd vddp vss kearam_core
xlat15  out1_n15 out0_n15 rst_n iso dout15 vdd vss kearam_out_latch

* ------------------------------------------------------------------------------
* Wire estimates
* ------------------------------------------------------------------------------
cwsae          sae        vss  20.4f
cwpren         pre_n      vss  20.4f
cwwde          wde        vss  20.4f
cwref          ref        vss  20.4f
cwiso          iso        vss  30.0f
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
+ rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 wbl0 wbl1 wbl2 wbl3 wbl4 wbl5 wbl6
+ wbl7 wbl8 wbl9 wbl10 wbl11 wbl12 wbl13 wbl14 vdda vss kearam_array_outer

.ends kearam
