kearam readpath bench: read margin and sense offset of the critical column
* ==============================================================================
* readpath.sp
* Read margin against the replica-timed reference, sense offset included
* ==============================================================================
* All 16 sense amplifiers on full-size read bitlines and the padded
* reference, fired by the replica column. Column 15, its periphery and the
* replica column are the drawn core's extraction. The margin is taken on
* column 15 alone, so columns 0 to 14 carry no output latch: their
* amplifiers load and kick the reference as in the macro, and their outputs
* miss only the latch's 1.5 fF inputs. The critical column holds 0 in row 15
* and 1 in row 14, and its rows 0 to 13 hold 0, which gives the worst read-1
* leakage; in columns 0 to 14 rows 0 to 13 are idle hold loads, lumped a
* column. The other columns read the checkerboard of row 15 from read
* stubs, the cell's access devices with q on its rail, since only their
* bitlines and amplifiers reach column 15.
*
* Reads come every 10 ns, as at 100 MHz, so every read starts from a settled
* precharge and a reset amplifier: row 15 (read 0), row 14 (read 1), then
* six search reads of row 14 while a current pulse draws on rbl15. The
* first search read aims at 0 mV of input difference, with the draw that
* rbl15's 34 fF and read 1's sense enable time predict; with read 1 it
* gives the line from draw to input difference in this sample and corner,
* and its decision halves the bracket from +96 mV to -96 mV. The control
* section then halves that bracket five times more, which ends within
* about 3 mV of the amplifier's decision point. readpath_margin.py turns
* the waveforms into the margins and checks rbl15 and ref at the supply
* where each precharge ends. Columns 0 to 14 carry no write driver, since no write comes; their
* write bitlines sit at vdd, where the drivers would hold them.

.include ip/levels/kearam_array_readpath.sp
.include ip/levels/kearam_replica_drive.sp
.include ip/levels/kearam_column_sense.sp

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
vvdd    vdd    0 {vdd}
vvbench vbench 0 {vdd}
vvss    vss    0 0

* ------------------------------------------------------------------------------
* Array beside the core: rows 14 and 15, rows 0 to 13 idle and lumped
* ------------------------------------------------------------------------------
xarr  rwl14 rwl15
+     rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14
+     vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+     vdd vss kearam_array_readpath

* ------------------------------------------------------------------------------
* Drawn core: column 15, its periphery and the replica column
* ------------------------------------------------------------------------------
* Rows 0 to 13 and every write wordline stay low; no write in this bench.
xcore vss vss vss vss vss vss vss vss vss vss vss vss vss vss rwl14 rwl15
+     vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+     vss wde pre_n sae out1_n15 out0_n15 rbl15 wbl15 rwlr rblt ref vdd vdd vdd vss kearam_core

* ------------------------------------------------------------------------------
* Column periphery: 15 reference loads and the critical column's latch
* ------------------------------------------------------------------------------
xcol0   pre_n sae rbl0 ref vdd vss kearam_column_sense
xcol1   pre_n sae rbl1 ref vdd vss kearam_column_sense
xcol2   pre_n sae rbl2 ref vdd vss kearam_column_sense
xcol3   pre_n sae rbl3 ref vdd vss kearam_column_sense
xcol4   pre_n sae rbl4 ref vdd vss kearam_column_sense
xcol5   pre_n sae rbl5 ref vdd vss kearam_column_sense
xcol6   pre_n sae rbl6 ref vdd vss kearam_column_sense
xcol7   pre_n sae rbl7 ref vdd vss kearam_column_sense
xcol8   pre_n sae rbl8 ref vdd vss kearam_column_sense
xcol9   pre_n sae rbl9 ref vdd vss kearam_column_sense
xcol10  pre_n sae rbl10 ref vdd vss kearam_column_sense
xcol11  pre_n sae rbl11 ref vdd vss kearam_column_sense
xcol12  pre_n sae rbl12 ref vdd vss kearam_column_sense
xcol13  pre_n sae rbl13 ref vdd vss kearam_column_sense
xcol14  pre_n sae rbl14 ref vdd vss kearam_column_sense
xlat15  out1_n15 out0_n15 rst_n vss dout15 vdd vss kearam_out_latch
cwdout15  dout15 vss 10f

