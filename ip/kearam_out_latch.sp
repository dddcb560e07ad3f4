* ==============================================================================
* kearam_out_latch.sp
* Set-reset output latch and dout buffer, always on
* ==============================================================================
* The latch keeps dout through standby, so every device that is off in
* standby is a PMOS at 0.25 um or a narrow NMOS at 0.13 um. The PMOS were
* 0.5 um long at twice the width, for the same drive and leakage (the kit's
* PMOS passes about the same on-current per nA at 0.25 um), with four times
* the gate area: every read swings set_n or clear_n, and every changed bit
* q and q_n, so the dearest read spent about 0.26 pJ more in the latches
* (doc/notes/read_energy.rst). The set_n and clear_n pull-ups are on in
* standby, so they are short.

.subckt kearam_out_latch out1_n out0_n rst_n iso dout vdd vss

* ------------------------------------------------------------------------------
* Isolating input stages: set = !(out1_n | iso)
* ------------------------------------------------------------------------------
* Both amplifier outputs are buffered before the latch. A NAND input driven
* straight from the amplifier loads it differently with q high or low, which
* moved the decision threshold by several millivolts from one read to the
* next. The stage is ratioed low so the dip of the losing output does not
* trip it. iso holds set and clear low while the amplifiers are unpowered,
* and the pull-down on the amplifier output then sees no drain bias.

xmb1n   set      out1_n  vss      vss  sg13_lv_nmos  w=0.60u  l=0.13u  ng=1  ad=0.204p  as=0.204p  pd=1.88u  ps=1.88u  $ strong pull-down, low threshold
xmb1p   set      out1_n  s1       vdd  sg13_lv_pmos  w=0.20u  l=0.13u  ng=1  ad=0.068p  as=0.068p  pd=1.08u  ps=1.08u  $ weak pull-up, same amplifier load as before
xmb1s   s1       iso     vdd      vdd  sg13_lv_pmos  w=0.60u  l=0.50u  ng=1  ad=0.204p  as=0.204p  pd=1.88u  ps=1.88u  $ off in standby
xmb1c   set      iso     vss      vss  sg13_lv_nmos  w=0.30u  l=0.13u  ng=1  ad=0.102p  as=0.102p  pd=1.28u  ps=1.28u
xmb0n   clear    out0_n  vss      vss  sg13_lv_nmos  w=0.60u  l=0.13u  ng=1  ad=0.204p  as=0.204p  pd=1.88u  ps=1.88u  $ same as xmb1n, equal amplifier loads
xmb0p   clear    out0_n  s0       vdd  sg13_lv_pmos  w=0.20u  l=0.13u  ng=1  ad=0.068p  as=0.068p  pd=1.08u  ps=1.08u  $ same as xmb1p
xmb0s   s0       iso     vdd      vdd  sg13_lv_pmos  w=0.60u  l=0.50u  ng=1  ad=0.204p  as=0.204p  pd=1.88u  ps=1.88u
xmb0c   clear    iso     vss      vss  sg13_lv_nmos  w=0.30u  l=0.13u  ng=1  ad=0.102p  as=0.102p  pd=1.28u  ps=1.28u

xmc1n   set_n    set     vss      vss  sg13_lv_nmos  w=0.30u  l=0.13u  ng=1  ad=0.102p  as=0.102p  pd=1.28u  ps=1.28u
xmc1p   set_n    set     vdd      vdd  sg13_lv_pmos  w=0.30u  l=0.13u  ng=1  ad=0.102p  as=0.102p  pd=1.28u  ps=1.28u
xmc0n   clear_n  clear   vss      vss  sg13_lv_nmos  w=0.30u  l=0.13u  ng=1  ad=0.102p  as=0.102p  pd=1.28u  ps=1.28u
xmc0p   clear_n  clear   vdd      vdd  sg13_lv_pmos  w=0.30u  l=0.13u  ng=1  ad=0.102p  as=0.102p  pd=1.28u  ps=1.28u

* ------------------------------------------------------------------------------
* q = !(set_n & q_n)
* ------------------------------------------------------------------------------

xms1p   q        set_n   vdd      vdd  sg13_lv_pmos  w=0.40u  l=0.25u  ng=1  ad=0.136p  as=0.136p  pd=1.48u  ps=1.48u  $ sets q
xms2p   q        q_n     vdd      vdd  sg13_lv_pmos  w=0.30u  l=0.25u  ng=1  ad=0.102p  as=0.102p  pd=1.28u  ps=1.28u  $ holds q
xms1n   q        set_n   set_mid  vss  sg13_lv_nmos  w=0.30u  l=0.13u  ng=1  ad=0.102p  as=0.102p  pd=1.28u  ps=1.28u
xms2n   set_mid  q_n     vss      vss  sg13_lv_nmos  w=0.30u  l=0.13u  ng=1  ad=0.102p  as=0.102p  pd=1.28u  ps=1.28u

* ------------------------------------------------------------------------------
* q_n = !(clear_n & rst_n & q)
* ------------------------------------------------------------------------------

xmr1p   q_n      clear_n vdd      vdd  sg13_lv_pmos  w=0.40u  l=0.25u  ng=1  ad=0.136p  as=0.136p  pd=1.48u  ps=1.48u  $ clears
xmr2p   q_n      rst_n   vdd      vdd  sg13_lv_pmos  w=0.30u  l=0.25u  ng=1  ad=0.102p  as=0.102p  pd=1.28u  ps=1.28u  $ asynchronous clear
xmr3p   q_n      q       vdd      vdd  sg13_lv_pmos  w=0.30u  l=0.25u  ng=1  ad=0.102p  as=0.102p  pd=1.28u  ps=1.28u  $ holds q_n
* three in series on the read-1 path
xmr1n   q_n      clear_n clear_hi vss  sg13_lv_nmos  w=0.60u  l=0.13u  ng=1  ad=0.204p  as=0.204p  pd=1.88u  ps=1.88u
xmr2n   clear_hi rst_n   clear_lo vss  sg13_lv_nmos  w=0.60u  l=0.13u  ng=1  ad=0.204p  as=0.204p  pd=1.88u  ps=1.88u
xmr3n   clear_lo q       vss      vss  sg13_lv_nmos  w=0.60u  l=0.13u  ng=1  ad=0.204p  as=0.204p  pd=1.88u  ps=1.88u

* ------------------------------------------------------------------------------
* dout buffer
* ------------------------------------------------------------------------------

xmon    dout     q_n     vss      vss  sg13_lv_nmos  w=0.60u  l=0.13u  ng=1  ad=0.204p  as=0.204p  pd=1.88u  ps=1.88u  $ one D pin and 10 fF in about 0.15 ns
xmop    dout     q_n     vdd      vdd  sg13_lv_pmos  w=0.60u  l=0.25u  ng=1  ad=0.204p  as=0.204p  pd=1.88u  ps=1.88u

.ends kearam_out_latch
