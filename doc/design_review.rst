========================
kearam design review
========================

1. Findings
===========

The plan was broken by reviewers who worked concrete cases through it by hand
(findings R1 to R9), and then by a second reading of the plan and the
specification (cases C1 to C5), and then by later reviews of the first cut, of
the standby state and drawn core, and of the drawn core's landing (R10 to R25).
The table below gives each finding's failing case, its severity, the fix or the
reason for none, and the run that covers it with what that run showed. Each
figure says whether it is from the schematic or from the drawn core's
extraction; rows R1 to R9 and C1 to C5 keep the figures of the runs that closed
them.

.. list-table::
   :header-rows: 1
   :widths: 5 22 7 26 40

   * - Id
     - Failing case
     - Severity
     - Fix
     - Run and result
   * - R1
     - Write 1 fails at sf_cold and ss_cold: a plain write wordline passes
       too little to a and b
     - high
     - Bootstrapped write rail, kicked after the wordline has risen; p1, p2
       long; n1, n2 at 0.25 um for their lower threshold
     - Write bench: write 1 completes in 1.03 ns at tt, 1.79 ns at sf_cold and 1.94 ns at ss_cold (section 2). The checkerboard row: 0 errors of 62 at all five corners (CI run)
   * - R2
     - Write 1 over 0 can't raise b against n5
     - high
     - n5, p5 at W/L 0.03; n6, n7 at 0.5 um by 0.13 um
     - Write bench: b at 0.5 ns is 0.64 V at tt and 0.49 V at sf_cold; the write of 1 over 0 completes at every corner run
   * - R3
     - Sense-enable kickback on the shared reference flips reads of 0
     - high
     - Reference padded with kit MIM (11 um square, 20 um in the drawn core) and given 16 precharge
       devices, so that it carries 16 amplifiers' kick on about 16 bitlines'
       capacitance; 8 reference cells
     - Readpath bench with all 16 amplifiers, 40 samples a corner (``signoff sim``): read-0 margin 91.1 mV or more at every corner (119.5 mV at tt); read-1 margin 97.7 mV or more (137.7 mV at tt)
   * - R4
     - Wordline drivers of the wrong polarity
     - high
     - One inverter after each NAND3
     - Decoder bench at tt, ss_cold and ff_hot: exactly one wordline high in each of the 32 accesses and none in the two idle cycles (34 of 34 cycles right at each)
   * - R5
     - Negative strike on a in hold 1 flips the cell
     - high
     - Not fixed. The planned fix assumes b settles high in hold 1; in this
       kit it settles at 0.24 V at tt whatever the write bitline's idle level
       (doc/notes/b_settles_low.rst)
     - Strike bench, 200 fC (CI run): a struck down and qb2 struck up in hold 1 flip the cell at every corner, and qb1 struck up in hold 1 also at ss_cold and sf_cold (2 of 9 wrong at tt, ss_hot and ff_hot, 3 of 9 at ss_cold and sf_cold). Open
   * - R6
     - Standby leakage over the limit
     - high
     - Header on the wordline drivers and the write rail; the cell's off NMOS
       at minimum length, since this kit's NMOS leaks more at 0.25 um to
       1.5 um than at 0.13 um; p3, p4 long. Still over the limit
     - Leakage bench at ff_hot (CI run): 101.5 nA a bit with every cell at 0 and 39.4 nA at 1, against 10 nA (doc/notes/leakage.rst). Open
   * - R7
     - Every write also writes the row's replica cell
     - medium
     - Replica cells tie their write wordline to vss; the row wordlines stop
       at the array's edge
     - The replica cells have no write wordline port, so no write reaches
       them. The leakage bench writes word 15 and measures standby after it
       (leakage bench at ff_hot, CI run: 101.5 nA a bit with every cell at 0 and 39.4 nA at 1). Open
   * - R8
     - Positive strike on q in hold 0 lifts b through n5
     - medium
     - n5, p5 at W/L 0.03
     - Strike bench (CI run): q struck up in hold 0 reads right at every corner, at 200 fC and at 500 fC
   * - R9
     - CI over its time budget
     - medium
     - Readpath offset from one search transient a sample; decks save only
       the nodes they measure; the readpath's idle rows lumped and its
       columns 0 to 14 without output latches; the macro deck integrates with
       the trapezoidal rule (doc/notes/ci_time.rst)
     - CI run: 31.7 minutes on 8 cores, about 220 CPU minutes, the longest run a macro corner at 15.7 minutes; the CPU minutes of each bench are in the README
   * - R13
     - The read-1 margin at ss_hot and the read energy miss their limits,
       set by the amplifier's kickback devices and drain capacitors
     - high
     - A plain, balanced StrongARM whose offset is set by its input pair;
       the replica timing is unchanged
     - Readpath bench, 40 samples a corner (``signoff sim``): read-1 margin 97.7 mV at ss_hot, offset sigma 8.5 to 11.0 mV at every corner. Energy bench: 2.49 pJ at tt. Access bench: 3.03 ns at ss_hot (doc/notes/read_margin_one.rst, doc/notes/read_energy.rst). These were schematic figures with the older cell. With the faster cell and the extracted core: read margins 159.4 and 149.8 mV at ss_hot (sim, 40 samples); read energy 3.30 pJ at tt (CI run of 2026-12-23 14:46). Then sense enable ends the replica wordline, with a tracking wordline holding the precharge, and din_q is held in read cycles: read energy 2.92 pJ at tt, read margins at least 121.0 mV (read 0, sf_cold) and 153.4 mV (read 1, ss_hot) over the five corners, access 3.36 ns (ss_cold) and 3.48 ns (ss_hot), within the 3.5 ns stretch goal (extracted core, CI run of 2026-12-23 21:06; doc/notes/read_energy.rst)
   * - R15
     - The readpath bench reads from bitlines above the supply, because
       precharge ends before the amplifier has reset
     - high
     - Reads every 10 ns; the margin script fails a sample whose rbl or ref
       is more than 10 mV from the supply where precharge ends
     - Readpath bench: rbl and ref start every read 2.7 to 4.1 mV above the supply at every corner (200 samples) (doc/notes/readpath_precharge.rst)
   * - C1
     - The ce-controlled header cuts the wordline supply during the last
       access before idle
     - high
     - The headers turn off only at a rising edge that finds ce low, when
       the last access has ended; the standby flop sits on the unheaded
       supply
     - The macro bench takes ce low 0.5 ns after the last write's edge and
       after the last read's edge, with idle cycles between the phases, and
       raises it 5 ns before the next edge (see R17)
   * - C2
     - Sustained zero writes drain b through n7, and a strike then flips a
       stored 1
     - high
     - The write bitline returns to vdd four gate delays after the write
       wordline falls. The strike still flips a stored 1 from b's settled
       level, which is low whatever the bitline does (R5)
     - Strike bench, 200 fC (CI run): a struck down in hold 1 and qb2 struck up in hold 1 flip the cell at every corner (2 or 3 of 9 wrong). Still open
   * - C3
     - The strike bench reads 5 ns after the strike, before floating nodes
       drift
     - high
     - At 1.32 V (ff_hot) the strike bench also reads 1 us and 10 us after
       each strike, as cases that it counts
     - Strike bench at ff_hot (extracted core, CI run): the delayed reads
       fail in the same cases as the read 5 ns later (R10, R11)
   * - C4
     - A ratio-set write rail can't give b the planned level at 1.08 V
     - high
     - The idle write drivers' NAND3 gates run from the rail, so the idle
       pull-ups stay off. The ratio is still set by the 1.5 V limit at
       1.32 V, and b passes 0.5 V, not vtn plus 0.2 V, at 0.5 ns at 1.08 V
     - Write bench: rail peak 1.46 V at ff_hot; with a 70 fF boost and a
       clamp to vdd, the write of 1 takes 1.94 ns at ss_cold, and under 40
       mismatch samples at most 2.56 ns (ss_cold) and 2.68 ns (sf_cold),
       with no failed write (runs/write_mismatch.txt). The clamp lets the
       rail reach 1.68 V at ss, 1.32 V, -40 C (crossing run, doc/crossings.rst). Open there
   * - C5
     - Taking the smaller margin in each sample understates the 3 sigma
       spread
     - medium
     - The readpath prints the read-0 margin (margin_mv, the specification's
       row) and the read-1 margin (margin1_mv, the project's row
       read_margin_one), each less the signed offset of the same sample
     - Readpath bench: the read-0 and read-1 margins are held apart, 101.4 mV and 127.1 mV at tt (40 samples, CI run)
   * - R12
     - Standby leakage ten times over the limit, mostly outside the cells
     - high
     - Standby state: headers on the controller, the column periphery, the
       decoder and replica timing, and the wordline drivers; clamps on the
       wordlines, precharge enable and write data enable; output latches
       and standby control of long PMOS and narrow NMOS
     - Leakage bench at ff_hot (schematic): 74.1 nA a bit with every cell
       at 0 and 11.4 nA at 1; the controller part fell from about 3 uA to
       55 nA. With the cell's off devices then cut to minimum size and the
       drawn core in place: 21.4 nA a bit (cells at 0) and 10.9 nA (at 1)
       (extracted core, signoff sim of 2026-12-23). Open, in the pending
       list (doc/notes/leakage.rst)
   * - R17
     - dout lost on entering standby; the latches are set at random on wake
     - high
     - Isolating NOR stages at the latch inputs, held by iso from standby
       until a delay after wake; the bitlines stay at vdd, so sense enable
       stays low while the amplifiers power up; the controller is cleared
       by iso_n, apart from rst_n
     - Macro bench at tt (schematic, signoff sim): 0 errors of 126 bits,
       of which 64 check dout against the last word read in the middle of
       each standby and just before the edge that ends it, with ce rising
       5 ns before that edge (also 0 of 126 with 3 ns). At ss_cold the bench
       stopped at the first wake until its steps were capped at 0.1 ns;
       it then read 0 of 126 wrong (extracted core, signoff sim of
       2026-12-23; doc/notes/standby_wake.rst)
   * - R18
     - A strike on a floating write bitline flips a column
     - high
     - The write drivers' pull-ups stay on the unheaded supply with wde
       clamped low, so the bitline is held at vdd
     - Standby strike bench (section 2): wbl falls no lower than 0.19 V
       (ss_cold) and no cell of the column changes at tt, ff_hot, ss_cold
       or sf_cold
   * - R19
     - The always-on parts leak more than the budget at 0.13 um
     - high
     - Output latches, their buffers, the standby control and the headers
       use PMOS at 0.25 um to 0.5 um and NMOS at 0.13 um and narrow
     - Leakage bench at ff_hot: the periphery part with every cell at 1 is
       1.16 uA, which includes the headers, the latches and the cells'
       bitline leakage
   * - R10
     - a struck down in hold 1 flips the cell, since b floats at its
       leakage level (0.16 to 0.33 V) in hold
     - high
     - None found within the topology. Attempts: a search over the cell's
       sizes, an idle bias on the write wordlines, weak p1 and p2, one
       record each (doc/notes/strike_sizing.rst names them)
     - Strike bench (extracted core, CI run): 3 of 9 wrong at tt, ss_cold,
       ss_hot and sf_cold, 6 of 27 at ff_hot; a down flips at every corner.
       The hardening
       bench (schematic) reads right 10 us after a write and flips 1 ms
       after it at tt and ff_hot. Open, in the pending list
   * - R11
     - qb2 struck up in hold 1 leaves the cell in a wrong static state
     - high
     - None that holds at every corner: the sizing that read right at tt
       failed other cases at ss_cold, sf_cold and ff_hot and leaked 59 nA a
       cell at ff_hot (doc/notes/strike_sizing.rst)
     - Strike bench (extracted core, CI run): qb2 up flips the cell at
       every corner. Open, in the pending list
   * - R14
     - CI over 45 minutes once the drawn core and its benches land
     - high
     - Readpath: a calibrated search of seven reads and no write drivers
       on columns 0 to 14; macro: trapezoidal steps under the 0.1 ns cap
       and kit buffer inputs as the output loads; the core's sign-off on
       one core beside the macro's seven
     - CI run of 2026-12-23 14:46: 53.6 minutes, the macro run at tt 20.3
       minutes. CI run of 2026-12-23 21:06: 42.5 minutes on 8 cores, about
       285 CPU minutes, the longest run 15.1 minutes; the macro runs took
       14.4 to 16.3 minutes and a readpath sample 0.62 minutes on average,
       against the budget's 15 and 0.5 minutes (README section 2). CI runs
       of 2026-12-24 with the model, logic and flow: 46.0, 46.1 and 48.4
       minutes, and 45.2 minutes with the aimed offset search, trapezoidal
       core steps and the core's runs at nice 19 (09:36), with four macro
       runs over 20 minutes; over the limits, in the pending list
       (doc/notes/ci_time.rst)
   * - R16
     - q recovers from a qb1 strike in 5.1 ns at tt and never at ss_cold
     - medium
     - With R10 and R11; the strike bench prints each case's recovery
       time, held to 2 ns by the project's row strike_recovery
     - Strike bench (extracted core, CI run): 15 ns (never) at every
       corner, from the flipped cases. Open, in the pending list
   * - R20
     - The benches probe the critical cell's inner nodes, which an
       extraction could rename
     - medium
     - q, qb1, qb2, a and b of every cell are labelled in the core's top
       cell, and the benches use the flat names (xcore.xr15_q)
     - Core sign-off in the CI run: SIGNOFF PASS, core_function 0 of 32
       wrong at all five corners; the strike, readpath, access and leakage benches
       reach xcore.xr15_q and the rest on the extraction
   * - R21
     - No hold supply from 0.5 to 1.32 V and no PMOS in place of n6 mends
       the qb1-up and qb2-up cases (cell alone, the review's runs)
     - high
     - None within the specified cell: the strike row is out of reach at
       1.08 to 1.32 V. The three attempts after the first cut stand as
       three records (doc/notes/strike_attempt_sizing.rst,
       strike_attempt_wwl_bias.rst, strike_attempt_weak_pullup.rst),
       summed up with R21's figures in doc/notes/strike_sizing.rst
     - Strike bench (extracted core, CI run of 2026-12-24 05:47): every
       case still run and printed, 3 of 9 wrong at tt, ss_cold, ss_hot and
       sf_cold and 6 of 27 at ff_hot. Open, in the pending list

   * - R22
     - The first write of 1 after a 10 us standby reads back 0 at ss_cold
       and sf_cold: the write rail's clamp reference falls with the headed
       rail and needs about 0.1 us after the wake, while the clamp bleeds
       the boost
     - high
     - The clamp's gate is held on a 0.1 pF MIM behind a PMOS switch that
       iso opens through standby, and its bias stack recharges behind the
       switch. An NMOS switch gated by the rail, tried first, held the
       level but left it a threshold low after power-up, so every write of
       1 failed at the cold corners (doc/notes/write_rail.rst,
       doc/notes/wake.rst)
     - Wake bench (power-up, then a 10 us standby, first write of 0xffff
       in the first cycle after each): 16 wrong bits at ss_cold and
       sf_cold with the old rail, 33 with the NMOS switch, 0 at all five
       corners with the PMOS switch (signoff sim of 2026-12-24, extracted
       core), and 0 at ss_hot and ff_hot after a 100 us standby. The
       project's row wake_errors holds it in CI
   * - R23
     - The energy bench read an easy word (no address change, 8 dout bits
       rising); the dearest read gave 3.20 pJ
     - medium
     - The bench reads word 0 as 0x0000 right after word 15 as 0xffff
       (every address and dout bit falls) and prints the rise, no-change
       and written reads beside it. The output latch's PMOS are 0.25 um
       long at half the width and the dout PMOS 0.6 by 0.25 um, which
       took 0.28 pJ out of the latches (doc/notes/read_energy.rst)
     - Energy bench at tt (signoff sim of 2026-12-24): 2.94 pJ on the
       dearest read, 2.74 rise, 2.60 no change, 2.64 written; 2.93 pJ, and
       read access 2.92 ns at ss_cold and 2.96 ns at ss_hot, in the
       clean-clone CI run of 2026-12-24 22:04
   * - R24
     - Standby leakage has levers not yet tried (a reduced array supply
       in standby, a bitline standby level, stacked always-on devices)
     - high
     - The next piece of work, the retention mode
     - Leakage bench at ff_hot with the new output latch and write rail:
       21.37 and 10.84 nA a bit (clean-clone CI run of 2026-12-24 22:04).
       Open, in the pending list
   * - R25
     - The macro deck's trapezoidal steps stopped on a 161-cycle March C-
       at ss_cold
     - medium
     - The integration is chosen by runs of two patterns longer than the
       macro bench's: March C- with a standby between elements (166
       cycles, benches/march.sp) and without (161 cycles,
       benches/march_plain.sp)
     - March C- with standby, trapezoidal steps capped at 0.1 ns, on the
       final deck: 0 wrong of 255 checks at all five corners, every run to
       its end (``make march-bench``, runs/march_bench.txt, 2026-12-24
       23:02, 47 to 53 minutes a corner with six runs side by side). The
       same on the deck before the rail and latch changes of this review
       gave the same, and the 161-cycle pattern ran to its end at ss_cold
       on that deck, 0 wrong of 155 (signoff sim of 2026-12-24). The wake
       bench, which must cross a supply ramp, stopped under trapezoidal
       steps and runs gear steps, and the leakage deck, whose gear steps
       stopped at the standby entry at ff_hot, runs trapezoidal steps
       (doc/notes/wake.rst, doc/notes/standby_wake.rst)
   * - R26
     - The model's built-in set, older than the output latch change, read
       19.7% slow at tt
     - medium
     - Built-in set from the datasheet's tt parameters, row
       model_default_access
     - Model bench at tt, 2.25% (signoff sim of 2026-12-25 12:00)

