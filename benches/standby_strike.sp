kearam standby strike bench: 200 fC on the write bitline from settled standby
* ==============================================================================
* standby_strike.sp
* Write bitline strike in standby, then wake
* ==============================================================================
* The critical column's 16 cells with its periphery, the replica column, the
* row decoder, the standby control with one header unit on each headed rail,
* and the clamps. The controller's outputs come through kit buffers at 0, as
* a cleared controller gives them. The deck starts in standby: the standby
* flop is set at the operating point, and the headed rails start at 0 V,
* within 21 mV of where they settle at ff_hot. Every cell holds the state,
* with a and b at their leakage levels. wbl is struck low at 2 ns, ce rises
* at 6 ns, and the deck counts the cells whose q has changed at 5.9 ns and
* at 11.8 ns.

.param state=1
.param charge=2e-13
.param rise=10p fall=200p
.param peak={charge/(fall-rise)}

.include ip/levels/kearam_column.sp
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
xhp   vddp header_off vdd kearam_header
xhw   vddwl header_off vdd kearam_header

* ------------------------------------------------------------------------------
* Critical column, periphery, decoder and replica column
* ------------------------------------------------------------------------------
xcol  rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+     wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+     rbl wbl vdd vss kearam_column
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
* Pins and cleared controller outputs, through kit buffers
* ------------------------------------------------------------------------------
vzero_s zero_s 0 0
vrst_s  rst_s  0 {vdd}
vce_s   ce_s   0 pwl(0 0 5.95n 0 6.05n {vdd})
xbclk   clk     zero_s vbench vss sg13g2_buf_2
xbrst   rst_n   rst_s  vbench vss sg13g2_buf_2
xbce    ce      ce_s   vbench vss sg13g2_buf_2
xba0    addr_q0 zero_s vbench vss sg13g2_buf_2
xba1    addr_q1 zero_s vbench vss sg13g2_buf_2
xba2    addr_q2 zero_s vbench vss sg13g2_buf_2
xba3    addr_q3 zero_s vbench vss sg13g2_buf_2
xbrd    rd_en   zero_s vbench vss sg13g2_buf_2
xbwr    wr_en   zero_s vbench vss sg13g2_buf_2
xbdin   din_q   zero_s vbench vss sg13g2_buf_2

* ------------------------------------------------------------------------------
* Strike on wbl: 10 ps rise, 200 ps fall, from 2 ns
* ------------------------------------------------------------------------------
istw  0 wbl exp(0 {-peak} 2n {rise} 2n {fall})

