Read-1 margin at ss_hot
=======================

Attempt 1
   The StrongARM amplifier with kickback compensation (a gate capacitor on
   each input whose channel sits at sae) and a capacitor on each drain node.
   The read-1 margin, mean less 3 sigma of 40 samples, was 37.9 mV at
   ss_hot with the full readpath deck (``signoff sim readpath --corner
   ss_hot``), and 43.4 mV with the trimmed deck in the CI run of
   2026-12-23, against 60 mV. Every other corner holds at 103.5 mV or more,
   and the read-0 row holds at every corner (82.2 mV or more, CI run).

Cause
   At ss_hot the amplifier's offset has a sigma of 21.8 mV and a mean of
   +26.2 mV toward the read-1 side (CI run), against 10.5 mV and -8.5 mV at
   tt. Its 4 um by 0.26 um input pair alone would give a sigma of about 5 to
   8 mV by its area, so the kickback devices and drain capacitors are taken
   to carry most of the spread and the shift; no run has split the two. The bitline swing for a read of 1 is 138.9 mV
   at ss_hot, so the shift alone takes a fifth of it.

Status
   Unmet. The next attempt is a plain, balanced StrongARM whose offset is
   set by its input pair, with more swing from the replica timing if the
   margin is still short.
