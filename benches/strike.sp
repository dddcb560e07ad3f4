kearam strike bench: double-exponential strikes on each sensitive node of cell (15, 15)
* ==============================================================================
* strike.sp
* Single-event strikes on a critical-column cell in hold
* ==============================================================================
* The drawn core's extraction (the critical column's 16 cells, its
* periphery and the replica column), the row decoder and the wordline
* supplies, with the controller's outputs driven
* through kit buffers. Each case starts from the operating point with the
* cell's stored value, so a and b sit at their leakage levels.
* The strike comes at 5 ns, in the middle of the idle cycle, and row 15 is
* read from the edge at 10 ns. A strike pulls a node at 1 down (an NMOS drain
* junction) and pushes a node at 0 up (a PMOS drain junction). b at 0 has no
* PMOS junction and is not struck. q must be back within 10% of its rail
* 2 ns after the strike begins; a case whose q is still out of that band at
* the end of the run is given the whole run after the strike. At 1.32 V
* (the fast, hot corner) each case is also read 1 us and 10 us after the
* strike, while the struck cell's floating nodes drift by leakage.

.param charge=2e-13
.param rise=10p fall=200p
.param peak={charge/(fall-rise)}
.param tread=10.4n
.csparam supply_cs={vdd}

* ------------------------------------------------------------------------------
* Cases: stored value, then the sign of the strike on each node
* ------------------------------------------------------------------------------
*  case   0   1    2    3   4   5   6    7    8
*  state  1   1    1    1   1   0   0    0    0
*  node   q-  qb1+ qb2+ a-  b-  q+  qb1- qb2- a+
.param case=0
.param state={case < 5 ? 1 : 0}
.param sq={case == 0 ? -1 : case == 5 ? 1 : 0}
.param sqb1={case == 1 ? 1 : case == 6 ? -1 : 0}
.param sqb2={case == 2 ? 1 : case == 7 ? -1 : 0}
.param sa={case == 3 ? -1 : case == 8 ? 1 : 0}
.param sb={case == 4 ? -1 : 0}

.include ip/levels/kearam_row_decoder.sp
.include ip/levels/kearam_replica_drive.sp

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
vvdd    vdd    0 {vdd}
vvbench vbench 0 {vdd}
vvss    vss    0 0

* ------------------------------------------------------------------------------
* Drawn core: critical column, its periphery and the replica column
* ------------------------------------------------------------------------------
xcore rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+     wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+     din_q wde pre_n sae out1_n out0_n rbl wbl rwlr rblt ref vdd vdd vdd vss kearam_core
xlat  out1_n out0_n rst_n vss dout vdd vss kearam_out_latch
xdec  addr_q0 addr_q1 addr_q2 addr_q3 rd_en wr_en
+     rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+     wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+     rd_en_d wr_en_d vddwl vwr vdd vss kearam_row_decoder
xhdr  ce ce_q rd_en wr_en vddwl vdd vss kearam_wl_header
xrail wr_en_d vss vwr vddwl vdd vss kearam_write_rail
xrepd rd_en_d rblt rdone sae rwlr rwlt vddwl vdd vss kearam_replica_drive
xblc  rd_en rwlt wr_en wr_en_d pre_n wde vdd vss kearam_bitline_control

* ------------------------------------------------------------------------------
* Controller outputs: read of row 15 from the edge at 10 ns
* ------------------------------------------------------------------------------
vaddr_s  addr_s  0 {vdd}
vce_s    ce_s    0 {vdd}
vzero_s  zero_s  0 0
vrst_s   rst_s   0 pwl(0 0 1n 0 1.1n {vdd})
vrd_s    rd_s    0 pwl(0 0 {tread} 0 {tread+0.1n} {vdd} {tread+2n} {vdd} {tread+2.1n} 0)
xba0     addr_q0 addr_s vbench vss sg13g2_buf_2
xba1     addr_q1 addr_s vbench vss sg13g2_buf_2
xba2     addr_q2 addr_s vbench vss sg13g2_buf_2
xba3     addr_q3 addr_s vbench vss sg13g2_buf_2
xbce     ce      ce_s   vbench vss sg13g2_buf_2
xbceq    ce_q    ce_s   vbench vss sg13g2_buf_2
xbwr     wr_en   zero_s vbench vss sg13g2_buf_2
xbdin    din_q   zero_s vbench vss sg13g2_buf_2
xbrst    rst_n   rst_s  vbench vss sg13g2_buf_2
xbrd     rd_en   rd_s   vbench vss sg13g2_buf_2

