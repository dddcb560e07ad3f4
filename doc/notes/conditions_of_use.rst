Clock duty and power-up outside the benches' conditions
=======================================================

Failure 1: a write of 1 at 40% duty
   At ss, 1.08 V, -40 C with res and cap at bcs and mismatch, a clock of
   40% duty (a 4 ns write enable) failed the first write of 1 into a cell
   long at 0. It read back 0 in one sample of five, and the same sample
   read right at 50% duty (runs by hand outside the project's benches;
   their date and netlist are not recorded in the project).

Cause
   The write enable lasts the clock's high phase, and every bench runs
   the clock at 50%.

Fix
   The datasheet gives the clock's duty cycle as 50 to 60% and states the
   failure at 40%.

Failure 2: a fast power-up ramp
   With the supplies ramped from 0 in 20 ns, rst_n low until 10 ns after
   the ramp and the first write 20 ns after it, the first writes of 1
   failed at ss_cold: 25 wrong bits, with the write rail lifted to only
   about 1.2 V (runs by hand outside the project's benches; their date and
   netlist are not recorded in the project). With the wake bench's 1 us
   ramp the same sequence reads right.

Cause
   The write rail's clamp reference charges through its small PMOS after
   the supply comes up, and is not at its level by the first write.

Fix
   The README and the datasheet give power-up as a condition of use: the
   supplies ramped over at least 1 us with rst_n low, and the first access
   at least 60 ns after the ramp ends, as the wake bench runs it.
