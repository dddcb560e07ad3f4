Read energy
===========

Attempt 1
   The StrongARM amplifier with kickback compensation and drain-node
   capacitors. One 16-bit read at tt takes 3.45 pJ from the analog supplies
   (energy bench, CI run of 2026-12-23), against 3 pJ.

Cause
   Each amplifier's 4 um tail, kickback devices and drain capacitors put
   about 18 fF on sae, so the sense-enable tree swings about 290 fF every
   read. An amplifier with a 2 um tail and no drain capacitors read at
   2.63 pJ at tt (``signoff sim energy --corner tt``), but it was not run
   through the corners and mismatch, so it was not taken.

Attempt 2
   The plain StrongARM of the read-1 margin's second attempt, with a 2 um
   tail and no kickback or drain-node devices. One read at tt takes
   2.49 pJ from the analog supplies (schematic, ``signoff sim energy
   --corner tt``), and the controller a further 1.16 pJ, which the row
   leaves out.

Status
   Met on the schematic.

Failure 2: the read energy back over 3 pJ
   With the cell's read device at minimum size (five times the read
   current), the standby headers and the drawn core's extraction in the
   macro, the energy bench gave 3.30 pJ at tt (CI run of 2026-12-23 14:46).

Cause
   Not separated. A likely share is the reference track: with the faster
   reference cells, ref falls to about 0.28 V in each read (readpath bench,
   sim at tt) on its 20 um pad, 16 precharge devices and 15 amplifier
   inputs, and all of it is recharged from the supply; the read bitline of
   a cell at 0 likewise falls to ground. The replica ends the read
   wordline only after sense enable.

Status
   Unmet; the row stands in the pending list with 3.30 pJ. Ending the
   reference cells' discharge at sense enable (the replica wordline cleared
   by rdone sooner, or fewer reference cells with the faster cell) is the
   next attempt, not yet made.
