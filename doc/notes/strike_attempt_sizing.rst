Strike attempt: a sizing search, and the cell as built
======================================================

Row
   strike: 0 wrong reads after a 200 fC strike on each of the nine
   sensitive nodes of cell (15, 15) in hold, at every corner. The project's
   row strike_recovery (q back within 10% of its rail in 2 ns) shares it.

Starting point: the first cut
   2 wrong reads of 9 at tt, ss_hot and ff_hot and 3 at ss_cold and sf_cold
   (strike bench, schematic, CI run of 2026-12-23 06:16). qb2 struck up and
   a struck down in hold 1 flip the cell at every corner.

What was run
   A single-cell deck: the cell alone, its bitlines held at vdd through
   resistors, the hold operating point, and the nine strike cases of the
   strike bench with its current model. About 150 random sizings at tt,
   then three local searches of 20 to 40 sizings each at tt, ss_cold,
   ss_hot, ff_hot and sf_cold, scored on wrong reads, q's recovery past
   2 ns, the write time at ss_cold and sf_cold and the hold leakage at
   ff_hot. It was an exploration deck and is not kept; its figures were
   recorded on 2026-12-23.

Figures
   One sizing read right in all nine cases at tt: p1 0.15/1.7 um, p2
   0.15/0.66 um, n1 and n2 1.19/0.13 um, p3 0.56/0.5 um, n3 0.54/0.5 um,
   p4 0.2/0.25 um, n4 0.21/0.5 um, p5 0.15/4.2 um, n5 0.15/10.5 um. It
   failed qb1 up and a down at ss_cold and sf_cold and qb1 and qb2 down at
   ff_hot, and its 0.5 um NMOS leaked 59 nA (hold 0) and 46 nA (hold 1) a
   cell at ff_hot, against the 10 nA a bit of the standby leakage row. With
   every off NMOS at 0.13 um, no sizing read right on qb2 up or a down at
   any corner.

Analysis
   A single qb strike always drags q to mid-rail, because the pair that
   holds q in one state is the pair that fights it in the other (p3
   against n4 in hold 1, n4 against p3 in hold 0). The cell then lives on
   the struck node's own recovery, which a and b, floating at their
   leakage levels in hold, leave weak. The sizes that read right at tt do
   it with 0.5 um NMOS that leak five times the row's budget, and the
   slow cold corners and ff_hot still flip.

The cell as built
   The off devices are sized for leakage (n1, n2, n6, n7 and n8 at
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

   With the drawn core the bench gives 3 of 9 at tt, ss_cold, ss_hot and
   sf_cold and 6 of 27 at ff_hot (CI run of 2026-12-24 05:47). q never
   returns to its band in the flipped cases, so the recovery figure is
   15 ns, the whole run, at every corner. Of the cases that read right, q
   struck down in hold 1 is the slowest, 1.01 ns at tt, with the recovery
   taken before the read (doc/notes/strike_recovery_window.rst).

Result
   Unmet. No sizing within the specified cell reads right in all cases at
   all corners, and the best at tt costs five times the leakage row.
