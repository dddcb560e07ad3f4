* ==============================================================================
* kearam_out_latch.sp
* Set-reset output latch and dout buffer
* ==============================================================================

.subckt kearam_out_latch out1_n out0_n rst_n dout vdd vss

* ------------------------------------------------------------------------------
* Input buffers
* ------------------------------------------------------------------------------
* Buffer both amplifier outputs before the latch. A NAND input driven straight
* from the amplifier loads it differently with q high or low, which moved the
* decision threshold by several millivolts from one read to the next. The
* first stage is ratioed low so the dip of the losing output does not trip it.

xmb1n   set      out1_n  vss      vss  sg13_lv_nmos  w=0.60u  l=0.13u  ng=1  ad=0.204p  as=0.204p  pd=1.88u  ps=1.88u  $ strong pull-down, low threshold
xmb1p   set      out1_n  vdd      vdd  sg13_lv_pmos  w=0.20u  l=0.13u  ng=1  ad=0.068p  as=0.068p  pd=1.08u  ps=1.08u  $ weak pull-up, low threshold
xmb0n   clear    out0_n  vss      vss  sg13_lv_nmos  w=0.60u  l=0.13u  ng=1  ad=0.204p  as=0.204p  pd=1.88u  ps=1.88u  $ same as xmb1n, equal amplifier loads
xmb0p   clear    out0_n  vdd      vdd  sg13_lv_pmos  w=0.20u  l=0.13u  ng=1  ad=0.068p  as=0.068p  pd=1.08u  ps=1.08u  $ same as xmb1p
xmc1n   set_n    set     vss      vss  sg13_lv_nmos  w=0.42u  l=0.13u  ng=1  ad=0.143p  as=0.143p  pd=1.52u  ps=1.52u  $ drives one NAND input
xmc1p   set_n    set     vdd      vdd  sg13_lv_pmos  w=0.64u  l=0.13u  ng=1  ad=0.218p  as=0.218p  pd=1.96u  ps=1.96u  $ drives one NAND input
xmc0n   clear_n  clear   vss      vss  sg13_lv_nmos  w=0.42u  l=0.13u  ng=1  ad=0.143p  as=0.143p  pd=1.52u  ps=1.52u  $ drives one NAND input
xmc0p   clear_n  clear   vdd      vdd  sg13_lv_pmos  w=0.64u  l=0.13u  ng=1  ad=0.218p  as=0.218p  pd=1.96u  ps=1.96u  $ drives one NAND input

* ------------------------------------------------------------------------------
* q = !(set_n & q_n)
* ------------------------------------------------------------------------------

xms1p   q        set_n   vdd      vdd  sg13_lv_pmos  w=0.60u  l=0.13u  ng=1  ad=0.204p  as=0.204p  pd=1.88u  ps=1.88u  $ sets q in one stage delay
xms2p   q        q_n     vdd      vdd  sg13_lv_pmos  w=0.60u  l=0.13u  ng=1  ad=0.204p  as=0.204p  pd=1.88u  ps=1.88u  $ holds q
xms1n   q        set_n   set_mid  vss  sg13_lv_nmos  w=0.80u  l=0.13u  ng=1  ad=0.272p  as=0.272p  pd=2.28u  ps=2.28u  $ two in series, matches the pull-up
xms2n   set_mid  q_n     vss      vss  sg13_lv_nmos  w=0.80u  l=0.13u  ng=1  ad=0.272p  as=0.272p  pd=2.28u  ps=2.28u  $ two in series, matches the pull-up

* ------------------------------------------------------------------------------
* q_n = !(clear_n & rst_n & q)
* ------------------------------------------------------------------------------

xmr1p   q_n      clear_n vdd      vdd  sg13_lv_pmos  w=0.60u  l=0.13u  ng=1  ad=0.204p  as=0.204p  pd=1.88u  ps=1.88u  $ clears in one stage delay
xmr2p   q_n      rst_n   vdd      vdd  sg13_lv_pmos  w=0.60u  l=0.13u  ng=1  ad=0.204p  as=0.204p  pd=1.88u  ps=1.88u  $ asynchronous clear
xmr3p   q_n      q       vdd      vdd  sg13_lv_pmos  w=0.60u  l=0.13u  ng=1  ad=0.204p  as=0.204p  pd=1.88u  ps=1.88u  $ holds q_n
xmr1n   q_n      clear_n clear_hi vss  sg13_lv_nmos  w=0.80u  l=0.13u  ng=1  ad=0.272p  as=0.272p  pd=2.28u  ps=2.28u  $ three in series, slow side only sets q
xmr2n   clear_hi rst_n   clear_lo vss  sg13_lv_nmos  w=0.80u  l=0.13u  ng=1  ad=0.272p  as=0.272p  pd=2.28u  ps=2.28u  $ three in series
xmr3n   clear_lo q       vss      vss  sg13_lv_nmos  w=0.80u  l=0.13u  ng=1  ad=0.272p  as=0.272p  pd=2.28u  ps=2.28u  $ three in series

* ------------------------------------------------------------------------------
* dout buffer
* ------------------------------------------------------------------------------

xmon    dout     q_n     vss      vss  sg13_lv_nmos  w=1.20u  l=0.13u  ng=2  ad=0.228p  as=0.408p  pd=1.96u  ps=3.76u  $ one D pin and 10 fF in about 100 ps
xmop    dout     q_n     vdd      vdd  sg13_lv_pmos  w=1.80u  l=0.13u  ng=2  ad=0.342p  as=0.612p  pd=2.56u  ps=4.96u  $ balanced rise and fall

.ends kearam_out_latch