* ------------------------------------------------------------------------------
* Output load
* ------------------------------------------------------------------------------
xld   ldq ldqn vss dout rst_n vbench vss sg13g2_dfrbp_1
cwd   dout vss 10f

* ------------------------------------------------------------------------------
* Strike sources: 10 ps rise, 200 ps fall, from 5 ns
* ------------------------------------------------------------------------------
istq   0 xcore.xr15_q   exp(0 {sq*peak}   5n {rise} 5n {fall})
istqb1 0 xcore.xr15_qb1 exp(0 {sqb1*peak} 5n {rise} 5n {fall})
istqb2 0 xcore.xr15_qb2 exp(0 {sqb2*peak} 5n {rise} 5n {fall})
ista   0 xcore.xr15_a   exp(0 {sa*peak}   5n {rise} 5n {fall})
istb   0 xcore.xr15_b   exp(0 {sb*peak}   5n {rise} 5n {fall})

* ------------------------------------------------------------------------------
* Time points through the strike
* ------------------------------------------------------------------------------
* The delayed reads run with steps of up to 5 ns. The corners of this source
* force steps of 20 ps through the strike and 100 ps after it; it drives only
* its own resistor.
vstep   step   0 pwl(0 0 5.00n 0m 5.02n 1m 5.04n 0m 5.06n 1m 5.08n 0m 5.10n 1m
+      5.12n 0m 5.14n 1m 5.16n 0m 5.18n 1m 5.20n 0m 5.22n 1m 5.24n 0m 5.26n 1m
+      5.28n 0m 5.30n 1m 5.32n 0m 5.34n 1m 5.36n 0m 5.38n 1m 5.40n 0m 5.42n 1m
+      5.44n 0m 5.46n 1m 5.48n 0m 5.50n 1m 5.52n 0m 5.54n 1m 5.56n 0m 5.58n 1m
+      5.60n 0m 5.62n 1m 5.64n 0m 5.66n 1m 5.68n 0m 5.70n 1m 5.72n 0m 5.74n 1m
+      5.76n 0m 5.78n 1m 5.80n 0m 5.82n 1m 5.84n 0m 5.86n 1m 5.88n 0m 5.90n 1m
+      5.92n 0m 5.94n 1m 5.96n 0m 5.98n 1m 6.00n 0m 6.10n 1m 6.20n 0m 6.30n 1m
+      6.40n 0m 6.50n 1m 6.60n 0m 6.70n 1m 6.80n 0m 6.90n 1m 7.00n 0m 7.10n 1m
+      7.20n 0m 7.30n 1m 7.40n 0m 7.50n 1m 7.60n 0m 7.70n 1m 7.80n 0m 7.90n 1m
+      8.00n 0m)
rstep   step   0 1meg

* ------------------------------------------------------------------------------
* Stored values: cell 15 holds state, the others 0
* ------------------------------------------------------------------------------
* Only q, qb1 and qb2 are set, so the operating point leaves a and b at the
* levels that leakage gives them in hold.
.ic v(xcore.xr15_q)={state*vdd} v(xcore.xr15_qb1)={vdd-state*vdd} v(xcore.xr15_qb2)={vdd-state*vdd}
.ic v(xcore.xr0_q)=0 v(xcore.xr0_qb1)={vdd} v(xcore.xr0_qb2)={vdd}
.ic v(xcore.xr1_q)=0 v(xcore.xr1_qb1)={vdd} v(xcore.xr1_qb2)={vdd}
.ic v(xcore.xr2_q)=0 v(xcore.xr2_qb1)={vdd} v(xcore.xr2_qb2)={vdd}
.ic v(xcore.xr3_q)=0 v(xcore.xr3_qb1)={vdd} v(xcore.xr3_qb2)={vdd}
.ic v(xcore.xr4_q)=0 v(xcore.xr4_qb1)={vdd} v(xcore.xr4_qb2)={vdd}
.ic v(xcore.xr5_q)=0 v(xcore.xr5_qb1)={vdd} v(xcore.xr5_qb2)={vdd}
.ic v(xcore.xr6_q)=0 v(xcore.xr6_qb1)={vdd} v(xcore.xr6_qb2)={vdd}
.ic v(xcore.xr7_q)=0 v(xcore.xr7_qb1)={vdd} v(xcore.xr7_qb2)={vdd}
.ic v(xcore.xr8_q)=0 v(xcore.xr8_qb1)={vdd} v(xcore.xr8_qb2)={vdd}
.ic v(xcore.xr9_q)=0 v(xcore.xr9_qb1)={vdd} v(xcore.xr9_qb2)={vdd}
.ic v(xcore.xr10_q)=0 v(xcore.xr10_qb1)={vdd} v(xcore.xr10_qb2)={vdd}
.ic v(xcore.xr11_q)=0 v(xcore.xr11_qb1)={vdd} v(xcore.xr11_qb2)={vdd}
.ic v(xcore.xr12_q)=0 v(xcore.xr12_qb1)={vdd} v(xcore.xr12_qb2)={vdd}
.ic v(xcore.xr13_q)=0 v(xcore.xr13_qb1)={vdd} v(xcore.xr13_qb2)={vdd}
.ic v(xcore.xr14_q)=0 v(xcore.xr14_qb1)={vdd} v(xcore.xr14_qb2)={vdd}

