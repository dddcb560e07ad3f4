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
