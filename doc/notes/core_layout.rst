Drawn core: rules, wire load, reference ratio and the cold write
================================================================

Every figure here is from the extracted core (signoff extract, Magic,
capacitance only) or from the core bench on it.

Failure 1
   The first drawing failed three rule groups of the kit's KLayout deck.
   Metal1 under a lone Via1 on a gate was 0.29 um square, and a 0.15 um
   device's drain strip with its via pad covered 0.087 um2, under the
   0.09 um2 of M1.d. A track or line with a single via failed M3.d and M4.d
   in the same way. The kit's ntap1 PCell draws nBuLay, which failed NBL.a
   where two taps met and NBL.e against a nearby N+ diffusion.

Fix
   Metal1 under every Via1 is 0.31 um square, and every track and line is
   at least 0.6 um long. The NWell tap is the ntap1 PCell's shapes without
   the buried layer. DRC then found no error and LVS matched.

Failure 2
   In that drawing every Metal3 track ran across the whole 47 um cell and
   every net that needed both channels rose at the end of the row. The
   wire load was 240 fF on rbl, 325 fF on wbl and 454 fF on ref, against
   9.6 fF of wire in the level netlists, and the inner nets a and b each
   carried about 30 fF.

Fix
   A track now runs only from its first via to its last. A net on both
   channels rises through a gap in the row near the middle of its contacts.
   Each column line sits at the middle of the vias that it serves, the
   lines are 2 um apart, and vss runs between the two bitlines' tracks. The
   cell row keeps qb1's devices together at one end and qb2's toward the
   other, with n8, n6 and n7 beside the column lines. The wire load is now
   44 fF on rbl, 68 fF on wbl, 110 fF on ref besides the pad, and 6.2, 8.8,
   8.6 and 15.6 fF on qb1, qb2, a and b of cell row 15.

Failure 3
   The first core bench at tt read every word as 1 (32 of 32 reads high).
   With 8 reference cells the reference must fall at half the rate of a
   bitline reading 0, which takes a reference track of about 16 bitlines.
   The 11 um pad was sized for the schematic's bitline of about 25 fF, and
   against the drawn bitline ref fell 0.40 V by sense enable while a
   bitline reading 0 fell 0.33 V.

Fix
   The pad in ip/kearam_core.sp was raised so that ref is about 16 drawn
   bitlines, 23 um square for the 59 fF bitline and now 20 um square (about
   600 fF) for the 44 fF one. With the 23 um pad, a six-cycle cut of the
   core bench at tt read every word right, with rbl 123 mV below ref at
   sense enable for a read of 0 and 104 mV above it for a read of 1.

Failure 4
   At ss_cold the full core bench gave 16 errors of 32: a write of 1 never
   completed in row 0, since qb1 fell from 1.2 V to only 0.65 V in the 4 ns
   wordline pulse, and every read of 0 came out 1. The write wordline kicked
   qb1 and qb2 above vdd through 5.6 fF of coupling, and the amplifier
   resolved a read of 0 as 1 with rbl 47 to 61 mV below ref at sense enable.

Fix
   The shorter inner nets of fix 2 and an empty track between the wordlines
   and the cell's own nets let the write finish. In the six-cycle cut at
   ss_cold, qb1 falls to 8 mV within the 4.5 ns wordline pulse and q
   reaches 1.07 V 2 ns later, while b holds 0.55 V. The bench now fires sae 2.5 ns after rd_en,
   where rbl is 157 mV below ref for a read of 0, and the cut read every
   word right at ss_cold and ff_hot. Note that the amplifier still needs
   more than 60 mV there, so its drawn offset favours a read of 1. Its row
   is not mirrored, and out1_n couples 2.3 fF to drain0 while out0_n couples
   less than 1.1 fF to drain1.

Note that the macro's schematic benches still use the 11 um pad and the
schematic bitline. Once the drawn core replaces them, the replica's timing
bitline carries 24 fF of drawn wire against the data bitline's 44 fF, which
moves the sense point of the replica loop.
