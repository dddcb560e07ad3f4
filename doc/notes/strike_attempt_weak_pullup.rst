Strike attempt: weak p1 and p2
==============================

Row
   strike, and the project's strike_recovery, as in the sizing attempt
   (doc/notes/strike_attempt_sizing.rst).

Idea
   A struck down flips the cell holding 1 because a, pulled below ground,
   turns p1 and p2 on hard and they lift qb1 and qb2. Longer p1 and p2
   lift them more slowly, so that a could return before qb1 and qb2 pass
   the switching point.

What was run
   The single-cell deck of the sizing attempt with p1 and p2 lengthened
   from 0.5 um up to 5 um, the nine cases at tt, ss_cold and sf_cold, and
   the cell's write of 0 at ss_cold.
   Exploration runs recorded on 2026-12-23; the deck is not kept.

Figures
   At every length up to 5 um a struck down still flips the cell at tt and
   sf_cold. The write of 0 at ss_cold slows from 0.57 ns (0.5 um) to
   6.0 ns (5 um), past the write's 4 ns pulse.

Analysis
   a stays below 0 V for about 2 ns after the strike, since n6 holds it
   there against the strike's tail, which is longer than even 5 um long
   p1 and p2 take to lift qb1. p1 and p2 also pull qb1 and qb2 up in a
   write of 0, so that write slows tenfold before the strike case moves.

Result
   Unmet, and the write of 0 fails its time first: not built.
