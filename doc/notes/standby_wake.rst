Standby entry and wake
======================

The standby flop, the isolation delay and the header drive sit on the
unheaded supply (kearam_standby_control). A rising edge that finds ce low
sets sleep, which turns the headers off, and iso follows through a chain
of four slow inverters. ce rising clears sleep at once, so the headers turn
back on without a clock edge, and iso falls after the chain's delay, which
releases the clamps, the output latch inputs and the controller's reset.

Failure 1: wake too slow for the first edge
   In the first access run at tt, with ce rising 3 ns before the edge,
   iso fell 3.3 ns after ce. The controller was still held in reset at the
   edge, and the write of that cycle was lost.

Cause
   Every device of the wake path was a long PMOS or a narrow NMOS, chosen
   for standby leakage, and iso came from a NOR of sleep and its delayed
   copy with a weak series pull-up driving 35 clamps and 32 latch inputs.

Fix
   Devices that are on in standby carry no drain bias there, so the ones
   that set sleep are now wide at minimum length. The devices that turn on
   at wake are moderately wider or at 0.25 um. iso is the delay chain's
   output through a two-stage buffer. The standby strike bench measures
   iso falling 1.37 ns (ff_hot) to 2.11 ns (ss_cold) after ce, from rails
   at 0 V, and the macro bench at tt passed with ce rising 3 ns and 5 ns
   before the edge. After a one-cycle standby in a copy of the access
   bench, iso_n rose 1.68 ns (ff_hot) to 3.09 ns (ss_hot) after ce (runs
   of 2026-12-24 for the controller's timing constraints), within the 5 ns
   ce setup.

Failure 2: timestep too small
   The access bench at tt, the leakage bench at ff_hot and tt and the macro
   bench at tt stopped with "timestep too small" while iso was rising or
   falling (16.3 ns, 8.6 ns, 27.3 ns and 177.6 ns). ngspice named the first
   inner node of the standby control each time, which is the node it names
   when every node fails. With the MIM loads replaced by gate loads, the
   macro bench at tt passed every standby entry but stopped at sense enable
   in a read (266.5 ns, then 226.7 ns with more decoupling), and with
   ngspice's trapezoidal damping (xmu=0.45) at 206.7 ns.

Cause
   Not isolated. Each failure came with a capacitor on a node of the
   standby domain under a fast swing. The delay chain and the rails first
   carried kit MIM capacitors, whose model puts a 55 mOhm resistor in
   series, and a rerun that saved the standby control's nodes showed them
   ringing by up to 40 mV from step to step under trapezoidal integration.
   Gate decouplers (NMOS of 8 um by 1 um with source, drain and body on
   vss) then replaced the MIM. On vddp they stopped the macro bench at the
   amplifiers' regeneration, and on the wordline and controller rails they
   stopped the leakage bench at ff_hot at the standby entry (26.8 ns), with
   gear integration. The macro deck without decouplers on vddp ran through
   270 ns, and the leakage deck without any decoupler ran through the entry.

Fix
   The delay loads are NMOS gates of 1 um by 1 um. The headed rails carry
   no decoupling beyond their own load. With six header units, vddp droops
   134 mV at sense enable at tt.

Failure 3: controller rail droop
   With one 8 um header unit and 0.5 pF of MIM on the controller's rail,
   the rail fell 160 mV at each rising clock edge at tt, and 120 mV with
   two units and 1.2 pF of gate decoupling.

Fix
   Three header units and no decoupler, since the decouplers stop the
   simulation (failure 2). The droop of this version was not measured; the
   access and macro benches hold it in their figures.

Failure 4: first write lost at ss_cold
   With ce rising 3 ns before the edge, the access bench at ss_cold lost
   the write of the first cycle after the wake, so the first read returned
   the cells' initial 0 on the bits written with 1.

Cause
   Inferred, since the bench saves only the outputs. The wake takes 2.1 ns
   from ce to iso low at ss_cold in the standby strike bench, which leaves
   the controller's flops well under 1 ns between leaving reset and the
   clock edge.

Fix
   The ce setup is 5 ns. The benches raise ce 5 ns before the edge that
   ends a standby.

Cost in read access
   The access bench at ss_cold gives 3.89 ns with the standby state, from
   2.91 ns in the CI run before it, so the read_access row still holds and
   the 3.5 ns stretch row no longer does. The headed rails droop during an
   access (vddp by 134 mV at sense enable at tt), and the output latch's
   pull-ups are now 0.5 um long. The share of each was not separated.

Failure 5: macro bench at ss_cold stops at the first wake
   With the 5 ns ce setup, the macro bench at ss_cold stopped with
   "timestep too small" at 13.9 ns, during the first wake, and a copy of
   the deck with gear integration stopped the same way at 14.2 ns. The
   access bench at ss_cold, with the same macro level and the same wake at
   10 ns, ran through (3.89 ns access).

Cause
   A rerun that saved every node showed where it stops. The standby entry
   at the edge of 5 ns takes the controller's clear low, and that edge
   drives an inner node of the read-enable flop (a kit dfrbpq_1 on the
   controller's rail) to -0.35 V, where at -40 C nothing conducts, so it
   stays there for 5 ns. When the wake releases the clear at 14 ns, the
   flop's nodes move in one large step, and ngspice's step control, which
   had let the steps grow to 0.3 ns through the quiet wake, fails to
   shrink them in time. With the drawn core in the macro the stop came at
   12.9 to 14.2 ns under gear, gear with tighter tolerances and
   trapezoidal integration alike; a node-to-ground shunt of 1 TOhm did not
   mend it.

Fix
   The macro bench caps the steps at 0.1 ns. With gear or with trapezoidal
   steps it then ran through at ss_cold with 0 errors, in 18.0 minutes with
   eight runs on the machine, no slower than before, since fewer steps
   are rejected (runs of 2026-12-23 with the drawn core; a 0.2 ns cap took
   21.6 minutes). The bench now uses gear with the cap.

   In the CI run of 2026-12-23 14:46 the capped macro bench read 0 errors
   at all five corners in 17.9 (ss_hot) to 20.3 minutes (tt), so the tt run
   is 0.3 minutes over the 20-minute limit for one run. A lighter guide,
   trapezoidal steps left free but with breakpoints every 0.1 ns through
   each wake, stopped at ss_cold at 86 ns, outside any wake, so the cap
   stays over the whole run.

   The leakage bench stops the same way at two crossings (ff at 1.08 V and
   125 C, and ss_cold with minimum MIM capacitance), at its first wake. A
   0.1 ns cap over its 3 us run would take about four times the macro
   bench's steps, so the case stands in the pending list.

Failure 6: access bench at ss_cold stops at the first wake
   Once the benches' output loads were kit buffer inputs in place of
   flops, the access bench at ss_cold stopped with "timestep too small" at
   14.3 ns, in the first wake, after a step of 0.4 ns from 13.9 ns. Raising
   ngspice's iteration limit (itl4=40) did not mend it. The same deck ran
   through with steps capped at 0.1 ns (3.43 ns access), with trapezoidal
   steps (3.38 ns) and with a 10 GOhm shunt on every node (3.39 ns), runs
   by hand of 2026-12-23. A copy of the macro deck that saved every node
   showed the eight din flops whose D is 1 moving together at 14.2 ns, a
   nanosecond after iso released the controller's clear; issuing the clear
   before the headers cut, so that no flop sees its clear fall on a
   collapsing rail, did not remove the stop (macro bench at ss_cold, free
   gear steps, 14.2 ns).

Fix
   The access bench caps its gear steps at 0.1 ns, as the macro bench
   does; it is 76 ns long, so the cap costs little. The shunt was not
   taken, since it would add about 1 nA a node to the leakage bench.

Macro bench run time
   With kit buffer inputs as output loads (2.26 fF against a flop D pin's
   1.55 fF, 4 devices against 34) and trapezoidal steps under the same
   0.1 ns cap, the macro bench took 15.0 minutes at tt and 14.0 minutes at
   ss_cold, with 0 errors, against 23.6 minutes at tt before, with four to
   seven runs on the machine (``signoff sim macro``, 2026-12-23). On an
   80 ns window at tt, trapezoidal steps took 17% less time than gear and
   the lighter loads 18% less.
   In the clean-clone CI run of 2026-12-23 21:06, with a 1 TOhm shunt on
   every node (doc/notes/cold_operating_point.rst), a corner took 14.4 to
   16.3 minutes, with 0 errors at all five.

Early ce
   The standby control's header said that a sleep pulse shorter than the
   isolation chain's delay does not reach iso, while a reading of the
   chain (its loaded nodes fall fast through the NMOS) suggested that it
   stretches a short pulse instead. A run of the macro deck with ce rising
   0.3, 0.6, 1.0 and 2.0 ns after the edge that starts standby, each
   standby followed by a read and a write of word 15 (benches/early_ce.sp,
   schematic with the extracted core, ``signoff sim early_ce`` of
   2026-12-24 at tt, ss_cold, ff_hot and sf_cold), settles it. The table
   below gives the sleep pulse and the iso pulse that follow.

   .. list-table::
      :header-rows: 1

      * - ce after the edge (ns)
        - tt
        - ss_cold
        - ff_hot
        - sf_cold
      * - 0.3
        - no sleep pulse
        - no sleep pulse
        - no sleep pulse
        - no sleep pulse
      * - 0.6
        - 0.32 ns, iso 0.73 ns
        - 0.23 ns, no iso pulse
        - 0.37 ns, iso 0.80 ns
        - 0.31 ns, iso 0.68 ns
      * - 1.0
        - 0.72 ns, iso 1.16 ns
        - 0.66 ns, iso 1.16 ns
        - 0.77 ns, iso 1.21 ns
        - 0.72 ns, iso 1.20 ns
      * - 2.0
        - 1.72 ns, iso 2.17 ns
        - 1.66 ns, iso 2.16 ns
        - 1.77 ns, iso 2.21 ns
        - 1.71 ns, iso 2.22 ns

   Neither reading held in full. The chain is slower on wake than on
   entry (iso follows sleep by 1.0 ns on entry and 1.4 ns on wake at tt),
   so a pulse that reaches iso comes out about 0.4 ns wider, not stretched
   to the wake delay; only the shortest pulse (0.23 ns at ss_cold) dies in
   the chain. A ce that rises 0.3 ns after the edge clears the flop before
   sleep rises. Every check read right at the four corners (0 wrong of
   240: the reads after each standby, and dout through each standby), so
   an early ce is safe, and the header now says what the run showed.

Failure 7: leakage bench at ff_hot after the write rail took iso
   In the clean-clone CI run of 2026-12-24 19:02 the leakage bench's
   all-0 run at ff_hot stopped with "timestep too small" at 26.8 ns, in
   the standby entry, at the standby control's rst_i; the all-1 run went
   through (10.84 nA a bit). The write rail had just taken iso as a port
   for its clamp gate's switch. The same deck with steps capped at 5 ns,
   and with a 1 TOhm shunt on every node, stopped at the same time (runs
   by hand of 2026-12-24).

   Fix: the deck's own steps. Runs by hand of the same deck (2026-12-24,
   ff_hot): the all-0 run to 40 ns with steps capped at 0.05 ns went
   through the entry, and so did trapezoidal steps; over the whole 3 us
   both states ran through under trapezoidal steps in 12.1 CPU minutes
   and under gear with breakpoints every 0.05 ns from 24 to 32 ns in
   15.4, and both gave 21.37 nA a bit at 0 and 10.84 nA at 1, every rail
   settled. The leakage deck now runs trapezoidal steps, the cheaper of
   the two. The circuit is not changed; the stop came from gear's steps
   over the fast iso edge beside nodes that settle over microseconds.

   Trapezoidal steps do not mend the crossings. The same deck stopped at
   ss, 1.32 V, -40 C at 11.9 ns (the first wake) and at fs, -40 C at 7.7 ns
   (the first standby entry), again at rst_i (signoff sim of the two
   crossings, 2026-12-24). The all-0 run at ss, 1.32 V, -40 C went through
   its first 40 ns, under trapezoidal steps, when the tran command's step
   was 0.02 ns in place of 2 ns, with and without 1 fF on rst_i (runs by
   hand), so the stop depends on the step sizes and not on the node's
   capacitance. Steps held small through the accesses and the entry, as the wake
   deck's guide holds them, are the lead; the crossing row stays pending.
