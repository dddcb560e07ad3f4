kearam hardening bench: a downward strike on a of cell (15, 15) some time after its write of 1
* ==============================================================================
* hardened.sp
* How long a cell stays hardened after its write
* ==============================================================================
* After a write of 1, b starts near the wordline's level less a threshold and
* decays by leakage to its hold level, a quarter volt, within microseconds
* at the fast, hot corner and milliseconds when cold. A strike that pulls a
* down is survived only while b is still high. Row 15 is written with 1 at
* the edge at 10 ns, a is struck {delay} later and the row is read 5 ns
* after the strike.

.param charge=2e-13
.param rise=10p fall=200p
.param peak={charge/(fall-rise)}
.param delay=10u
.param tstrike={20.5n + delay}
.param tread={tstrike + 5n}

.include ip/levels/kearam_column.sp
.include ip/levels/kearam_row_decoder.sp
.include ip/levels/kearam_replica_column.sp
.include ip/levels/kearam_column_periphery.sp

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
vvdd    vdd    0 {vdd}
vvbench vbench 0 {vdd}
vvss    vss    0 0

* ------------------------------------------------------------------------------
* Critical column and its periphery
* ------------------------------------------------------------------------------
xcol  rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+     wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+     rbl wbl vdd vss kearam_column
xper  din_q wde pre_n sae rst_n rbl wbl ref dout vdd vss kearam_column_periphery
xdec  addr_q0 addr_q1 addr_q2 addr_q3 rd_en wr_en
+     rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+     wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+     rd_en_d wr_en_d vddwl vwr vdd vss kearam_row_decoder
xhdr  ce ce_q rd_en wr_en vddwl vdd vss kearam_wl_header
xrail wr_en_d vss vwr vddwl vdd vss kearam_write_rail
xrep  rd_en_d pre_n ref rdone sae rwlr rwlt vddwl vdd vss kearam_replica_column
xblc  rd_en rwlt wr_en wr_en_d pre_n wde vdd vss kearam_bitline_control

* ------------------------------------------------------------------------------
* Controller outputs: write 1 to row 15 at 10 ns, read it after the strike
* ------------------------------------------------------------------------------
vaddr_s  addr_s  0 {vdd}
vce_s    ce_s    0 {vdd}
vrst_s   rst_s   0 pwl(0 0 1n 0 1.1n {vdd})
vwr_s    wr_s    0 pwl(0 0 10.4n 0 10.5n {vdd} 15.4n {vdd} 15.5n 0)
vdin_s   din_s   0 pwl(0 0 10.4n 0 10.5n {vdd} 20.4n {vdd} 20.5n 0)
vrd_s    rd_s    0 pwl(0 0 {tread} 0 {tread+0.1n} {vdd} {tread+2n} {vdd} {tread+2.1n} 0)
xba0     addr_q0 addr_s vbench vss sg13g2_buf_2
xba1     addr_q1 addr_s vbench vss sg13g2_buf_2
xba2     addr_q2 addr_s vbench vss sg13g2_buf_2
xba3     addr_q3 addr_s vbench vss sg13g2_buf_2
xbce     ce      ce_s   vbench vss sg13g2_buf_2
xbceq    ce_q    ce_s   vbench vss sg13g2_buf_2
xbwr     wr_en   wr_s   vbench vss sg13g2_buf_2
xbdin    din_q   din_s  vbench vss sg13g2_buf_2
xbrst    rst_n   rst_s  vbench vss sg13g2_buf_2
xbrd     rd_en   rd_s   vbench vss sg13g2_buf_2

* ------------------------------------------------------------------------------
* Output load
* ------------------------------------------------------------------------------
xld   ldq ldqn vss dout rst_n vbench vss sg13g2_dfrbp_1
cwd   dout vss 10f

