kearam march bench: March C- over 16 words at 100 MHz, standby between elements
* ==============================================================================
* march.sp
* Whole-macro March C-, the macro deck under a longer pattern
* ==============================================================================
* The critical row and column are storage cells and the rest hold loads. The
* controller runs as the kit's cell netlists. Errors are counted on the
* critical row and column only, since the other bits read hold loads. It
* runs the macro bench's deck and integration with 166 cycles in place of
* 67, so that they are tried on a pattern longer than the bench's own;
* `make march-bench` runs it at every corner.

.include benches/macro_deck.inc
.include benches/stimulus/march.inc

* trapezoidal steps capped at 0.1 ns, as benches/macro_deck.inc gives
.tran 1n 1666n 0 0.1n
.end
