kearam March C- bench: 161 cycles with no standby between elements
* ==============================================================================
* march_plain.sp
* The macro deck under March C- with no standby
* ==============================================================================
* The pattern of the march bench without its standby cycles, so that the
* deck runs 1.6 us of back-to-back accesses. Same deck and integration as
* the macro bench.

.include benches/macro_deck.inc
.include benches/stimulus/march_plain.inc

* trapezoidal steps capped at 0.1 ns, as benches/macro_deck.inc gives
.tran 1n 1616n 0 0.1n
.end
