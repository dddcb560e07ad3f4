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

Failure 2
   With the plain StrongARM amplifier the access bench again stops at
   ss_cold with "Transient op failed, timestep too small" after gmin and
   source stepping fail (``signoff sim access --corner ss_cold``). The same
   deck's operating point converges in 34 s with the former amplifier in
   place of the new one, and the readpath bench converges at ss_cold with
   the new one. The former amplifier's 4 um tail alone did not restore
   convergence. The macro bench was not run at ss_cold, and it may stop the
   same way.

Status
   Open. The former amplifier's kickback and drain-node devices gave its
   inputs and drain nodes gate-leakage paths that the plain amplifier lacks,
   which may be what the solver missed, but no run has shown it.

Failure 3: the controller's new data hold
   With din_q held in read cycles (doc/notes/read_energy.rst, attempt 4)
   the macro and access benches at ss_cold stopped again with "Transient
   op failed, timestep too small" before any cycle ran (clean-clone CI run
   of 2026-12-23 19:32). The controller's data muxes now select on
   NAND(ce, we) in place of ce, which holds the same state at time zero.

Cause
   Not isolated. A plain operating point (``.op``, which ignores the .ic
   lines) of the same access deck converged; only the transient operating
   point, which holds the cells' nodes at their .ic values, failed.

Fix
   The macro and access decks put a 1 TOhm shunt on every node
   (``.option rshunt=1e12``), 1 pA a volt. Runs by hand of the failing
   access deck with a 1 ns transient: the operating point failed after
   144 s without the shunt and with gmin at 1e-13, and converged in 26 s
   with the shunt, in 159 s with the Sparse solver in place of KLU and in
   20 s with the .ic lines as .nodeset lines. The shunt keeps the cells'
   states forced and draws about 5 nA over the whole deck, which moves no
   timing or function figure; the leakage bench, which runs at ff_hot
   only, has none.
