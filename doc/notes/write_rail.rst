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

Second attempt, a lift set for 1.08 V
   With n1 and n2 at 0.13 um for leakage, a wordline of 1.19 V (the old
   lift at 1.08 V) left the write of 1 failing at ss_cold and sf_cold in a
   single-cell deck; it needs about 1.4 V. The boost capacitor is now
   6.8 um square (about 70 fF), which lifts the rail by 0.3 vdd, and a clamp
   PMOS returns the excess to vdd once the rail passes its gate by a
   threshold. Its gate sits two long NMOS thresholds above ground on a gate
   capacitor, so that the kick cannot lift it. The clamp can only take the
   rail down to vdd. Write bench, schematic: the wordline peaks at 1.41 V at
   ss_cold and 1.46 V at ff_hot (1.53 V before the gate capacitor was
   added), and a write of 1 takes 1.94 ns at ss_cold.

Write under mismatch
   40 mismatch samples of the write bench at ss_cold and sf_cold
   (``make write-mismatch``, runs/write_mismatch.txt): every write
   completed; the slowest write of 1 took 2.56 ns at ss_cold and 2.68 ns at
   sf_cold, with a sigma of 0.21 and 0.31 ns, and the slowest write of 0
   took 0.63 and 0.55 ns. The write enable holds the wordline for at least
   4 ns, so these writes complete; they are slower than the 2 ns the
   architecture set for sf_cold.

Limit of the clamp
   The clamp's threshold follows the devices' thresholds, which rise by
   about 0.2 V from 125 to -40 C, while the allowed window at -40 C is only
   1.4 to 1.5 V. At ss, 1.32 V, -40 C (a crossing, not a sign-off corner)
   the wordline reached 1.68 V with the first clamp; see the crossing runs.

   The crossing run of 2026-12-23 (``make crossings``, runs/crossings.txt,
   schematic) repeated it with the gate capacitor in place: the rail peaks
   at 1.68 V at ss, 1.32 V, -40 C in the write and decoder benches, 1.49 V
   at ff_hot with maximum MIM, and 1.21 to 1.38 V at the 1.08 V crossings.
   Every write completed there (write of 1 in 0.58 to 2.26 ns, slowest at
   ss_cold with minimum MIM). The ss cold case at 1.32 V stands in the
   pending list: a clamp that holds 1.5 V over process and temperature
   needs a level that tracks no threshold, which is not built.
