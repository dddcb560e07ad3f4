========================
kearam design review
========================

1. Findings
===========

The plan was broken by reviewers who worked concrete cases through it by hand
(findings R1 to R9), and then by a second reading of the plan and the
specification (cases C1 to C5). The table below gives each finding's failing
case, its severity, the fix or the reason for none, and the run that covers it
with what that run showed. Every figure is from the schematic with estimated
wire loads; none is from an extracted layout.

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
     - WRITE_R1
   * - R2
     - Write 1 over 0 can't raise b against n5
     - high
     - n5, p5 at W/L 0.03; n6, n7 at 0.5 um by 0.13 um
     - WRITE_R2
   * - R3
     - Sense-enable kickback on the shared reference flips reads of 0
     - high
     - Reference padded with kit MIM (11 um square) and 16 precharge devices,
       so it carries 16 amplifiers' kick on about 16 bitlines' capacitance;
       8 reference cells
     - READPATH_R3
   * - R4
     - Wordline drivers of the wrong polarity
     - high
     - One inverter after each NAND3
     - DECODER_R4
   * - R5
     - Negative strike on a in hold 1 flips the cell
     - high
     - Not fixed. The planned fix assumes b settles high in hold 1; in this
       kit it settles at 0.24 V at tt whatever the write bitline's idle level
       (doc/notes/b_settles_low.rst)
     - STRIKE_R5
   * - R6
     - Standby leakage over the limit
     - high
     - Header on the wordline drivers and the write rail; the cell's off NMOS
       at minimum length, since this kit's NMOS leaks more at 0.25 um to
       1.5 um than at 0.13 um; p3, p4 long. Still over the limit
     - LEAKAGE_R6
   * - R7
     - Every write also writes the row's replica cell
     - medium
     - Replica cells tie their write wordline to vss; the row wordlines stop
       at the array's edge
     - The replica cells have no write wordline port, so no write reaches
       them. The leakage bench writes word 15 and measures standby after it
       (LEAKAGE_R6)
   * - R8
     - Positive strike on q in hold 0 lifts b through n5
     - medium
     - n5, p5 at W/L 0.03
     - STRIKE_R8
   * - R9
     - CI over its time budget
     - medium
     - Readpath offset from one staircase transient a sample; decks save only
       the nodes they measure; the readpath's idle rows lumped
     - CPU minutes of each bench in the README, from the CI run
   * - C1
     - The ce-controlled header cuts the wordline supply during the last
       access before idle
     - high
     - The header stays on while the ce pin, the registered ce or either
       wordline enable is high
     - The macro bench takes ce low 0.5 ns after the last write's edge and
       after the last read's edge, with idle cycles between the phases
       (MACRO_C1)
   * - C2
     - Sustained zero writes drain b through n7, and a strike then flips a
       stored 1
     - high
     - The write bitline returns to vdd four gate delays after the write
       wordline falls. The strike still flips a stored 1 from b's settled
       level, which is low whatever the bitline does (R5)
     - STRIKE_R5; still open
   * - C3
     - The strike bench reads 5 ns after the strike, before floating nodes
       drift
     - high
     - Not built: strikes with reads microseconds later are in the pending
       list
     - none yet
   * - C4
     - A ratio-set write rail can't give b the planned level at 1.08 V
     - high
     - The idle write drivers' NAND3 gates run from the rail, so the idle
       pull-ups stay off. The ratio is still set by the 1.5 V limit at
       1.32 V, and b passes 0.5 V, not vtn plus 0.2 V, at 0.5 ns at 1.08 V
     - WRITE_C4; still open
   * - C5
     - Taking the smaller margin in each sample understates the 3 sigma
       spread
     - medium
     - The readpath prints the read-0 margin (margin_mv, the specification's
       row) and the read-1 margin (margin1_mv, the project's row
       read_margin_one), each less the signed offset of the same sample
     - READPATH_C5

2. Design benches
=================

The write bench writes 1 over 0 and 0 over 1 in cell (15, 15) through the
real write driver, decoder and write rail, with the critical array on every
wordline. Its results are below (``make write-bench``, runs/write_bench.txt).

WRITE_TABLE

The decoder bench runs 16 reads, an idle cycle, 16 writes and an idle cycle,
and counts the wordlines above vdd/2 in each cycle (``make decoder-bench``,
runs/decoder_bench.txt).

DECODER_TABLE
