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

   With the clamp's gate held behind its switch (below; ``make
   write-mismatch``, runs/write_mismatch.txt, 2026-12-24) every write
   again completed: the write of 1 took 1.69 to 2.56 ns at ss_cold and
   1.47 to 2.75 ns at sf_cold, with a sigma of 0.21 and 0.32 ns, and the
   write of 0 at most 0.64 and 0.54 ns. The wordline peaked at 1.41 to
   1.42 V at ss_cold and 1.37 to 1.38 V at sf_cold. The deck holds more
   devices than before, so the samples are new draws.

Clamp reference through a standby
   The clamp's gate was fed only from the headed wordline rail, through
   the 0.15/8 um bias PMOS, onto about 0.1 pF of NMOS gate. In a standby
   the headed rails fall and the gate with them, since the bias PMOS
   conducts backwards into the falling rail, and after the wake the
   0.35 uA bias needs about 0.1 us to restore it. Until then the clamp
   bleeds the boost. The rail wake bench (benches/rail_wake.sp, ``make
   rail-wake-bench``) holds the critical array with its decoder, the write
   rail, the replica column and column 15's headed periphery on the
   standby control and the macro's header units, enters standby, raises
   ce 5 ns before the edge that ends it and writes 1 into cell (15, 15)
   from that edge. With the old rail, after a 10 us standby (runs by hand
   of the same deck, schematic):

   .. list-table::
      :header-rows: 1

      * - Corner
        - Clamp gate at the edge (V)
        - Wordline peak (V)
        - Write of 1
      * - ss_cold
        - 0.64 (0.87 before)
        - 1.35
        - lost, q at 0.02 V
      * - sf_cold
        - 0.59 (0.83)
        - 1.28
        - lost, q at 0.00 V
      * - tt
        - 0.43 (0.74)
        - 1.33
        - 1.35 ns
      * - ss_hot
        - 0.25 (0.65)
        - 1.18
        - 2.84 ns
      * - ff_hot
        - 0.22 (0.54)
        - 1.41
        - 0.58 ns

   The bias node is now apart from the clamp's gate. The gate sits on a
   MIM capacitor of 8.2 um square (about 0.1 pF, with no gate leakage to
   set its level) and takes the bias through a 0.3/0.13 um PMOS switch
   whose gate is iso, so the switch is fully on in operation, passing the
   whole bias at every corner, and off through standby, while the bias
   stack falls behind it. The switch's well rides on the held gate, since
   the rail's own supply is headed. The rail takes iso as a port. The rail
   wake bench with this rail (``make
   rail-wake-bench``, 2026-12-24, schematic):

   .. list-table::
      :header-rows: 1

      * - Corner
        - Clamp gate, level and at the edge (V)
        - Wordline peak (V)
        - Write of 1, 10 us standby (20 ns standby)
      * - tt
        - 0.735, 0.719
        - 1.44
        - 1.08 ns (1.07 ns)
      * - ss_cold
        - 0.871, 0.855
        - 1.41
        - 2.12 ns (2.10 ns)
      * - ss_hot
        - 0.652, 0.638
        - 1.31
        - 1.81 ns (1.80 ns)
      * - ff_hot
        - 0.540, 0.525
        - 1.45
        - 0.59 ns (0.58 ns)
      * - sf_cold
        - 0.833, 0.815
        - 1.37
        - 1.97 ns (1.86 ns)

   In the whole macro's wake bench (doc/notes/wake.rst) the gate is at its
   level 60 ns after the supply ramp ends, and the first writes after
   power-up and after a 10 us standby read right at all five corners.
   Through a standby the held gate falls only by the leakage of the
   switch and its well: by 0.02 V at ss_cold and 0.13 V at ff_hot over
   10 us, and to 0.55 V at ss_hot and 0.38 V at ff_hot over 100 us, where
   it settles (wake bench with a 100 us standby, run by hand of
   2026-12-24, every read right). A lower gate makes the clamp stronger,
   which takes lift only at the hot corners, which need little. The
   operating point is the bias stack's own, since the switch is on.

   The write bench (runs/write_bench.txt) gives a wordline peak of
   1.45 V at tt, 1.47 V at ff_hot, 1.38 V at sf_cold and 1.41 V at
   ss_cold, with the write of 1 in 1.03, 0.58, 1.78 and 1.94 ns, and the
   decoder bench (runs/decoder_bench.txt) drives the right wordline in
   every cycle (``make write-bench`` and ``make decoder-bench``,
   2026-12-24). These are the old rail's figures to within 0.01 V.

