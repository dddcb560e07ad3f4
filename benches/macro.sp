kearam macro bench: checkerboard and inverse over 16 words at 100 MHz
* ==============================================================================
* macro.sp
* Whole-macro write and read of the checkerboard and its inverse
* ==============================================================================
* The critical row and column are storage cells and the rest hold loads. The
* controller runs as the kit's cell netlists. Errors are counted on the
* critical row and column only, since the other bits read hold loads.

.include benches/macro_deck.inc
.include benches/stimulus/macro.inc

* trapezoidal steps capped at 0.1 ns, as benches/macro_deck.inc gives
.tran 1n 676n 0 0.1n
.end
