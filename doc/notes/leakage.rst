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

Attempt 1: cell devices
   n6 and n7 are at 0.13 um, p3 and p4 at 0.5 um. n1 and n2 stay at
   0.25 um, because at 0.13 um the write of 1 fails at -40 C (their higher
   threshold leaves them off with b at 0.5 V). A cell holding 0 now leaks
   about 65 nA at ff_hot, from 88 nA. The CI run of 2026-12-23 06:16 gave
   101.5 nA a bit with every cell at 0 and 39.4 nA at 1. Of this, the
   controller drew 2.7 to 3.2 uA, the periphery supply 5.2 to 11.2 uA and
   the array supply 1.7 to 12.1 uA.

Attempt 2: standby state
   A rising edge that finds ce low now enters standby. Headers cut the
   supply of the controller, the column periphery, the decoder, the replica
   timing and the wordline drivers. Clamps on the unheaded supply hold the
   wordlines, the precharge enable and the write data enable low, so the
   precharge devices and the write drivers' pull-ups hold every bitline at
   vdd. The output latches stay on, built of long PMOS and NMOS at
   0.13 um. The headed rails settle within 2 us at ff_hot (vddp at 25 mV,
   the wordline rail at 7 mV, the controller rail at 8 mV), so the bench
   now runs for 3 us and averages the last 0.5 us, where no rail moves by
   more than a microvolt.

   The schematic gave the figures below at ff_hot (``signoff sim
   signoff/kearam.toml leakage --corner ff_hot``). The array part is the
   cells' own supply. The periphery part holds the always-on parts, the
   headers' leakage and the current that the bitlines feed into the cells
   through n7 and n8, which is about 5.7 uA of the difference between the
   two states.

   .. list-table::
      :header-rows: 1

      * - Cells hold
        - Array (uA)
        - Periphery (uA)
        - Controller (uA)
        - Per bit (nA)
      * - 0
        - 12.08
        - 6.83
        - 0.055
        - 74.1
      * - 1
        - 1.70
        - 1.16
        - 0.055
        - 11.4

   The controller fell from about 3 uA to 55 nA, the leakage of its three
   header units. With every cell at 1 the macro draws 2.92 uA against the
   2.56 uA allowed. With every cell at 0 the cells' own leakage and their
   bitline leakage, about 17.8 uA, hold the row far over its limit, so the
   row depends on the cell sizing.

   At tt the headed rails fall only about 0.1 V in 3 us, so the headers
   still pass less than their settled current and the bench prints a
   lower bound there: 0.98 nA a bit with every cell at 0 and 0.16 nA at 1
   (an earlier version of the headers and of the deck).

Attempt 3: the cell
   A single-cell deck at ff_hot with the bitlines held at vdd split the
   hold-0 leakage by device: n1 and n2 at 0.25 um took 36 nA, the read
   device n8 at 0.15/1.5 um 15 nA from the read bitline (this kit's NMOS
   leaks more at long channels), and the long p5 and n5 a few nA of gate
   leakage each (about 9 nA/um2). With n1, n2, n6, n7 and n8 at 0.13 um and
   p5, n5 at 3 um, a cell leaks 17 nA holding 0 and 6.6 nA holding 1 at
   ff_hot, from 69 and 6.7 nA. n8 at minimum size reads with 40 to 95 uA
   over the corners, about five times the old current, with q bumping under
   0.11 V. The write of 1 through n1 and n2 at 0.13 um needs the write rail's
   higher lift at 1.08 V (see the write rail note). Holding 0, the cell is
   still about three times the 6 nA that the macro's budget allows it; the
   rest is n1, n2 and n7 at their minimum useful widths, n8 and the gate
   leakage of the output stage.

   With this cell and the drawn core in the macro, the leakage bench at
   ff_hot gave the figures below (``signoff sim signoff/kearam.toml leakage
   --corner ff_hot``, run of 2026-12-23 13:02; the core's extraction, the
   rest schematic).

   .. list-table::
      :header-rows: 1

      * - Cells hold
        - Array (uA)
        - Periphery (uA)
        - Controller (uA)
        - Per bit (nA)
      * - 0
        - 3.16
        - 2.27
        - 0.055
        - 21.4
      * - 1
        - 1.86
        - 0.87
        - 0.055
        - 10.9

   The array part fell from 12.08 to 3.16 uA and the periphery part, which
   carries the bitlines' leakage into the cells, from 6.83 to 2.27 uA.
   The row is still missed in both states.

Status
   Unmet after three recorded attempts. The row stands in the pending list
   with 21.4 nA a bit (every cell at 0). What is left is the cells' own
   subthreshold leakage at 125 C at full supply, with every off device at
   its minimum useful size; a lower array supply in standby is the
   remaining lever, and it was not tried, since it would also lower the
   charge that a strike in standby needs to flip a cell.
