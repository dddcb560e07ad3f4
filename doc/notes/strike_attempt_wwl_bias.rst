Strike attempt: an idle bias on the write wordlines
===================================================

Row
   strike, and the project's strike_recovery, as in the sizing attempt
   (doc/notes/strike_attempt_sizing.rst).

Idea
   b floats at its leakage level in hold 1 (0.23 V at tt in the
   single-cell deck), so n1 and n2, whose gates it drives, hold qb1 and
   qb2 barely. An idle bias on the write wordline turns n7 slightly on,
   so the write bitline at vdd lifts b in hold and strengthens that
   feedback against a struck down.

What was run
   The single-cell deck of the sizing attempt, with wwl held at 0.1, 0.2
   and 0.3 V through the hold and the strike, the nine cases at tt,
   ss_cold and sf_cold, and the hold current at ff_hot. Exploration runs
   recorded on 2026-12-23; the deck is not kept.

Figures
   ========  =================  ===========================  =================
   wwl (V)   b in hold 1, tt    a struck down, hold 1        Hold 0 at ff_hot
   ========  =================  ===========================  =================
   0         0.23 V             flips at tt, ss_cold, sf_cold  69 nA
   0.1       0.29 V             flips at tt, ss_cold, sf_cold  116 nA
   0.2       0.34 V             flips at tt, ss_cold, sf_cold  317 nA
   0.3       0.40 V             flips at tt, ss_cold, sf_cold  842 nA
   ========  =================  ===========================  =================

   The leakage column is the cell with the sizes of that time (69 nA
   holding 0 before the off devices were sized for leakage).

Analysis
   The bias lifts b by only 60 to 170 mV, which leaves n1 and n2 too
   weak to hold qb1 against a struck down at the slow cold corners and at
   tt. Holding 0, the biased n7 conducts from the write bitline at vdd
   into b and on into q, so the cell's hold current grows twelvefold at
   0.3 V.

Result
   Unmet, and the bias costs the leakage row far more than it buys: not
   built.
