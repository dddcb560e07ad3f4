kearam leakage bench: standby current with every cell at 0 and at 1
* ==============================================================================
* leakage.sp
* Standby supply current of the whole macro
* ==============================================================================
* All 256 cells are storage cells. Each state is set in every cell, with a
* and b at their hold levels from the operating point, written once more
* into word 15, and then the macro idles with ce low and the clock stopped
* low. The current is averaged from 150 ns to 200 ns.

.param state=0

.include ip/levels/kearam.sp
.include ip/levels/kearam_array.sp
.include ip/levels/kearam_row_decoder.sp
.include ip/levels/kearam_replica_column.sp
.include ip/levels/kearam_column_periphery.sp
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

.save i(vvdd) i(vvdda) i(vvddc) v(xdut.xarr.xr15c15.q) v(xdut.xarr.xr0c0.q)

* ------------------------------------------------------------------------------
* Both states
* ------------------------------------------------------------------------------
.control
foreach value 0 1
  alterparam state=$value
  reset
  tran 2n 200n
  meas tran periphery avg i(vvdd)  from=150n to=200n
  meas tran array     avg i(vvdda) from=150n to=200n
  meas tran control   avg i(vvddc) from=150n to=200n
  meas tran cell_last find v(xdut.xarr.xr15c15.q) at=200n
  meas tran cell_first find v(xdut.xarr.xr0c0.q) at=200n
  let periphery_na = -1e9*periphery
  let array_na = -1e9*array
  let controller_na = -1e9*control
  let per_bit_na = (periphery_na + array_na + controller_na)/256
  echo "state = $value"
  print periphery_na array_na controller_na per_bit_na cell_last cell_first
  destroy all
end
.endc
.end
