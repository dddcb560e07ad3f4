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

Failure 5
   The one-row cell was 36.4 um by 12.0 um, more than ten times what its
   13 devices need, because every device had its own diffusion and every
   net its own Metal3 track. Its inner nets carried several fF of wire
   each, and a write of 1 at ss_cold barely completed.

Fix
   The cell is now drawn by hand in two rows, 11.5 um by 4.75 um. p1, p3,
   p4, p2 and n1, n3, n4, n2 are each one diffusion with qb1 and qb2 at
   the ends, p3/n3 and p4/n4 share a gate, and n8, n5, n7, n6 are one
   diffusion with p5 above n5 on the same gate. The wire load of row 15
   fell to 1.6, 0.8, 2.3, 1.9 and 1.8 fF on q, qb1, qb2, a and b, and to
   26 fF on rbl and 22 fF on wbl.

Failure 6
   The first two-row drawing failed DRC in seven rule groups. Abutting
   PCells of unequal width (n5 at 0.15 um, n7 at 0.5 um) put their
   contacts at different heights, which merged into a contact bar (CntB.a1,
   CntB.h1). A gate dropped to a side contact left a 0.065 um sliver and a
   0.06 um notch of poly (Gat.a, Gat.b). A via stack with only its 0.29 um
   pad on Metal2 was under 0.144 um2 (M2.d). Gate pads 0.145 um below a
   diffusion's Metal1, and two pads joined by a 0.16 um line, left M1.b
   notches, and a 0.2 um label pin stuck out of a 0.16 um line (Pin.e).

Fix
   Wider NMOS are placed lower so that all contacts of a diffusion share
   one height. Each dropped gate joins its contact through a bar as tall as
   the pad. Stacked vias get a 0.5 um Metal2 pad. The gate contacts sit
   0.45 um below the NMOS row and the rwl drop is a full pad wide. Inner
   net labels use a 0.1 um pin. DRC then found no error and LVS matched.

Failure 7
   The sense amplifier's row was not mirrored. out1_n coupled 2.3 fF to
   drain0 while out0_n coupled 0.13 fF to drain1, which gave the drawn
   amplifier an offset toward a read of 1.

Fix
   The row now runs reset, latch PMOS and latch NMOS of the out1_n side,
   the input pair and tail, then the out0_n side in reverse. Each output's
   Metal3 track lies next to its own side's drain. The cross coupling is
   now 0.19 fF from out1_n to drain0 and 0.11 fF from out0_n to drain1,
   and each output couples 2.1 to 2.7 fF to its own drain.

Failure 8
   With the cell's read device at minimum size, the core bench failed 16
   of 32 reads at four corners: every read of 0 returned 1. The bench fired
   sae from a kit buffer 2.5 ns after the read began, by which time the
   cell had pulled rbl and the reference cells ref down to the same low
   level.

Fix
   sae now comes from the macro's replica timing inverter on rblt, as in
   the macro, so the sense point follows the cell's current. The core
   sign-off run then passed at all five corners (``signoff run
   signoff/kearam_core.toml``, 2026-12-23, extracted core, SIGNOFF PASS),
   and the core bench read right at the seven crossings.