.save v(vdd) v(xcore.xr15_q) v(xcore.xr15_qb1) v(xcore.xr15_qb2) v(xcore.xr15_a) v(xcore.xr15_b)
+     v(out1_n) v(out0_n) v(dout) v(sae)

* ------------------------------------------------------------------------------
* Nine strikes, the read after each and q's recovery
* ------------------------------------------------------------------------------
.control
let errors   = 0
let strikes  = 0
let recovery = 0
let supply   = $&supply_cs
let band     = 0.1*supply
let half     = supply/2

* read 5 ns after the strike
foreach number 0 1 2 3 4 5 6 7 8
  alterparam case=$number
  alterparam tread=10.4n
  reset
  tran 0.1n 20n
  wrdata strike_q$number v(xcore.xr15_q)
  let stored = 1
  if $number gt 4
    let stored = 0
  end
  meas tran one_low  min v(out1_n) from=10n to=19n
  meas tran zero_low min v(out0_n) from=10n to=19n
  meas tran dout_end find v(dout) at=19.8n
  meas tran q_end    find v(xcore.xr15_q) at=19.9n
  let read_one  = (one_low lt half) * (zero_low gt half) * (dout_end gt half)
  let read_zero = (zero_low lt half) * (one_low gt half) * (dout_end lt half)
  let right     = stored*read_one + (1 - stored)*read_zero
  let errors    = errors + 1 - right
  let strikes   = strikes + 1

  * recovery: the last time q is out of its band before the read, less
  * the strike's start. The read lifts q of a cell holding 0 out of the
  * band for a moment, so a case still out when the read starts is taken
  * over the whole run, and one never back counts as 15 ns.
  let q_off     = abs(v(xcore.xr15_q) - stored*supply)
  let q_out     = (q_off gt band) * (time ge 5n) * (time lt 10.4n) * time
  let this_rec  = vecmax(q_out) - 5n
  meas tran q_read find v(xcore.xr15_q) at=10.4n
  if abs(q_read - stored*supply) gt band
    let q_out    = (q_off gt band) * (time ge 5n) * time
    let this_rec = vecmax(q_out) - 5n
  end
  if this_rec lt 0
    let this_rec = 0
  end
  if this_rec gt recovery
    let recovery = this_rec
  end
  echo "case $number: read right $&right, q at $&q_end V after the read, back in its band $&this_rec s after the strike"
end

* reads 1 us and 10 us after the strike at the fast, hot corner
if supply gt 1.3
  foreach delay 1e-6 1e-5
    foreach number 0 1 2 3 4 5 6 7 8
      alterparam case=$number
      alterparam tread=$delay
      reset
      let t_stop = $delay + 9.6n
      * steps of up to 50 ns through the hold; the read's edges are
      * breakpoints, and 5 ns steps gave the same reads
      tran 1n $&t_stop 0 50n
      let t_read = $delay
      let t_from = t_read - 0.4n
      let t_to   = t_read + 8.6n
      let t_out  = t_read + 9.4n
      let stored = 1
      if $number gt 4
        let stored = 0
      end
      meas tran one_low  min v(out1_n) from=$&t_from to=$&t_to
      meas tran zero_low min v(out0_n) from=$&t_from to=$&t_to
      meas tran dout_end find v(dout) at=$&t_out
      meas tran q_late   find v(xcore.xr15_q) at=$&t_from
      let read_one  = (one_low lt half) * (zero_low gt half) * (dout_end gt half)
      let read_zero = (zero_low lt half) * (one_low gt half) * (dout_end lt half)
      let right     = stored*read_one + (1 - stored)*read_zero
      let errors    = errors + 1 - right
      let strikes   = strikes + 1
      echo "case $number, read $delay s after the strike: q at $&q_late V before the read, read right $&right"
    end
  end
end

let recovery_ns = recovery*1e9
print errors strikes recovery_ns
.endc
.end
