kearam leakage bench: standby current with every cell at 0 and at 1
* ==============================================================================
* leakage.sp
* Standby supply current of the whole macro
* ==============================================================================
* All 256 cells are storage cells. Each state is set in every cell, with a
* and b at their hold levels from the operating point, written once more
* into word 15, and then the macro idles with ce low and the clock stopped
* low, so the edge at 25 ns enters standby. The headed rails then discharge
* through their own leakage, and while they fall the headers pass less than
* the settled current. The run is long enough for them to settle at ff_hot.
* A rail that moves 1 mV or more over the averaging window is not settled,
* and the deck then prints the figure as per_bit_floor_na, a lower bound,
* in place of per_bit_na.

.param state=0

* Trapezoidal steps: under gear the all-0 run at ff_hot stopped ("timestep
* too small") at 26.8 ns, in the standby entry, once the write rail took
* iso; trapezoidal steps ran both states through in 12.1 CPU minutes
* against 15.4 for gear with breakpoints every 0.05 ns over the entry,
* both 21.37 nA a bit at 0 (runs by hand of 2026-12-24)
.option method=trap

.include ip/levels/kearam.sp
.include ip/levels/kearam_array_outer.sp
.include ip/levels/kearam_row_decoder.sp
.include ip/levels/kearam_replica_drive.sp
.include ip/levels/kearam_column_headed.sp
.include build/ctrl/kearam_ctrl.sp

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
vvdd    vdd    0 {vdd}
vvdda   vdda   0 {vdd}
vvddc   vddc   0 {vdd}
vvbench vbench 0 {vdd}
vvss    vss    0 0

* ------------------------------------------------------------------------------
* Macro
* ------------------------------------------------------------------------------
xdut clk rst_n ce we addr0 addr1 addr2 addr3
+    din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15
+    dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
+    vdda vddc vdd vss kearam

.include benches/stimulus/leakage.inc

.save i(vvdd) i(vvdda) i(vvddc) v(xdut.xcore.xr15_q) v(xdut.xarr.xr0c0.q)
+     v(xdut.vddp) v(xdut.vddwl) v(xdut.vddch) v(xdut.iso)

* ------------------------------------------------------------------------------
* Both states
* ------------------------------------------------------------------------------
.control
foreach value 0 1
  alterparam state=$value
  reset
  tran 2n 3u 0 20n
  meas tran periphery avg i(vvdd)  from=2.5u to=3u
  meas tran array     avg i(vvdda) from=2.5u to=3u
  meas tran control   avg i(vvddc) from=2.5u to=3u
  meas tran cell_last find v(xdut.xcore.xr15_q) at=3u
  meas tran cell_first find v(xdut.xarr.xr0c0.q) at=3u
  meas tran iso_end     find v(xdut.iso)   at=3u
  meas tran vddp_start  find v(xdut.vddp)  at=2.5u
  meas tran vddp_end    find v(xdut.vddp)  at=3u
  meas tran vddwl_start find v(xdut.vddwl) at=2.5u
  meas tran vddwl_end   find v(xdut.vddwl) at=3u
  meas tran vddch_start find v(xdut.vddch) at=2.5u
  meas tran vddch_end   find v(xdut.vddch) at=3u
  let vddp_drift_mv  = 1e3*(vddp_start - vddp_end)
  let vddwl_drift_mv = 1e3*(vddwl_start - vddwl_end)
  let vddch_drift_mv = 1e3*(vddch_start - vddch_end)
  print iso_end vddp_end vddwl_end vddch_end vddp_drift_mv vddwl_drift_mv vddch_drift_mv
  let periphery_na = -1e9*periphery
  let array_na = -1e9*array
  let controller_na = -1e9*control
  let per_bit = (periphery_na + array_na + controller_na)/256
  let settled = (abs(vddp_drift_mv) lt 1)*(abs(vddwl_drift_mv) lt 1)*(abs(vddch_drift_mv) lt 1)
  echo "state = $value"
  print periphery_na array_na controller_na settled cell_last cell_first
  if settled > 0
    let per_bit_na = per_bit
    print per_bit_na
  else
    let per_bit_floor_na = per_bit
    print per_bit_floor_na
  end
  destroy all
end
.endc
.end