* ------------------------------------------------------------------------------
* Replica column, bitline control, wordline drivers
* ------------------------------------------------------------------------------
xrepd rd_en_d rblt rdone sae rwlr rwlt vddwl vdd vss kearam_replica_drive
xblc  rd_en rwlt vss vss pre_n wde vdd vss kearam_bitline_control
xhdr  vdd vdd rd_en vss vddwl vdd vss kearam_wl_header
xend  rd_en rd_en_d vdd vss kearam_enable_delay
xn15  sel15 vdd rd_en_d rsel15 vdd vss kearam_row_nand3
xi15  rsel15 rwl15 vddwl vss kearam_wl_inverter
xn14  sel14 vdd rd_en_d rsel14 vdd vss kearam_row_nand3
xi14  rsel14 rwl14 vddwl vss kearam_wl_inverter

* ------------------------------------------------------------------------------
* Controller outputs through kit buffers
* ------------------------------------------------------------------------------
vrd_s    rd_s    0 pwl(
+ 0n 0 2n 0 2.1n {vdd} 3.2n {vdd} 3.3n 0 12n 0 12.1n {vdd} 13.2n {vdd} 13.3n 0
+ 22n 0 22.1n {vdd} 23.2n {vdd} 23.3n 0 32n 0 32.1n {vdd} 33.2n {vdd} 33.3n 0
+ 42n 0 42.1n {vdd} 43.2n {vdd} 43.3n 0 52n 0 52.1n {vdd} 53.2n {vdd} 53.3n 0
+ 62n 0 62.1n {vdd} 63.2n {vdd} 63.3n 0 72n 0 72.1n {vdd} 73.2n {vdd} 73.3n 0)
vsel15_s sel15_s 0 pwl(0 {vdd} 7.0n {vdd} 7.1n 0)
vsel14_s sel14_s 0 pwl(0 0 7.0n 0 7.1n {vdd})
vrst_s   rst_s   0 pwl(0 0 1n 0 1.1n {vdd})
xbrd     rd_en   rd_s    vbench vss sg13g2_buf_2
xbs15    sel15   sel15_s vbench vss sg13g2_buf_2
xbs14    sel14   sel14_s vbench vss sg13g2_buf_2
xbrst    rst_n   rst_s   vbench vss sg13g2_buf_2

* ------------------------------------------------------------------------------
* Search draw on rbl15, set between reads
* ------------------------------------------------------------------------------
* The control section rewrites this pulse before every search read. It starts
* after precharge has let go and ends after the slowest corner's sense enable.
istair   rbl15   vss     pulse(0 0 1n 0.1n 0.1n 2n 1)

