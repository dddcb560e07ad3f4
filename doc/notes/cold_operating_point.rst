Operating point fails at -40 C
==============================

Failure
   In the first clean-clone CI run the macro and access benches stopped at
   ss_cold with "Transient op failed, timestep too small", before any cycle
   ran.

Cause
   The benches set only q, qb1 and qb2 of each cell, so that the operating
   point would leave a and b at their leakage levels. At -40 C those nodes
   carry femtoamps, and with the controller and periphery in the same
   matrix the solver did not converge.

Fix
   The macro, access, energy and readpath benches set a and b of every cell
   too. The leakage bench, which runs only at ff_hot, and the strike bench,
   whose column-level circuit converges at ss_cold, keep the settled start.
   The decoder bench failed the same way at ss_cold until it too set every
   cell of the critical row and column; it now passes there.
