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

Attempt 2
   A plain, balanced StrongARM: the same interdigitated 4 um by 0.26 um pair
   with its dummies, a 2 um tail, 2 um latch NMOS, four equal reset devices,
   and no kickback or drain-node devices. The readpath bench now reads every
   10 ns from a settled precharge (doc/notes/readpath_precharge.rst) and
   finds each sample's offset by bisection (doc/notes/offset_search.rst).
   The replica timing is unchanged. The table below gives the margins, mean
   less 3 sigma of 40 samples (schematic, ``signoff sim readpath --corner C
   -j 2``, one run a corner).

   ========  ==============  ==============  ==============  ==============
   Corner    read 0 (mV)     read 1 (mV)     offset mean     offset sigma
   ========  ==============  ==============  ==============  ==============
   tt        119.5           137.7           -9.3 mV         9.6 mV
   ss_cold   131.3           138.2           -5.5 mV         8.7 mV
   ss_hot    113.7           97.7            +0.1 mV         10.2 mV
   ff_hot    91.1            117.7           -11.6 mV        11.0 mV
   sf_cold   106.1           138.4           -12.4 mV        8.5 mV
   ========  ==============  ==============  ==============  ==============

   Attempt 1 was measured on the former bench, whose reads started above
   the supply, so the two attempts differ in the bench as well as in the
   amplifier. No run has split the two effects.

Status
   Met at every corner on the schematic.
