kearam write rail wake bench: write 1 in the first cycle after a long standby
* ==============================================================================
* rail_wake.sp
* Boosted write in the first cycle after a standby
* ==============================================================================
* The critical array with its row decoder, write rail, replica column and
* column 15's headed periphery, on the standby control with the macro's
* header units (six on vddp, two on vddwl) and the standby clamps. The edge
* at 5 ns finds ce low and enters standby. ce rises 5 ns before the edge
* that ends it, and the controller's outputs write 1 into cell (15, 15),
* which starts at 0, from that edge, with the write enable held to the
* falling edge. The standby lasts 10 us, then 20 ns for comparison.

.param standby=10u
.param wake={5n + standby}
.param edge={wake + 5n}

.include ip/levels/kearam_array_critical.sp
.include ip/levels/kearam_row_decoder.sp
.include ip/levels/kearam_replica_headed.sp
.include ip/levels/kearam_column_headed.sp

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
vvdd    vdd    0 {vdd}
vvbench vbench 0 {vdd}
vvss    vss    0 0

* ------------------------------------------------------------------------------
* Standby control and headers
* ------------------------------------------------------------------------------
xsby  clk ce rst_n header_off iso iso_n vdd vss kearam_standby_control
xhp0  vddp  header_off vdd kearam_header
xhp1  vddp  header_off vdd kearam_header
xhp2  vddp  header_off vdd kearam_header
xhp3  vddp  header_off vdd kearam_header
xhp4  vddp  header_off vdd kearam_header
xhp5  vddp  header_off vdd kearam_header
xhwl0 vddwl header_off vdd kearam_header
xhwl1 vddwl header_off vdd kearam_header

* ------------------------------------------------------------------------------
* Critical array, decoder, write rail, replica column and column 15
* ------------------------------------------------------------------------------
xarr  rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+     wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+     vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd rbl
+     vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd wbl
+     vdd vss kearam_array_critical
xper  din_q wde pre_n sae rst_n iso rbl wbl ref dout vddp vdd vss kearam_column_headed
xdec  addr_q0 addr_q1 addr_q2 addr_q3 rd_en wr_en
+     rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+     wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+     rd_en_d wr_en_d vddwl vwr vddp vss kearam_row_decoder
xrail wr_en_d iso vwr vddwl vddp vss kearam_write_rail
xrep  rd_en_d pre_n ref rdone sae rwlr rwlt vddwl vddp vdd vss kearam_replica_headed
xblc  rd_en rwlt wr_en wr_en_d pre_n wde vddp vss kearam_bitline_control

cwd   dout vss 10f

* ------------------------------------------------------------------------------
* Clamps
* ------------------------------------------------------------------------------
xcr0  rwl0  iso vss kearam_clamp
xcr1  rwl1  iso vss kearam_clamp
xcr2  rwl2  iso vss kearam_clamp
xcr3  rwl3  iso vss kearam_clamp
xcr4  rwl4  iso vss kearam_clamp
xcr5  rwl5  iso vss kearam_clamp
xcr6  rwl6  iso vss kearam_clamp
xcr7  rwl7  iso vss kearam_clamp
xcr8  rwl8  iso vss kearam_clamp
xcr9  rwl9  iso vss kearam_clamp
xcr10 rwl10 iso vss kearam_clamp
xcr11 rwl11 iso vss kearam_clamp
xcr12 rwl12 iso vss kearam_clamp
xcr13 rwl13 iso vss kearam_clamp
xcr14 rwl14 iso vss kearam_clamp
xcr15 rwl15 iso vss kearam_clamp
xcw0  wwl0  iso vss kearam_clamp
xcw1  wwl1  iso vss kearam_clamp
xcw2  wwl2  iso vss kearam_clamp
xcw3  wwl3  iso vss kearam_clamp
xcw4  wwl4  iso vss kearam_clamp
xcw5  wwl5  iso vss kearam_clamp
xcw6  wwl6  iso vss kearam_clamp
xcw7  wwl7  iso vss kearam_clamp
xcw8  wwl8  iso vss kearam_clamp
xcw9  wwl9  iso vss kearam_clamp
xcw10 wwl10 iso vss kearam_clamp
xcw11 wwl11 iso vss kearam_clamp
xcw12 wwl12 iso vss kearam_clamp
xcw13 wwl13 iso vss kearam_clamp
xcw14 wwl14 iso vss kearam_clamp
xcw15 wwl15 iso vss kearam_clamp
xcrwl rwlr  iso vss kearam_clamp
xcpre pre_n iso vss kearam_clamp
xcwde wde   iso vss kearam_clamp

