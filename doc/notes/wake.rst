First write after a long standby
================================

The wake bench (``benches/wake.sp``, ``make wake-bench``) runs the macro
deck's blocks and instance with every supply ramped from 0 V. It checks the
first accesses after power-up and after a 10 us standby, each the same
four cycles: word 15 written with 0xFFFF, word 0 with 0x0000 (every address
bit changes), then both read. The timing of the run is listed below.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Time
     - Event
   * - 0 to 1000 ns
     - vdd, vdda, vddc and the bench supply ramp from 0 V, rst_n low, ce
       low, clock stopped low
   * - 1050 ns
     - rst_n rises
   * - 1060 to 1090 ns
     - first edge after power-up (ce 5 ns before it): write 15, write 0,
       read 15, read 0
   * - 1100, 1110 ns
     - word 15 set to 0x0000 and word 0 to 0xFFFF, so that both writes
       after the wake flip their cells
   * - 1120 ns
     - the edge finds ce low: standby, the clock stops low
   * - 11120 ns
     - ce rises after 10 us of standby
   * - 11125 to 11155 ns
     - first edge after the wake: write 15, write 0, read 15, read 0

The deck prints ``errors`` over 53 checks on the critical row and column:
all 16 bits of each read of word 15, bit 15 of each read of word 0, bit 15
of dout in the middle and at the end of the standby, and the 16 cells of
word 15 and cell (0, 15) as the standby starts. ``powerup_errors``,
``setup_errors``, ``standby_errors`` and ``wake_errors`` split the count.
The row ``wake_errors`` (figure ``wake.errors``) holds it at 0 at every
corner. The deck also prints the level of each probed node at the first
edge after power-up, before the standby, 1 us before its end, at its end
and 5 ns after ce rises.

Integration
-----------

The macro bench caps its steps at 0.1 ns, which over a 10 us standby would
take about 100,000 steps. The wake deck takes gear steps of up to 100 ns
instead, and a step guide (a PWL source on a node of its own) puts a
breakpoint every 0.5 ns through each access and every 2 ns through the
ramp. After each breakpoint ngspice cuts the step to a tenth of the gap,
so the steps stay small in the accesses and the ramp, and grow freely
through the quiet part of the standby.

Failure 1: the ramp stops with free steps
   With steps of up to 20 ns and no guide through the ramp, the run
   stopped with "timestep too small" at 0.44 us at ss_cold and 0.37 us at
   tt, with vdd near 0.45 V, at the standby control's rst_i. With a guide
   every 10 ns through the ramp it stopped at 0.54 us at ss_cold. With
   steps capped at 1 ns, or a guide every 5 ns, it ran through the ramp
   (runs by hand of 2026-12-24 on the ss_cold deck, to 700 ns). The whole
   deck under trapezoidal steps, with the 5 ns guide, stopped the same way
   at 0.55 us at ss_cold, so the deck keeps gear.

Run length
   Through the accesses the steps are set by the circuit itself, about 19
   points a nanosecond, and the ten access cycles take most of the run. The
   standby after its first 50 ns takes under 40 points. Two setup reads
   were replaced by checks of the cells, to save two cycles. A run took
   6.2 to 7.8 minutes a corner, 3620 to 3740 points, at load averages of 8
   to 10 on the eight-core machine (signoff sim of 2026-12-24, two wake
   runs side by side with other simulations). None of the ten runs below,
   five with the present write rail and five with the mended one,
   stopped.

Shunt
   The deck keeps the macro deck's 1 TOhm shunt on every node, although
   its operating point, with every supply at 0 V, needs none. It draws
   under 1 pA from the clamp reference, which sits on about 0.1 pF. The
   same deck at ss_cold without the shunt gave the same 16 errors, with
   vclamp at 0.612 V at the end of the standby against 0.610 V, and with
   the mended rail below the held reference fell by 24 mV through the
   standby with and without it (runs by hand of 2026-12-24).

Runs with the present write rail
--------------------------------

signoff sim of 2026-12-24 (16:17 to 16:43 UTC; runs/wake_bench.txt now holds
the runs below with the PMOS switch),
extracted core, the rest schematic, write rail as committed:

.. list-table::
   :header-rows: 1
   :widths: 16 12 14 14 14 14 16

   * - Corner
     - errors
     - powerup
     - setup
     - standby
     - wake
     - minutes
   * - tt
     - 0
     - 0
     - 0
     - 0
     - 0
     - 7.8
   * - ss_cold
     - 16
     - 0
     - 0
     - 0
     - 16
     - 6.5
   * - ss_hot
     - 0
     - 0
     - 0
     - 0
     - 0
     - 7.5
   * - ff_hot
     - 0
     - 0
     - 0
     - 0
     - 0
     - 6.5
   * - sf_cold
     - 16
     - 0
     - 0
     - 0
     - 16
     - 6.7

At ss_cold and sf_cold all 16 bits of the first write after the wake read
back as 0 (the design review's R22), while the write of 0x0000 into word 0
in the next cycle and every access after power-up read right.

At ss_cold the write wordline of that first write peaks at 1.35 V but stays
above 1.3 V for only 0.6 ns, against 3.6 ns in the first write after
power-up, and b of cell (15, 15) reaches 0.60 V against 0.82 V (run by hand
of the same deck with every node saved, 2026-12-24). The clamp reference
vclamp stands at 0.64 V at the edge, 0.23 V under its level before the
standby, so the clamp bleeds the boost. It is back to 0.72 V 20 ns after
the edge and 0.79 V 40 ns after it. After power-up vclamp is settled
(0.869 V at the first edge at ss_cold, 0.867 V before the standby). At
ff_hot it is 0.43 V 40 ns after the wake edge, against 0.54 V before.

The rails still fall at the end of the standby, so a longer standby is
harder than the 10 us that the row holds. Over its last microsecond the
wordline rail falls 6 mV and vclamp 5 mV at ss_cold, and 7 and 6 mV at
sf_cold. At ff_hot both are already at ground 1 us before the end.

Runs with the mended write rail
-------------------------------

The write rail of the rail branch's commit 443100c ("Write rail: hold the
clamp reference on a MIM capacitor behind a switch gated by the rail") was
put in place of the committed one for these runs and then restored (signoff sim
of 2026-12-24, 17:01 to 17:23 UTC, extracted core, the rest schematic).
The clamp reference is shown at the first edge after power-up, before the
standby, at its end and 5 ns after ce rises.

.. list-table::
   :header-rows: 1
   :widths: 12 10 10 10 10 10 30 8

   * - Corner
     - errors
     - powerup
     - setup
     - standby
     - wake
     - vclamp (V)
     - minutes
   * - tt
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0.714 / 0.723 / 0.665 / 0.699
     - 7.0
   * - ss_cold
     - 33
     - 16
     - 1
     - 0
     - 16
     - 0.536 / 0.579 / 0.554 / 0.577
     - 7.3
   * - ss_hot
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0.600 / 0.617 / 0.534 / 0.575
     - 6.9
   * - ff_hot
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0.539 / 0.539 / 0.104 / 0.246
     - 6.2
   * - sf_cold
     - 33
     - 16
     - 1
     - 0
     - 16
     - 0.567 / 0.593 / 0.563 / 0.595
     - 7.2

The mended rail keeps the clamp reference through the standby at the
cold corners (0.554 V at the end at ss_cold against 0.610 V before the
mend), but the reference never reaches its level after power-up. The
switch is an NMOS with its gate on the rail, so it charges vclamp only to
the rail less a threshold, 0.54 V at ss_cold at the first edge against
0.87 V before the mend, and each boosted write raises it by about 10 mV.
At ss_cold and sf_cold every write of 1 in the run then fails: the first
write after power-up (16 bits), the write of 1 into cell (0, 15) before
the standby and the first write after the wake. At ff_hot the held level
falls from 0.54 to 0.10 V through the standby, and the write still
succeeds there.

With vclamp started at its level before the mend by an initial condition
(0.87 V at ss_cold, 0.83 V at sf_cold), the mended rail's deck read 0
errors at both corners (runs by hand of 2026-12-24). vclamp stood at
0.846 V before the standby, 0.822 V at its end and 0.838 V 5 ns after ce
at ss_cold, and at 0.916, 0.885 and 0.906 V at sf_cold, where the ramp
lifts it above its start.
The hold through the standby therefore mends the design review's R22
case, and what is left is the level after power-up: the reference must
reach its level before the first write, for example through a switch that
passes the full bias level without a boost.

Runs with the clamp's gate behind a PMOS switch
-----------------------------------------------

The committed write rail holds the clamp's gate on its MIM behind a PMOS
switch that iso opens through standby (doc/notes/write_rail.rst), so that
the switch passes the whole bias in operation and after power-up. With
it the deck stopped once more in the ramp at ss_cold ("timestep too small"
at 0.563 us, at the standby control's rst_i, with the 5 ns guide); a run
by hand of the first 0.8 us ran through with the ramp's guide every 2 ns,
and with steps capped at 1 ns, and the deck now takes the 2 ns guide.
signoff sim of 2026-12-24 (18:12 to 18:22 UTC, runs/wake_bench.txt),
extracted core, the rest schematic, five runs side by side:

.. list-table::
   :header-rows: 1
   :widths: 16 10 44 14

   * - Corner
     - errors
     - vclamp after power-up, before, end, 5 ns after ce (V)
     - minutes
   * - tt
     - 0
     - 0.734 / 0.734 / 0.681 / 0.719
     - 9.3
   * - ss_cold
     - 0
     - 0.865 / 0.866 / 0.845 / 0.853
     - 9.5
   * - ss_hot
     - 0
     - 0.607 / 0.634 / 0.578 / 0.622
     - 9.0
   * - ff_hot
     - 0
     - 0.539 / 0.539 / 0.405 / 0.525
     - 8.6
   * - sf_cold
     - 0
     - 0.833 / 0.830 / 0.800 / 0.815
     - 9.4

The same deck with a 100 us standby in place of 10 us (runs by hand of
2026-12-24 at ss_hot and ff_hot, the hot corners where the held gate
leaks most) read right at both, with vclamp at 0.546 V and 0.380 V over
the last microsecond of the standby, where it had settled.

Levels through the standby
--------------------------

Every node of the deck was saved in runs by hand at ss_cold and ff_hot
(2026-12-24, the committed deck without its save list) and compared before
the standby, at its end and 5 ns after ce rises, at the wake edge. The
nodes that set a level in an access are listed below (volts, before / end
/ 5 ns after ce).

.. list-table::
   :header-rows: 1
   :widths: 26 24 24 26

   * - Node
     - ss_cold
     - ff_hot
     - Back within the ce setup
   * - vddp, headed periphery rail
     - 1.080 / 0.893 / 1.080
     - 1.320 / 0.023 / 1.320
     - yes, within 20 mV 1.9 ns after ce
   * - vddwl, wordline rail
     - 1.080 / 0.621 / 1.080
     - 1.320 / 0.007 / 1.320
     - yes, 2.2 ns after ce
   * - vddch, controller rail
     - 1.080 / 0.631 / 1.079
     - 1.319 / 0.009 / 1.319
     - yes, 2.5 ns after ce (1.067 V at the edge at ss_hot)
   * - vwr, write rail
     - 1.080 / 0.621 / 1.080
     - 1.320 / 0.004 / 1.320
     - yes, 2.3 ns after ce
   * - vclamp, clamp reference
     - 0.867 / 0.610 / 0.641
     - 0.539 / 0.000 / 0.222
     - no, about 0.1 us
   * - vmid, clamp stack midpoint
     - 0.410 / 0.288 / 0.301
     - 0.253 / 0.000 / 0.103
     - no, follows vclamp
   * - ref, rblt, rbl15, wbl15
     - 1.080 throughout
     - 1.320 throughout
     - never fall (unheaded precharge and write drivers)
   * - pre_n, wde, wordlines
     - 0 throughout
     - 0 throughout
     - clamped low by iso
   * - sae, rd_en, wr_en
     - 0 throughout
     - 0 to 0.014
     - driven low again at the wake
   * - iso, header_off
     - 0 / 1.080 / 0
     - 0 / 1.320 / 0
     - iso falls 2.7 ns after ce at ss_cold, 1.7 ns at ff_hot

Only the write rail's clamp reference and its stack midpoint are not back
within the 5 ns ce setup. The other nodes that differ at the wake are not
levels an access relies on: the controller's flops, which iso_n clears
(at ss_cold inner nodes of the kit flops sit at -0.19 V before the
standby and at 1.30 V, above the 1.08 V rail, 5 ns after ce), stack nodes
of the decoder's NAND3 gates and the replica drive, which follow their
rails, the sense amplifiers' tail nodes, which float between reads (0.73 V
before the standby and 0.86 to 0.88 V after it at ss_cold), and the a
nodes of the cells of word 15, which rise from the write of 0 toward their
hold level (0.33 V at ff_hot) whether or not the macro is in standby.

These levels were read with the write rail before the mend. The clamp
reference was the one node to mend. Its long PMOS and diode stack draw
current from whichever rail feeds them, so feeding them from the unheaded
vdd would add that current to the standby leakage, which already misses
its row, and the committed rail holds the reference on its MIM behind the
PMOS switch instead (the runs in the section above).