2. Design benches
=================

The write bench writes 1 over 0 and 0 over 1 in cell (15, 15) through the
real write driver, decoder and write rail, with the critical array on every
wordline. Its results are below (``make write-bench``, runs/write_bench.txt).

.. list-table::
   :header-rows: 1

   * - Corner
     - Write 1 (ns)
     - Write 0 (ns)
     - b at 0.5 ns (V)
     - Wordline peak (V)
   * - tt
     - 1.03
     - 0.46
     - 0.57
     - 1.45
   * - ff_hot
     - 0.58
     - 0.42
     - 0.90
     - 1.47
   * - sf_cold
     - 1.79
     - 0.51
     - 0.42
     - 1.38
   * - ss_cold
     - 1.94
     - 0.59
     - 0.39
     - 1.41

Write times run from the write wordline at vdd/2 to q at 90% (write 1) or
10% (write 0) of vdd. Every write completes within the wordline pulse, and
the wordline stays under the 1.5 V device limit at ff_hot. The plan's rule
that b pass the threshold plus 0.2 V within 0.5 ns is missed at the cold
corners (C4). The figures are those of the record of 2026-12-23 09:27,
with the cell and write rail as built (schematic, no mismatch).

The decoder bench runs 16 reads, an idle cycle, 16 writes and an idle cycle,
and counts the wordlines above vdd/2 in each cycle (``make decoder-bench``,
runs/decoder_bench.txt).

