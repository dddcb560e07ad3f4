Standby leakage over the limit
==============================

Failure
   The leakage bench at ff_hot gave 142 nA a bit with every cell at 0 and
   35 nA at 1, against 10 nA, with the cell's off devices at 0.25 um.

Cause
   This kit's low-voltage NMOS leaks more at 0.25 um to 1.5 um than at
   0.13 um: at ff, 1.32 V, 125 C a 1 um device leaks 7 nA at 0.13 um, 30 nA
   at 0.25 um and 47 nA at 0.5 um (a DC run of single devices). The plan's
   rule of long channels for every off device raised the NMOS leakage
   instead of lowering it. PMOS leakage does fall with length (15, 3.0 and
   1.6 nA at the same lengths). A cell holding 0 leaks through n1, n2, n7
   and the read device n8, and n7 and n8 draw their share from the
   bitlines, which the periphery holds at vdd.

Fix so far
   n6 and n7 are at 0.13 um, p3 and p4 at 0.5 um. n1 and n2 stay at
   0.25 um, because at 0.13 um the write of 1 fails at -40 C (their higher
   threshold leaves them off with b at 0.5 V). A cell holding 0 now leaks
   about 65 nA at ff_hot, from 88 nA. The row stands in the pending list with
   its figure; this is the first recorded attempt.