* ------------------------------------------------------------------------------
* Pins and controller outputs, through kit buffers
* ------------------------------------------------------------------------------
* The controller is cleared through the standby, so its outputs are 0
* until the edge that ends it.
vzero_s zero_s 0 0
vrst_s  rst_s  0 {vdd}
vclk_s  clk_s  0 pwl(0 0 4.95n 0 5.05n {vdd} 7.45n {vdd} 7.55n 0
+                    {edge-0.05n} 0 {edge+0.05n} {vdd} {edge+2.45n} {vdd} {edge+2.55n} 0)
vce_s   ce_s   0 pwl(0 {vdd} 2.95n {vdd} 3.05n 0 {wake-0.05n} 0 {wake+0.05n} {vdd})
vq_s    q_s    0 pwl(0 0 {edge+0.35n} 0 {edge+0.45n} {vdd})
vwr_s   wr_s   0 pwl(0 0 {edge+0.35n} 0 {edge+0.45n} {vdd} {edge+4.95n} {vdd} {edge+5.05n} 0)
xbclk   clk     clk_s  vbench vss sg13g2_buf_2
xbrst   rst_n   rst_s  vbench vss sg13g2_buf_2
xbce    ce      ce_s   vbench vss sg13g2_buf_2
xba0    addr_q0 q_s    vbench vss sg13g2_buf_2
xba1    addr_q1 q_s    vbench vss sg13g2_buf_2
xba2    addr_q2 q_s    vbench vss sg13g2_buf_2
xba3    addr_q3 q_s    vbench vss sg13g2_buf_2
xbrd    rd_en   zero_s vbench vss sg13g2_buf_2
xbwr    wr_en   wr_s   vbench vss sg13g2_buf_2
xbdin   din_q   q_s    vbench vss sg13g2_buf_2

* ------------------------------------------------------------------------------
* Cell 15 starts at 0
* ------------------------------------------------------------------------------
.ic v(xarr.xr15c15.q)=0 v(xarr.xr15c15.a)=0 v(xarr.xr15c15.b)=0 v(xarr.xr15c15.qb1)={vdd} v(xarr.xr15c15.qb2)={vdd}

.save v(vdd) v(ce) v(iso) v(vddp) v(vddwl) v(vwr) v(wwl15) v(xrail.vclamp)
+     v(xarr.xr15c15.q) v(xarr.xr15c15.b)

* ------------------------------------------------------------------------------
* The long standby, then a short one
* ------------------------------------------------------------------------------
* Steps grow to at most 20 ns through the quiet standby; the sources'
* corners restart them small at the wake and the write.
.control
let failed = 0
foreach length 10u 20n
  alterparam standby=$length
  reset
  let wake_s = 5e-9 + $length
  let edge_s = wake_s + 5e-9
  let stop_s = edge_s + 6e-9
  tran 0.1n $&stop_s 0 20n
  meas tran supply     find v(vdd) at=1n
  meas tran clamp_on   find v(xrail.vclamp) at=4.9n
  meas tran clamp_wake find v(xrail.vclamp) at=$&edge_s
  meas tran wl_low     find v(vddwl) at=$&wake_s
  let ready = edge_s - 0.1e-9
  meas tran wl_edge    find v(vddwl) at=$&ready
  meas tran iso_down   when v(iso)=$&supply/2 fall=1 from=$&wake_s
  let from = edge_s
  let wwl_up = edge_s
  let q_up = 0
  meas tran wwl_up     when v(wwl15)=$&supply/2 rise=1 from=$&from
  let high = 0.9*supply
  meas tran q_up       when v(xarr.xr15c15.q)=$&high rise=1 from=$&from
  let last = stop_s - 0.1e-9
  meas tran q_end      find v(xarr.xr15c15.q) at=$&last
  meas tran wwl_peak   max v(wwl15) from=$&from to=$&stop_s
  meas tran rail_peak  max v(vwr) from=$&from to=$&stop_s
  * a write that never completes leaves write_one_ns negative
  let iso_ns = 1e9*(iso_down - wake_s)
  let write_one_ns = 1e9*(q_up - wwl_up)
  let written = q_end gt high
  let failed = failed + (written eq 0)
  echo "standby = $length"
  print clamp_on clamp_wake wl_low wl_edge iso_ns wwl_peak rail_peak write_one_ns written
end
print failed
.endc
.end
