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

Status
   Unmet. The plain StrongARM of the read-1 margin's next attempt also
   removes these loads.
