Strike cases that no sizing mends
=================================

The strike row needs every read right after a 200 fC strike on each sensitive
node of cell (15, 15) in hold. Three cases in hold 1 fail: qb2 struck up and
a struck down at every corner, and qb1 struck up at tt and the cold corners.
The second follows from b's hold level (doc/notes/b_settles_low.rst). The
project's row strike_recovery shares the cause. Three attempts after the
first cut, each in its own record:

- doc/notes/strike_attempt_sizing.rst: about 150 random sizings and three
  local searches of the cell alone, and the cell as built with its strike
  figures per corner.
- doc/notes/strike_attempt_wwl_bias.rst: an idle bias of 0.1 to 0.3 V on
  the write wordlines.
- doc/notes/strike_attempt_weak_pullup.rst: p1 and p2 lengthened up to 5 um.

Hold supply and write device type (design review, R21)
   The cell as built, alone, with its supply and both bitlines at vc and the
   nine 200 fC cases, at tt, ss_cold, ff_hot and sf_cold (runs of the design
   review):

   ======  =================================================  ================
   vc (V)  Cases wrong 10 ns after the strike                 ff_hot, hold 1 /
                                                              hold 0 (nA)
   ======  =================================================  ================
   1.32    qb1 up, qb2 up, a down (qb1 up passes at ff_hot)   6.6 / 13.1
   1.08    the same                                           5.8 / 9.1
   0.8     the same, and qb2 down at ss_cold and sf_cold      4.9 / 7.2
   0.6     five cases at tt                                   4.2 / 6.3
   0.5     five at tt; q up flips late at ff_hot              3.9 / 5.8
   ======  =================================================  ================

   b in hold 1 and a in hold 0 sit at their leakage levels at every supply,
   so a lower hold supply makes the weak feedback no stronger. With n6 a
   PMOS on a complementary wordline the a-down case is gone, but qb1 up and
   qb2 up still flip (tt, ss_cold; qb2 up at ff_hot).

How long a write hardens the cell
   The hardening bench (``make hardened-bench``) writes 1, waits, strikes a
   down and reads. 10 us after the write b is still at 0.69 V (tt) and
   0.82 V (ff_hot) and the cell reads right; 1 ms after it b has fallen to
   0.55 V (tt) and 0.36 V (ff_hot) and the cell flips.

Status
   Out of reach with the specified cell at 1.08 to 1.32 V: three recorded
   attempts, the design review's hold-supply and PMOS-n6 runs, and its R10
   and R11. The strike bench still runs and prints every case; the strike
   and strike_recovery rows stand in the pending list with their figures.
   The fault lies in the topology's floating a and b, not in a size.
