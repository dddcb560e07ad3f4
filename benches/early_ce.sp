kearam early ce bench: standby cycles whose ce rises soon after their edge
* ==============================================================================
* early_ce.sp
* Standby entry cut short by an early ce
* ==============================================================================
* ce rises 0.3, 0.6, 1.0 and 2.0 ns after the edge that starts each of four
* standby cycles, and each is followed by a read of word 15 and a write of
* its inverse. The sleep and iso pulses are measured against each other,
* and dout is checked through every standby as in the macro bench.

.include benches/macro_deck.inc
.include benches/stimulus/early_ce.inc

* ------------------------------------------------------------------------------
* Sleep and iso pulses
* ------------------------------------------------------------------------------
* The first pulse of each is the reset standby before the first write.
.save v(xdut.iso) v(xdut.xsby.sleep) v(xdut.header_off) v(ce)
.meas tran sleep_rise1 when v(xdut.xsby.sleep)={vdd/2} rise=1
.meas tran sleep_fall1 when v(xdut.xsby.sleep)={vdd/2} fall=1
.meas tran iso_rise1   when v(xdut.iso)={vdd/2} rise=1
.meas tran iso_fall1   when v(xdut.iso)={vdd/2} fall=1
.meas tran sleep_rise2 when v(xdut.xsby.sleep)={vdd/2} rise=2
.meas tran sleep_fall2 when v(xdut.xsby.sleep)={vdd/2} fall=2
.meas tran iso_rise2   when v(xdut.iso)={vdd/2} rise=2
.meas tran iso_fall2   when v(xdut.iso)={vdd/2} fall=2
.meas tran sleep_rise3 when v(xdut.xsby.sleep)={vdd/2} rise=3
.meas tran sleep_fall3 when v(xdut.xsby.sleep)={vdd/2} fall=3
.meas tran iso_rise3   when v(xdut.iso)={vdd/2} rise=3
.meas tran iso_fall3   when v(xdut.iso)={vdd/2} fall=3
.meas tran sleep_rise4 when v(xdut.xsby.sleep)={vdd/2} rise=4
.meas tran sleep_fall4 when v(xdut.xsby.sleep)={vdd/2} fall=4
.meas tran iso_rise4   when v(xdut.iso)={vdd/2} rise=4
.meas tran iso_fall4   when v(xdut.iso)={vdd/2} fall=4
.meas tran iso_rise5   when v(xdut.iso)={vdd/2} rise=5
.meas tran iso_fall5   when v(xdut.iso)={vdd/2} fall=5

* trapezoidal steps capped at 0.1 ns, as benches/macro_deck.inc gives
.tran 1n 166n 0 0.1n
.end
