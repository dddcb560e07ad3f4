Read-path offset staircase
==========================

Failure 1
   With the margin script deciding each read 0.3 ns after sense enable, 3 of
   12 samples stopped as undecided: a read near the amplifier's offset
   resolves late.

Fix 1
   The script takes each read's decision just before sense enable falls,
   when the output latch has taken whatever the amplifier gave.

Failure 2
   With a staircase of 2 uA steps the offsets of 12 samples fell into two
   clusters about 86 mV apart, since every flip landed midway between the
   same two steps.

Fix 2
   The staircase is finer where the flips fall (0.5 uA steps from 3.5 uA to
   5.5 uA, about 22 mV of input a step at tt) and coarse outside, which
   still covers the corners. The remaining step adds about 6 mV rms to the
   offset spread, which makes the 3 sigma figure conservative.
