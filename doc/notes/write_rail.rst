Write rail collapse and peak
============================

Failure 1
   The first rail kicked its capacitor as the write enable rose, before the
   wordline. The wordline then charged from the floating rail, which fell to
   0.69 V at tt.

Failure 2
   With the kick moved after the wordline, the rail still sagged 0.2 V
   during a write: the 15 idle write-wordline drivers had their gates at vdd
   and their sources on the boosted rail, so each conducted.

Failure 3
   With 30 fF of boost capacitance the wordline peaked at 1.55 V at ff,
   1.32 V, 125 C in the write bench, above the 1.5 V device limit.

Cause and fix
   The rail's switch now opens four gate delays after the delayed write
   enable, when the wordline is up, and the capacitor is kicked two delays
   later. The switch is 12 um wide so that it refills the rail before it
   opens. The write-row NAND3 gates run from the rail, so an idle driver's
   gate follows the rail and its pull-up stays off. The capacitor is 3.6 um
   square (19 fF), which lifts the wordline by about 11% of vdd. At 1.08 V
   this lift is 0.12 V; the write still completes within 2 ns at ss and sf,
   -40 C, in the write bench, though b passes only 0.5 V at 0.5 ns.
