The strike bench timed the read, not the recovery
=================================================

Failure
   The strike bench gave qb1 struck down in hold 0 a recovery of 6.56 ns
   at tt and 6.33 ns at ff_hot, and qb2 struck down in hold 0 5.93 ns at
   ff_hot, although q of those cases is back within 10% of its rail about
   0.3 ns after the strike.

Cause
   The recovery was the last time that q is out of its band in the whole
   run, read included. The read of row 15 from the edge at 10.4 ns lifts q
   of a cell holding 0 to about 0.15 V at tt, over the 0.12 V band, so the
   read's own bump was counted as the strike's.

Fix
   The recovery is taken before the read starts. A case still out of its
   band when the read starts is taken over the whole run, and one never
   back counts as 15 ns, as before. With the change the cases that read
   right recover in at most 1.01 ns at tt (q struck down in hold 1,
   extracted core, signoff sim of 2026-12-24), and the strike_recovery row
   stays at 15 ns, set by the flipped cases.
