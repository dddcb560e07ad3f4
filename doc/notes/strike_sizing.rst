Strike cases that no sizing mends
=================================

The strike row needs every read right after a 200 fC strike on each sensitive
node of cell (15, 15) in hold. Two cases in hold 1 have failed at every corner
since the first cut: qb2 struck up, and a struck down. The second follows
from b's hold level (see the note on b settling low). The attempts below
were made against both, together with q's recovery within 2 ns.

Attempt 1: the first cut
   2 wrong reads of 9 at tt, ss_hot and ff_hot and 3 at ss_cold and sf_cold
   (strike bench, schematic, CI run of 2026-12-23 06:16).

Attempt 2: a sizing search
   A single-cell deck (the cell alone, bitlines held at vdd through
   resistors, the nine strike cases, the hold operating point) was run for
   about 150 random sizings at tt and then for three local searches of 20
   to 40 sizings each at all five corners, scored on wrong reads, recovery
   past 2 ns, the write time at ss_cold and sf_cold and the hold leakage at
   ff_hot. It is an exploration deck and is not kept. One sizing read right
   in all nine cases at tt (p1 0.15/1.7 um, p2 0.15/0.66 um, n1 and n2
   1.19/0.13 um, p3 0.56/0.5 um, n3 0.54/0.5 um, p4 0.2/0.25 um, n4
   0.21/0.5 um, p5 0.15/4.2 um, n5 0.15/10.5 um), but it failed qb1 up and
   a down at ss_cold and sf_cold and qb1 and qb2 down at ff_hot, and its
   0.5 um NMOS leaked 59 nA (hold 0) and 46 nA (hold 1) at ff_hot. With
   every off NMOS at 0.13 um, no sizing found read right on qb2 up or a
   down at any corner. A single qb strike always drags q to mid-rail,
   because the pair that holds q in one state is the pair that fights it in
   the other (p3 against n4 in hold 1 and n4 against p3 in hold 0), so the
   cell lives on the struck node's own recovery, which b and a, floating at
   their leakage levels, leave weak.

Attempt 3: an idle bias on the write wordlines
   With wwl held at 0.1, 0.2 and 0.3 V in hold, b settles at 0.29, 0.34 and
   0.40 V at tt (0.23 V with none). A struck down still flips the cell at
   tt, ss_cold and sf_cold at every bias, and a cell holding 0 then leaks
   116, 317 and 842 nA at ff_hot (69 nA with none), since n7 conducts from
   the write bitline into b and q (single-cell deck).

Attempt 4: weak p1 and p2
   With p1 and p2 lengthened from 0.5 to 5 um, so that qb1 and qb2 rise
   more slowly while a is held below ground, a struck down still flips the
   cell at tt and sf_cold at every length, while a write of 0 at ss_cold
   slows from 0.57 to 6.0 ns. a stays below 0 V for about 2 ns after the
   strike (n6 holds it there against the strike's tail), far longer than
   p1 and p2 take to lift qb1 (single-cell deck).

The cell as built
   The off devices are now sized for leakage (n1, n2, n6, n7 and n8 at
   0.13 um, p5 and n5 at 3 um), which cuts a cell holding 0 from 69 to
   17 nA at ff_hot and costs the qb1-up case at tt and ss_cold and the
   qb1-down case at sf_cold. Strike bench, schematic, 200 fC, runs of
   2026-12-23 (``signoff sim signoff/kearam.toml strike --corner C``):

   =========  ============  ======================================
   Corner     Wrong reads   Cases
   =========  ============  ======================================
   tt         3 of 9        qb1 up, qb2 up, a down (hold 1)
   ss_cold    3 of 9        qb1 up, qb2 up, a down
   ss_hot     2 of 9        qb2 up, a down
   ff_hot     6 of 27       qb2 up, a down, read after 5 ns, 1 us
                            and 10 us
   sf_cold    4 of 9        qb1 up, qb2 up, a down, qb1 down
   =========  ============  ======================================

   q never returns to its band in the flipped cases, so the recovery figure
   is 15 ns (the whole run) at every corner. Of the cases that read right,
   q struck down in hold 1 is the slowest, 1.01 ns at tt, once the
   recovery is taken before the read (doc/notes/strike_recovery_window.rst;
   the 6.3 ns given here before was the read's own lift of q).

How long a write hardens the cell
   The hardening bench (``make hardened-bench``) writes 1, waits, strikes a
   down and reads. 10 us after the write b is still at 0.69 V (tt) and
   0.82 V (ff_hot) and the cell reads right; 1 ms after it b has fallen to
   0.55 V (tt) and 0.36 V (ff_hot) and the cell flips.

Status
   Unmet, with three recorded attempts after the first cut. The strike and
   recovery rows stand in the pending list with these figures. The fault
   lies in the topology's floating a and b at this supply, not in a size.