* ------------------------------------------------------------------------------
* Initial state: standby flop set, every cell holding the state
* ------------------------------------------------------------------------------
.ic v(xsby.m)={vdd} v(xsby.m_n)=0 v(xsby.sleep)={vdd} v(xsby.sleep_n)=0
.ic v(vddp)=0 v(vddwl)=0 v(vwr)=0
.ic v(xcol.xr0.q)={state*vdd} v(xcol.xr0.qb1)={vdd-state*vdd} v(xcol.xr0.qb2)={vdd-state*vdd}
.ic v(xcol.xr1.q)={state*vdd} v(xcol.xr1.qb1)={vdd-state*vdd} v(xcol.xr1.qb2)={vdd-state*vdd}
.ic v(xcol.xr2.q)={state*vdd} v(xcol.xr2.qb1)={vdd-state*vdd} v(xcol.xr2.qb2)={vdd-state*vdd}
.ic v(xcol.xr3.q)={state*vdd} v(xcol.xr3.qb1)={vdd-state*vdd} v(xcol.xr3.qb2)={vdd-state*vdd}
.ic v(xcol.xr4.q)={state*vdd} v(xcol.xr4.qb1)={vdd-state*vdd} v(xcol.xr4.qb2)={vdd-state*vdd}
.ic v(xcol.xr5.q)={state*vdd} v(xcol.xr5.qb1)={vdd-state*vdd} v(xcol.xr5.qb2)={vdd-state*vdd}
.ic v(xcol.xr6.q)={state*vdd} v(xcol.xr6.qb1)={vdd-state*vdd} v(xcol.xr6.qb2)={vdd-state*vdd}
.ic v(xcol.xr7.q)={state*vdd} v(xcol.xr7.qb1)={vdd-state*vdd} v(xcol.xr7.qb2)={vdd-state*vdd}
.ic v(xcol.xr8.q)={state*vdd} v(xcol.xr8.qb1)={vdd-state*vdd} v(xcol.xr8.qb2)={vdd-state*vdd}
.ic v(xcol.xr9.q)={state*vdd} v(xcol.xr9.qb1)={vdd-state*vdd} v(xcol.xr9.qb2)={vdd-state*vdd}
.ic v(xcol.xr10.q)={state*vdd} v(xcol.xr10.qb1)={vdd-state*vdd} v(xcol.xr10.qb2)={vdd-state*vdd}
.ic v(xcol.xr11.q)={state*vdd} v(xcol.xr11.qb1)={vdd-state*vdd} v(xcol.xr11.qb2)={vdd-state*vdd}
.ic v(xcol.xr12.q)={state*vdd} v(xcol.xr12.qb1)={vdd-state*vdd} v(xcol.xr12.qb2)={vdd-state*vdd}
.ic v(xcol.xr13.q)={state*vdd} v(xcol.xr13.qb1)={vdd-state*vdd} v(xcol.xr13.qb2)={vdd-state*vdd}
.ic v(xcol.xr14.q)={state*vdd} v(xcol.xr14.qb1)={vdd-state*vdd} v(xcol.xr14.qb2)={vdd-state*vdd}
.ic v(xcol.xr15.q)={state*vdd} v(xcol.xr15.qb1)={vdd-state*vdd} v(xcol.xr15.qb2)={vdd-state*vdd}

.save v(vdd) v(ce) v(wbl) v(iso) v(vddp) v(vddwl) v(wwl15) v(xcol.xr15.a) v(xcol.xr15.b)
+     v(xcol.xr0.q) v(xcol.xr1.q) v(xcol.xr2.q) v(xcol.xr3.q) v(xcol.xr4.q) v(xcol.xr5.q)
+     v(xcol.xr6.q) v(xcol.xr7.q) v(xcol.xr8.q) v(xcol.xr9.q) v(xcol.xr10.q) v(xcol.xr11.q)
+     v(xcol.xr12.q) v(xcol.xr13.q) v(xcol.xr14.q) v(xcol.xr15.q)

* ------------------------------------------------------------------------------
* Both stored values
* ------------------------------------------------------------------------------
.control
let flips = 0
foreach value 1 0
  alterparam state=$value
  reset
  tran 0.02n 12n
  meas tran supply   find v(vdd) at=1n
  meas tran rail_p   find v(vddp) at=1.9n
  meas tran rail_wl  find v(vddwl) at=1.9n
  meas tran wbl_min  min v(wbl) from=1.9n to=5.9n
  meas tran a_min    min v(xcol.xr15.a) from=1.9n to=5.9n
  meas tran wwl_max  max v(wwl15) from=0n to=11.8n
  meas tran ce_up    when v(ce)=0.6 rise=1
  meas tran iso_down when v(iso)=0.6 fall=1
  let half = supply/2
  let changed = 0
  let late = 0
  foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    meas tran q_strike find v(xcol.xr{$row}.q) at=5.9n
    meas tran q_wake   find v(xcol.xr{$row}.q) at=11.8n
    let changed = changed + ($value eq 1 ? q_strike lt half : q_strike gt half)
    let late = late + ($value eq 1 ? q_wake lt half : q_wake gt half)
  end
  let wake_ns = 1e9*(iso_down - ce_up)
  let flips = flips + changed + late
  echo "state = $value"
  print rail_p rail_wl wbl_min a_min wwl_max wake_ns changed late
end
print flips
.endc
.end