Attempts at the clamp reference
   Runs by hand of the wake deck or of the rail alone, with the rail
   swapped, schematic:

   * A start-up branch in place of any hold: a copy of the bias stack,
     eight times wider and fed four times the bias current by a 0.15/2 um
     PMOS, drives an inverter that turns on a 0.3/0.5 um PMOS charging the
     gate from vddwl while the gate is below its level. In the rail wake
     bench every first write completed (2.08 ns at ss_cold, 1.72 ns at
     sf_cold after a 10 us standby), but the branch overshot by 0.08 V at
     ff_hot and stopped early at ss_hot (0.40 V at the edge against 0.65),
     drew 1.4 to 4.2 uA more from vddwl in operation (about 36 fJ a cycle
     at tt), and is a loop whose settling would need showing at every
     corner. Not taken, for the held gate behind a PMOS switch above.
   * The clamp's gate held on a MIM capacitor of 8.2 um square behind an
     NMOS switch gated by the rail vwr, apart from the bias node. It kept
     the gate through 10 us at the cold corners and every first write
     completed (2.03 ns at ss_cold, 1.56 ns at sf_cold), but at 1.08 V
     and -40 C the switch is barely on (threshold about 0.7 V with the
     body effect against 0.2 to 0.5 V of drive), so the held level was
     set by leakage: 1.06 V against the bias's 0.87 V at ss_cold in the
     operating point, 0.75 V with the macro deck's 1 TOhm node shunts, and
     one of 40 mismatch samples at ss_cold found no operating point. It
     was committed first and then replaced.
   * The bias PMOS's gate on the stack's middle node, so that it conducts
     more while the stack is low: from 0 V the gate reached only 0.43 to
     0.53 V in 10 ns at ss_cold, since the middle node rises first.
   * The start-up branch with smaller copies: with the copy's load at the
     bias current it did not fire at the wake, since its output starts at
     the fallen rail's level (gate 0.67 V at ss_cold at the edge); with
     the load at half the built one it restored the gate to 0.68 V at
     ss_cold and 0.23 V at ss_hot (write of 1 in 2.7 ns there).
   * The switch with the old NMOS gate capacitor as the hold: its gate
     leakage set the held level (0.69 V at ss_cold in the operating point)
     and the first write failed at ss_cold and sf_cold even after 20 ns.
   * A longer switch (0.3/1 um): the held level followed the bias at
     -40 C, but the switch's larger gate drained it at 125 C (0.29 V at
     ss_hot at the edge, write of 1 in 2.8 ns).

   Devices wider than about 12 um in one finger fall outside this kit's
   PMOS model at ss (a 32 um device gave less current than an 8 um one in
   a DC run), so wide devices must be drawn as repeated fingers.