* ------------------------------------------------------------------------------
* Strike on a: 10 ps rise, 200 ps fall
* ------------------------------------------------------------------------------
ista   0 xcol.xr15.a   exp(0 {-peak} {tstrike} {rise} {tstrike} {fall})

* ------------------------------------------------------------------------------
* Time points through the strike
* ------------------------------------------------------------------------------
* The wait runs with long steps. The corners of this source force steps of
* 20 ps through the strike and 100 ps after it; it drives only its resistor.
vstep   step   0 pwl(0 0 {tstrike+0.00n} 0m {tstrike+0.02n} 1m
+      {tstrike+0.04n} 0m {tstrike+0.06n} 1m {tstrike+0.08n} 0m
+      {tstrike+0.10n} 1m {tstrike+0.12n} 0m {tstrike+0.14n} 1m
+      {tstrike+0.16n} 0m {tstrike+0.18n} 1m {tstrike+0.20n} 0m
+      {tstrike+0.22n} 1m {tstrike+0.24n} 0m {tstrike+0.26n} 1m
+      {tstrike+0.28n} 0m {tstrike+0.30n} 1m {tstrike+0.32n} 0m
+      {tstrike+0.34n} 1m {tstrike+0.36n} 0m {tstrike+0.38n} 1m
+      {tstrike+0.40n} 0m {tstrike+0.42n} 1m {tstrike+0.44n} 0m
+      {tstrike+0.46n} 1m {tstrike+0.48n} 0m {tstrike+0.50n} 1m
+      {tstrike+0.52n} 0m {tstrike+0.54n} 1m {tstrike+0.56n} 0m
+      {tstrike+0.58n} 1m {tstrike+0.60n} 0m {tstrike+0.62n} 1m
+      {tstrike+0.64n} 0m {tstrike+0.66n} 1m {tstrike+0.68n} 0m
+      {tstrike+0.70n} 1m {tstrike+0.72n} 0m {tstrike+0.74n} 1m
+      {tstrike+0.76n} 0m {tstrike+0.78n} 1m {tstrike+0.80n} 0m
+      {tstrike+0.82n} 1m {tstrike+0.84n} 0m {tstrike+0.86n} 1m
+      {tstrike+0.88n} 0m {tstrike+0.90n} 1m {tstrike+0.92n} 0m
+      {tstrike+0.94n} 1m {tstrike+0.96n} 0m {tstrike+0.98n} 1m
+      {tstrike+1.00n} 0m {tstrike+1.10n} 1m {tstrike+1.20n} 0m
+      {tstrike+1.30n} 1m {tstrike+1.40n} 0m {tstrike+1.50n} 1m
+      {tstrike+1.60n} 0m {tstrike+1.70n} 1m {tstrike+1.80n} 0m
+      {tstrike+1.90n} 1m {tstrike+2.00n} 0m {tstrike+2.10n} 1m
+      {tstrike+2.20n} 0m {tstrike+2.30n} 1m {tstrike+2.40n} 0m
+      {tstrike+2.50n} 1m {tstrike+2.60n} 0m {tstrike+2.70n} 1m
+      {tstrike+2.80n} 0m {tstrike+2.90n} 1m {tstrike+3.00n} 0m)
rstep   step   0 1meg

