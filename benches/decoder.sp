kearam decoder bench: one wordline per access over all 16 addresses
* ==============================================================================
* decoder.sp
* Row decoder, wordline drivers and supplies over every address
* ==============================================================================
* Sixteen reads, an idle cycle, sixteen writes and an idle cycle, 5 ns each,
* with the address and enables driven through kit buffers the way the
* controller's flops drive them. The wordlines carry the critical array;
* its bitlines sit at vdd as precharged. Every cell of the critical row and
* column starts from a set state, since the operating point does not converge
* at -40 C with their a and b left to leakage.

.include ip/levels/kearam_row_decoder.sp
.include ip/levels/kearam_array_critical.sp
.include benches/stimulus/decoder.inc

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
vvdd    vdd    0 {vdd}
vvbench vbench 0 {vdd}
vvss    vss    0 0

* ------------------------------------------------------------------------------
* Decoder, supplies and wordline loads
* ------------------------------------------------------------------------------
xdec  addr_q0 addr_q1 addr_q2 addr_q3 rd_en wr_en
+     rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+     wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+     rd_en_d wr_en_d vddwl vwr vdd vss kearam_row_decoder
xhdr  ce ce_q rd_en wr_en vddwl vdd vss kearam_wl_header
xrail wr_en_d vss vwr vddwl vdd vss kearam_write_rail
xarr  rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+     wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+     vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+     vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+     vdd vss kearam_array_critical

.save v(vdd) v(vwr)
+     v(rwl0) v(rwl1) v(rwl2) v(rwl3) v(rwl4) v(rwl5) v(rwl6) v(rwl7)
+     v(rwl8) v(rwl9) v(rwl10) v(rwl11) v(rwl12) v(rwl13) v(rwl14) v(rwl15)
+     v(wwl0) v(wwl1) v(wwl2) v(wwl3) v(wwl4) v(wwl5) v(wwl6) v(wwl7)
+     v(wwl8) v(wwl9) v(wwl10) v(wwl11) v(wwl12) v(wwl13) v(wwl14) v(wwl15)

* ------------------------------------------------------------------------------
* Count the wordlines above vdd/2 in each cycle
* ------------------------------------------------------------------------------
.control
tran 0.1n 171n
meas tran supply find v(vdd) at=1n
let half = supply/2
let wrong = 0
let cycles = 0
foreach cycle 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33
  let start = 5e-9*$cycle + 2.5e-9
  let stop  = start + 5e-9
  let high_read  = 0
  let high_write = 0
  let right_read  = 0
  let right_write = 0
  let row = $cycle - 17*($cycle gt 16)
  foreach line 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    meas tran top_read  max v(rwl$line) from=$&start to=$&stop
    meas tran top_write max v(wwl$line) from=$&start to=$&stop
    let high_read  = high_read  + (top_read gt half)
    let high_write = high_write + (top_write gt half)
    let right_read  = right_read  + (top_read gt half)*($line eq row)
    let right_write = right_write + (top_write gt half)*($line eq row)
  end
  let reading = $cycle lt 16
  let writing = ($cycle gt 16)*($cycle lt 33)
  let expected_read  = reading
  let expected_write = writing
  let bad = (high_read ne expected_read) + (high_write ne expected_write)
  let bad = bad + (reading*(right_read ne 1)) + (writing*(right_write ne 1))
  let wrong = wrong + (bad gt 0)
  let cycles = cycles + 1
  echo "cycle $cycle: read lines $&high_read, write lines $&high_write"
end
meas tran rail_peak max v(vwr)
print wrong cycles rail_peak
.endc
.end
