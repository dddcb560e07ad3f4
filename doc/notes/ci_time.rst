CI run time
===========

Failure
   The macro bench took 20.5 minutes at tt run alone (``signoff sim macro
   --corner tt``), over the 20 minutes allowed to one CI run, and a readpath
   sample took 0.83 minutes, so the 200 samples of the read-margin rows took
   about 167 of the run's CPU minutes.

Cause
   ngspice spends about 90% of these runs loading the matrix, that is,
   evaluating the PSP devices: 21.6 ms a Newton iteration for the macro's
   3906 devices and 7.4 ms for the readpath's 1339. The step count is set by
   the truncation error. Raising abstol, vntol, itl4 or rshunt changed
   neither the accepted (862) nor the rejected (243) time points of an 80 ns
   macro window.

Fix
   The macro deck integrates with the trapezoidal rule, which took 28% fewer
   iterations on the 80 ns window. The five corners then ran at once, with
   three readpath runs beside them, in 17.4 minutes each, with 0 errors at
   every corner (``signoff sim macro``). In the clean-clone CI run of
   2026-12-23 06:16 a macro corner took 14.7 to 15.7 minutes.

   The readpath deck gives columns 0 to 14 no output latch, since the margin
   is taken on column 15 alone and those amplifiers only load and kick the
   reference. The deck falls from 1339 to 1039 devices and a sample from
   0.83 to 0.59 minutes alone, or 0.71 minutes with eight runs at once
   (0.57 minutes on average over the five corners in the same CI run). With
   40 samples at tt the margins are 101.4 mV (read 0) and 127.1 mV (read 1),
   against 105.0 mV and 128.9 mV before. The mismatch draw of every device
   after the removed ones changes, so the two sets of samples differ.

Not taken
   Trapezoidal integration in the readpath deck. Against a run at reltol
   1e-4, where gear and trapezoidal agree within 1 mV, it moved the read-0
   margin of one sample by 11 mV, while gear at the default tolerance was
   within 2 mV.