Peak at 1.32 V and -40 C: analysis
   The write of 1 at ss and -40 C needs the wordline near 1.40 V at every
   supply. A sweep of the boost capacitor against the supply at ss_cold,
   with the clamp as built (write bench run by hand, schematic; write of
   1 in ns):

   .. list-table::
      :header-rows: 1

      * - Capacitor (um square)
        - 1.08 V
        - 1.14 V
        - 1.20 V
        - 1.26 V
        - 1.32 V
      * - 4.4
        - 1.27 V, fails
        - 1.34 V, 2.78
        - 1.41 V, 1.84
        - 1.48 V, 1.40
        - 1.55 V, 1.14
      * - 5.2
        - 1.32 V, 3.30
        - 1.39 V, 2.06
        - 1.46 V, 1.54
        - 1.53 V, 1.24
        - 1.60 V, 1.05
      * - 6.0
        - 1.37 V, 2.37
        - 1.44 V, 1.71
        - 1.51 V, 1.37
        - 1.58 V, 1.15
        - 1.64 V, 0.99
      * - 6.8 (built)
        - 1.41 V, 1.94
        - 1.49 V, 1.52
        - 1.56 V, 1.26
        - 1.62 V, 1.09
        - 1.68 V, 0.95
      * - 7.6
        - 1.45 V, 1.73
        - 1.53 V, 1.41
        - 1.60 V, 1.19
        - 1.66 V, 1.04
        - 1.72 V, 0.92

   The lift is about 0.3 vdd at 1.08 V and must fall to at most 0.18 V at
   1.32 V. Without the clamp the rail would reach 1.72 V at 1.32 V, so the
   clamp must return about (1.72 - 1.50) V x 230 fF = 50 fC within the
   kick's 0.15 ns rise, about 300 uA. A DC run of the built clamp at
   ss_cold (8 um PMOS, gate at 0.87 V) gives 1 uA at 1.35 V, 10 uA at
   1.43 V, 100 uA at 1.57 V and 300 uA at 1.68 V. The window from 1.40 to
   1.50 V spans only a factor of about 30 in current, so a threshold clamp
   that leaves the 1.08 V rail alone lets the 1.32 V rail reach about
   1.68 V, as the crossing runs show.

   The level of such a clamp also falls with temperature: the 10 uA point
   is 1.43 V at ss_cold and 1.13 V at ss_hot, about -1.8 mV/K. A sharp
   clamp at 1.45 V at -40 C would sit near 1.15 V at 125 C, and the write
   bench with no lift (boost capacitor grounded, run by hand) takes 3.0 ns
   for the write of 1 at ss_hot (2.1 ns at sf_hot, 1.5 ns at tt, 1.0 ns at
   ff, 1.08 V, 125 C). A sharp clamp therefore needs gain and a reference
   whose level falls by no more than about 1 mV/K; none is built.

Peak at 1.32 V and -40 C: attempts
   * A wider clamp, 4 and 10 fingers of 8 um, with its gate held at 0.82,
     0.92 and 1.00 V by a source in runs by hand of the write bench (a map
     of the trade, not a design). The best pair was 10 fingers at 0.82 V:
     1.47 V at ss, 1.32 V, -40 C, but 1.33 V at ss_cold, where the write of
     1 took 3.9 ns; 4 fingers at 0.82 V gave 1.52 V and 1.37 V (2.8 ns).
     The wider clamp's capacitance on the rail takes lift at 1.08 V, and
     its larger current helps little, since the peak comes within the
     kick's rise.
   * A supply-level detector that switches part of the boost capacitor
     (analysis on the sweep above). Two capacitor sizes cannot cover the
     supply range at ss_cold: the full capacitor must stay below about
     1.15 V (1.56 V at 1.20 V), and any capacitor small enough for 1.32 V
     (4.4 um gives 1.55 V there) leaves the write of 1 slow or failing
     between 1.15 and 1.26 V (1.41 V and 1.84 ns at 1.20 V with 4.4 um).
     Three sizes would need the detector's two trip points to within
     about 0.01 V over process and temperature.
   * A shunt on the clamp's bias, gated by the supply, so that the clamp's
     level falls as vdd rises. An NMOS of 0.15 um by 1 to 4 um with its
     gate on the wordline rail took the bias to 0.01 to 0.09 V at every
     corner (DC runs by hand of the rail). A shunt that is off at 1.08 V
     and on at 1.32 V at -40 C needs its gate within a threshold of the
     supply, and the threshold's fall of about 0.15 V at 125 C then turns
     it on at 1.08 V and 125 C as well, which removes the lift at ss_hot
     (3.0 ns for the write of 1 with no lift). Not pursued further.
   * The rail with the clamp's gate held behind its PMOS switch peaks at
     1.68 V at ss, 1.32 V, -40 C in the write bench and at 1.69 V in the
     decoder bench, as before (the same commands, 2026-12-24). With the
     start-up branch it gave 1.68 and 1.69 V (``signoff sim crossings/kearam_crossings.toml writecell
     --corner ss_hv_cold --samples 0``, and the same for the decoder,
     2026-12-24), best figure so far. The other crossings of those run give
     1.21 to 1.49 V in both benches, and every write completes. The held gate
     (attempts at the clamp reference above) gave 1.69 and 1.71 V there.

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