* ------------------------------------------------------------------------------
* Stored values
* ------------------------------------------------------------------------------
.ic v(xcore.xr14_q)={vdd} v(xcore.xr14_qb1)=0 v(xcore.xr14_qb2)=0 v(xcore.xr14_a)={vdd} v(xcore.xr14_b)={vdd}
.ic v(xcore.xr15_q)=0 v(xcore.xr15_qb1)={vdd} v(xcore.xr15_qb2)={vdd} v(xcore.xr15_a)=0 v(xcore.xr15_b)=0
.ic v(xcore.xr0_q)=0 v(xcore.xr0_qb1)={vdd} v(xcore.xr0_qb2)={vdd} v(xcore.xr0_a)=0 v(xcore.xr0_b)=0
.ic v(xcore.xr1_q)=0 v(xcore.xr1_qb1)={vdd} v(xcore.xr1_qb2)={vdd} v(xcore.xr1_a)=0 v(xcore.xr1_b)=0
.ic v(xcore.xr2_q)=0 v(xcore.xr2_qb1)={vdd} v(xcore.xr2_qb2)={vdd} v(xcore.xr2_a)=0 v(xcore.xr2_b)=0
.ic v(xcore.xr3_q)=0 v(xcore.xr3_qb1)={vdd} v(xcore.xr3_qb2)={vdd} v(xcore.xr3_a)=0 v(xcore.xr3_b)=0
.ic v(xcore.xr4_q)=0 v(xcore.xr4_qb1)={vdd} v(xcore.xr4_qb2)={vdd} v(xcore.xr4_a)=0 v(xcore.xr4_b)=0
.ic v(xcore.xr5_q)=0 v(xcore.xr5_qb1)={vdd} v(xcore.xr5_qb2)={vdd} v(xcore.xr5_a)=0 v(xcore.xr5_b)=0
.ic v(xcore.xr6_q)=0 v(xcore.xr6_qb1)={vdd} v(xcore.xr6_qb2)={vdd} v(xcore.xr6_a)=0 v(xcore.xr6_b)=0
.ic v(xcore.xr7_q)=0 v(xcore.xr7_qb1)={vdd} v(xcore.xr7_qb2)={vdd} v(xcore.xr7_a)=0 v(xcore.xr7_b)=0
.ic v(xcore.xr8_q)=0 v(xcore.xr8_qb1)={vdd} v(xcore.xr8_qb2)={vdd} v(xcore.xr8_a)=0 v(xcore.xr8_b)=0
.ic v(xcore.xr9_q)=0 v(xcore.xr9_qb1)={vdd} v(xcore.xr9_qb2)={vdd} v(xcore.xr9_a)=0 v(xcore.xr9_b)=0
.ic v(xcore.xr10_q)=0 v(xcore.xr10_qb1)={vdd} v(xcore.xr10_qb2)={vdd} v(xcore.xr10_a)=0 v(xcore.xr10_b)=0
.ic v(xcore.xr11_q)=0 v(xcore.xr11_qb1)={vdd} v(xcore.xr11_qb2)={vdd} v(xcore.xr11_a)=0 v(xcore.xr11_b)=0
.ic v(xcore.xr12_q)=0 v(xcore.xr12_qb1)={vdd} v(xcore.xr12_qb2)={vdd} v(xcore.xr12_a)=0 v(xcore.xr12_b)=0
.ic v(xcore.xr13_q)=0 v(xcore.xr13_qb1)={vdd} v(xcore.xr13_qb2)={vdd} v(xcore.xr13_a)=0 v(xcore.xr13_b)=0

.save v(vdd) v(sae) v(rbl15) v(ref) v(out1_n15) v(out0_n15) v(pre_n) v(dout15)

.control

* Stops 1 ns before each search read
let stop_time = 21n
repeat 6
  stop when time = $&stop_time
  let stop_time = stop_time + 10n
end

tran 0.5n 82n
let half = v(vdd)[0] / 2

* Read 1 gives the input difference with no draw
meas tran tsae1 when v(sae)=$&half rise=2
meas tran rbl1 find v(rbl15) at=$&tsae1
meas tran ref1 find v(ref) at=$&tsae1
let dv1 = rbl1 - ref1

* The first search read aims at 0 mV: the draw's charge from its
* half-rise to sense enable on rbl15's load. 34 fF is the line seen in
* the calibration reads of the CI run of 2026-12-24 05:47 (33.2 to
* 35.9 fF over the five corners); an error in it only moves this read.
let cbl = 34f
let onset = 22.4n
let charge_time = tsae1 - 10n - 2.45n
let first = dv1 * cbl / charge_time
alter @istair[pulse] = [ 0 $&first $&onset 0.1n 0.1n 2n 1 ]
resume

* That read sets the line from draw to input difference
meas tran tsae2 when v(sae)=$&half rise=3
meas tran rbl2 find v(rbl15) at=$&tsae2
meas tran ref2 find v(ref) at=$&tsae2
let slope = (dv1 - (rbl2 - ref2)) / first
let low = (dv1 - 96m) / slope
let high = (dv1 + 96m) / slope
if low < 0
  let low = 0
end

* dout15 holds the last search read, high for a 1, which asks for more draw
let draw = first
repeat 5
  let decision = v(dout15)[length(time) - 1]
  if decision > half
    if draw > low
      let low = draw
    end
  else
    if draw < high
      let high = draw
    end
  end
  let draw = (low + high) / 2
  let onset = onset + 10n
  alter @istair[pulse] = [ 0 $&draw $&onset 0.1n 0.1n 2n 1 ]
  resume
end

meas tran supply find v(vdd) at=1n
echo "vdd $&supply" > readpath.plan
echo "read 0" >> readpath.plan
echo "read 1" >> readpath.plan
repeat 6
  echo "search" >> readpath.plan
end
wrdata readpath.dat v(sae) v(rbl15) v(ref) v(out1_n15) v(out0_n15) v(pre_n)
.endc
.end