The bench passes at tt, ss_cold and ff_hot: 34 of 34 cycles right at each,
with the write rail peaking at 1.36 V, 1.21 V and 1.47 V. Its first ss_cold
run failed to converge at the operating point (timestep too small), since it
started the critical array's cells from no set state and their a and b nodes
carry femtoamps at -40 C. The bench now sets every cell of the critical row
and column to 0 at the start, as the macro benches do.

The standby strike bench holds the critical column with its periphery, the
replica column, the decoder, the standby control with one header unit on
each headed rail, and the clamps, and starts in standby with the headed
rails at 0 V and every cell holding one value, a and b at their leakage
levels. It strikes wbl with 200 fC at 2 ns, raises ce at 6 ns, and counts
the cells whose q has changed before the wake and 5.8 ns after it, for
both stored values (``make standby-strike-bench``,
runs/standby_strike_bench.txt). Its results are below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Lowest wbl (V)
     - Cells changed
     - ce to iso low (ns)
   * - tt
     - 0.72
     - 0 of 32
     - 1.60
   * - ff_hot
     - 0.98
     - 0 of 32
     - 1.37
   * - ss_cold
     - 0.19
     - 0 of 32
     - 2.11
   * - sf_cold
     - 0.55
     - 0 of 32
     - 1.78

The write drivers' pull-ups keep wbl above ground at every corner, so n6
stays off in every cell. The wake times are from rails at 0 V with one
header unit on a column's load, and lie within the 5 ns ce setup. Its first
ss_cold run failed at the operating point when the headed rails were left
to settle there (their nodes carry femtoamps at -40 C), so the deck now
starts them at 0 V.
