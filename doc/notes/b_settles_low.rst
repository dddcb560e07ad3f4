Node b settles low in hold 1
============================

Failure
   In the strike bench at tt, 200 fC, two of the nine strikes flip cell
   (15, 15): qb2 struck upward and a struck downward, both in hold 1.

Cause
   The cell is meant to hold b high in hold 1, charged by leakage through
   n5 from q and through n7 from the write bitline at vdd, so that n1 and n2
   hold qb1 and qb2 low. In this kit b settles at 0.24 V at tt (0.23 V at
   ss, -40 C; 0.34 V at ff, 125 C), whatever the write bitline's idle level
   and whatever the sizes of n5, n7, n1 and n2 tried (each moved it by under
   20 mV). n1 and n2 are then nearly off. When a strike turns p1 and p2 on,
   or lifts qb2, nothing pulls qb1 and qb2 back, and q flips.

Status
   Not fixed. This is the first recorded attempt at the strike row; the row
   stands in the pending list with its figure.