* ------------------------------------------------------------------------------
* Stored values: every cell 0
* ------------------------------------------------------------------------------
.ic v(xcol.xr0.q)=0 v(xcol.xr0.qb1)={vdd} v(xcol.xr0.qb2)={vdd}
.ic v(xcol.xr1.q)=0 v(xcol.xr1.qb1)={vdd} v(xcol.xr1.qb2)={vdd}
.ic v(xcol.xr2.q)=0 v(xcol.xr2.qb1)={vdd} v(xcol.xr2.qb2)={vdd}
.ic v(xcol.xr3.q)=0 v(xcol.xr3.qb1)={vdd} v(xcol.xr3.qb2)={vdd}
.ic v(xcol.xr4.q)=0 v(xcol.xr4.qb1)={vdd} v(xcol.xr4.qb2)={vdd}
.ic v(xcol.xr5.q)=0 v(xcol.xr5.qb1)={vdd} v(xcol.xr5.qb2)={vdd}
.ic v(xcol.xr6.q)=0 v(xcol.xr6.qb1)={vdd} v(xcol.xr6.qb2)={vdd}
.ic v(xcol.xr7.q)=0 v(xcol.xr7.qb1)={vdd} v(xcol.xr7.qb2)={vdd}
.ic v(xcol.xr8.q)=0 v(xcol.xr8.qb1)={vdd} v(xcol.xr8.qb2)={vdd}
.ic v(xcol.xr9.q)=0 v(xcol.xr9.qb1)={vdd} v(xcol.xr9.qb2)={vdd}
.ic v(xcol.xr10.q)=0 v(xcol.xr10.qb1)={vdd} v(xcol.xr10.qb2)={vdd}
.ic v(xcol.xr11.q)=0 v(xcol.xr11.qb1)={vdd} v(xcol.xr11.qb2)={vdd}
.ic v(xcol.xr12.q)=0 v(xcol.xr12.qb1)={vdd} v(xcol.xr12.qb2)={vdd}
.ic v(xcol.xr13.q)=0 v(xcol.xr13.qb1)={vdd} v(xcol.xr13.qb2)={vdd}
.ic v(xcol.xr14.q)=0 v(xcol.xr14.qb1)={vdd} v(xcol.xr14.qb2)={vdd}
.ic v(xcol.xr15.q)=0 v(xcol.xr15.qb1)={vdd} v(xcol.xr15.qb2)={vdd}

.save v(vdd) v(xcol.xr15.q) v(xcol.xr15.a) v(xcol.xr15.b) v(xper.out1_n) v(xper.out0_n) v(dout)

* ------------------------------------------------------------------------------
* Write, wait, strike and read, 10 us and 1 ms after the write
* ------------------------------------------------------------------------------
.control
let wrong   = 0
let index   = 0
let b_at    = vector(2)
let read_at = vector(2)
foreach wait 1e-5 1e-3
  alterparam delay=$wait
  reset
  let t_stop   = 20.5n + $wait + 14.6n
  let t_max    = $wait/200
  tran 0.1n $&t_stop 0 $&t_max

  * times after the run, in its own plot
  let t_strike = 20.5n + $wait
  let t_read   = t_strike + 5n
  let t_before = t_strike - 0.1n
  let t_from   = t_read - 0.4n
  let t_to     = t_read + 8.6n
  let t_out    = t_read + 9.4n

  * windows as vectors, since $& prints six digits and 1 ms needs more
  let in_read  = (time ge t_from) * (time le t_to)
  let at_end   = time ge t_out
  let before   = (time ge t_before - 2*t_max) * (time le t_before)
  meas tran supply   find v(vdd) at=1n
  meas tran q_write  find v(xcol.xr15.q) at=20.4n
  let b_strike = vecmax(v(xcol.xr15.b) * before)
  let one_low  = vecmin(v(xper.out1_n) * in_read + 10 * (1 - in_read))
  let zero_low = vecmin(v(xper.out0_n) * in_read + 10 * (1 - in_read))
  let dout_end = vecmin(v(dout) * at_end + 10 * (1 - at_end))
  let half  = supply/2
  let right = (q_write gt half) * (one_low lt half) * (zero_low gt half) * (dout_end gt half)
  let wrong = wrong + 1 - right
  let b_at[index]    = b_strike
  let read_at[index] = right
  let index = index + 1
  echo "strike $wait s after the write: b at $&b_strike V, read right $&right"
end
let b_10us     = b_at[0]
let b_1ms      = b_at[1]
let right_10us = read_at[0]
let right_1ms  = read_at[1]
print b_10us right_10us b_1ms right_1ms wrong
.endc
.end
