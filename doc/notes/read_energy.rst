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

Attempt 2
   The plain StrongARM of the read-1 margin's second attempt, with a 2 um
   tail and no kickback or drain-node devices. One read at tt takes
   2.49 pJ from the analog supplies (schematic, ``signoff sim energy
   --corner tt``), and the controller a further 1.16 pJ, which the row
   leaves out.

Status
   Met on the schematic.

Failure 2: the read energy back over 3 pJ
   With the cell's read device at minimum size (five times the read
   current), the standby headers and the drawn core's extraction in the
   macro, the energy bench gave 3.30 pJ at tt (CI run of 2026-12-23 14:46).

Cause
   Not separated. A likely share is the reference track: with the faster
   reference cells, ref falls to about 0.28 V in each read (readpath bench,
   sim at tt) on its 20 um pad, 16 precharge devices and 15 amplifier
   inputs, and all of it is recharged from the supply; the read bitline of
   a cell at 0 likewise falls to ground. The replica ends the read
   wordline only after sense enable.

Attempt 3: the replica wordline ended by sense enable
   sae_n, the sense enable tree's first stage, is now an input of the
   dummy row's NAND3, so rwlr falls two gate delays after sense enable and
   the eight reference cells stop drawing on ref. Precharge can then no
   longer wait for rwlr, so a tracking wordline, rwlt, with the data rows'
   NAND3 and driver and no cells, holds it off until the data wordlines
   have fallen. One read at tt then took 2.99 pJ (extracted core, the rest
   schematic; ``signoff sim energy --corner tt``, 2026-12-23 19:00), and
   3.00 pJ once the benches' output loads became kit buffer inputs, which
   at 2.26 fF are heavier than the flop D pins (1.55 fF) they replace.

   The waveforms of that run show why the saving is smaller than the
   reference's 0.28 V low point suggested: ref is at 1.10 V when sense
   enable rises and 0.77 V 0.2 ns later, and a read-1 bitline falls from
   1.24 V to 0.83 V over the same 0.2 ns. This is the amplifiers'
   kickback, which precharge restores each read; it was not reduced. A
   read-0 bitline is already at 0.02 V when sense enable rises, so ending
   the data wordlines at sense enable would save nothing on the bitlines.

Attempt 4: data held in read cycles
   The controller took din into din_q at every cycle with ce high, so a
   read cycle whose din differed from the last write toggled the columns'
   write data inverters; the energy bench reads with din at 0 after
   writing 0x5555. din_q now loads in write cycles only. One read at tt
   takes 2.92 pJ from the analog supplies, and the controller 0.75 pJ in
   place of 1.03 pJ (``signoff sim energy --corner tt``, 2026-12-23 19:17).

Status
   Met: 2.92 pJ at tt in the clean-clone CI run of 2026-12-23 21:06.

Failure 3: the dearest read over 3 pJ (design review R23)
   The bench read word 15 right after writing it with 0x5555: no address
   change and eight dout bits rising. The reviewer's runs on the whole
   array, each the read of word 15 right after a read of word 0, gave up to
   3.20 pJ at tt. The bench now writes word 15 with 0xffff and reads it,
   then word 0, word 0 again and word 15 (``energy_program`` in
   scripts/gen_stimulus.py), and takes each read from its rising clock
   edge to the next:

   - ``read_pj_fall``: word 0 read as 0x0000 right after word 15 read as
     0xffff. Every address bit and every dout bit falls, and every bit
     reads 0.
   - ``read_pj_rise``: word 15 right after word 0, every bit rising.
   - ``read_pj_nochange``: word 0 again, nothing changes.
   - ``read_pj_written``: word 15 right after its write, every dout bit
     rising from reset.
   - ``read_pj``, the row's figure, is the dearer of fall and rise, and
     ``ctrl_pj`` its controller share. The bench also counts wrong bits of
     its reads (``errors``, 34 bits checked).

   Word 0's bits in columns 0 to 14 are the critical deck's hold loads, whose
   read device pulls the bitline down as a cell holding 0 does. A copy of
   the deck with all 256 cells (kearam_array_outer, every cell starting at
   0) gave the same figures within 0.004 pJ: fall 3.200 against 3.201, rise
   3.158 against 3.157, no change 2.692 against 2.696 (ngspice on the
   bench's deck, tt, before the change below).

   Before the change the bench gave, at tt (extracted core, the rest
   schematic; ngspice on the deck of ``signoff sim signoff/kearam.toml
   energy --corner tt`` with the old latch):

   .. list-table::
      :header-rows: 1

      * - Read
        - Analog macro (pJ)
        - Controller (pJ)
      * - fall (word 0 after word 15, the dearest)
        - 3.201
        - 0.744
      * - rise (word 15 after word 0)
        - 3.157
        - 0.786
      * - no change (word 0 again)
        - 2.696
        - 0.740
      * - written (word 15 after its write)
        - 3.056
        - 0.764

   The fall is the dearer by 0.044 pJ: a bitline read as 0 is discharged to
   ground and restored, 23 fJ a column, and going to address 0 charges the
   four address complements in the predecoders; a rising dout instead
   charges its 10 fF and buffer input from the supply. The reviewer's own
   order, word 15 after word 0, was 3.20 and 3.19 pJ; on the whole array
   (split deck below) word 0 read as 0xffff after word 15 gave 3.204 and
   word 15 read as 0x0000 after word 0 gave 3.177. A write before the read
   in place of a read changed the fall by under 0.001 pJ (leaving out
   0.028 pJ that the standby control drew only because the cycle after was
   idle) and the rise by 0.010 pJ (split deck), so the bench reads after a
   read.

Where the energy goes
   A copy of the deck gave every block's supply pin its own 1.2 V source
   (the headers bypassed, which moves the sum by under 0.01 pJ) and
   integrated each over the read (ngspice at tt, same cycles as the
   bench). The dearest read, before and after the change below:

   .. list-table::
      :header-rows: 1

      * - Block
        - Before (pJ)
        - After (pJ)
      * - Sense amplifiers, columns 0 to 14
        - 0.833
        - 0.844
      * - Drawn core: sense amplifier and write data inverter (vddp)
        - 0.076
        - 0.076
      * - Read bitline precharge, columns 0 to 14
        - 0.355
        - 0.348
      * - Drawn core: precharge of rbl15, ref and rblt (vdd)
        - 0.344
        - 0.341
      * - Output latches
        - 0.727
        - 0.305
      * - dout drivers (q_n's rise returns charge through the PMOS gate)
        - -0.157
        - -0.017
      * - Replica inverter and sense enable tree
        - 0.319
        - 0.321
      * - Bitline control (pre_n)
        - 0.170
        - 0.172
      * - Predecoders
        - 0.153
        - 0.155
      * - Read enable delay
        - 0.151
        - 0.150
      * - Replica and tracking wordlines
        - 0.096
        - 0.097
      * - Replica and tracking NAND3s
        - 0.045
        - 0.045
      * - Data wordline driver
        - 0.049
        - 0.049
      * - Row NAND3s
        - 0.030
        - 0.030
      * - Write rail, standby control, write drivers, cells
        - 0.021
        - 0.021
      * - Sum
        - 3.212
        - 2.938

   The rise spent 0.988 pJ in the latches and drivers before (0.283 pJ of
   it the dout loads) and 0.569 pJ after. The latches were the largest
   part that the periphery owns: every read pulses set or clear and with
   it set_n or clear_n, and every bit that changes swings q and q_n, and
   these nodes carried 0.8 by 0.5 um PMOS gates (2 by 0.5 um on q_n for the
   dout driver). The waveforms showed q_n taking 0.8 ns to rise at tt.

   The sense amplifiers (0.92 pJ) and the precharge of the bitlines, ref
   and rblt (0.69 pJ) are more than half of the read, and the sense enable
   tree's and pre_n's loads are mostly the amplifiers' tails and reset
   gates and the precharge gates. All of these are blocks of the drawn core
   and were not changed. From the figures above, without the latch change
   the read would have needed about 0.21 pJ from them: for instance an
   amplifier that spends a quarter less (0.23 pJ), which is an estimate,
   not a run.

Attempt 5: output latches at 0.25 um
   The latch's PMOS that are off in standby are now 0.25 um long at half
   the width (set and clear pull-ups 0.4 um, keepers and the reset pull-up
   0.3 um), the set_n and clear_n pull-ups, on in standby, 0.3 by 0.13 um,
   and the dout PMOS 0.6 by 0.25 um in place of 2 by 0.5 um. A latch alone
   at ff_hot leaks 15.2 nA holding 0 and 17.0 nA holding 1, against 16.4
   and 17.5 nA before (ngspice, iso high, amplifier outputs low).

   The bench gave, at tt (``signoff sim signoff/kearam.toml energy --corner
   tt``, 2026-12-24, extracted core, the rest schematic): read_pj 2.937 pJ
   (the fall), rise 2.742, no change 2.596, written 2.639 pJ; controller
   0.744 pJ on the fall; 0 wrong bits of 34. The copy with all 256 cells
   gave 2.929 pJ (fall), 2.743 (rise), 2.592 (no change) and 2.640 pJ
   (written). Read access (``signoff sim
   signoff/kearam.toml access``) fell to 2.92 ns at ss_cold and 2.96 ns at
   ss_hot, from 3.36 and 3.48 ns, since the latch's nodes now carry a
   quarter of the gate area. The model bench (``signoff sim
   signoff/kearam.toml model``) gave a model access of 3.01 ns at ss_cold
   and 3.05 ns at ss_hot, 0.07% and 0.88% from its transistor access run,
   with no wrong read of its pattern. The macro bench at tt read its
   126 checked bits with no error (``signoff sim signoff/kearam.toml macro
   --corner tt``, 22.5 minutes on a loaded machine), and the leakage bench
   at ff_hot gave 21.36 nA a bit with every cell at 0 and 10.82 nA at 1,
   periphery 2.25 and 0.85 uA, against 21.4, 10.9, 2.27 and 0.87 before.
   The energy bench now runs 66 ns in place of 46 ns, about 3 minutes.

   Two steps on the way: the long PMOS halved and the dout PMOS at 1 by
   0.25 um gave 2.964 pJ (fall), 2.783 (rise), with access 2.90 and 2.93 ns;
   the keepers and reset pull-up at 0.3 um and the dout PMOS at 0.6 um
   then gave the figures above.

   Not taken: a latch with no set_n and clear_n stage, where set and clear
   pull q_n and q down against weak keepers. In the split deck it read at
   2.941 pJ (fall), 2.761 (rise), 2.527 (no change), no better than the
   figures above on the dearest read, for a ratioed write to prove at every
   corner.

   The planted fault on the latch's set pull-up (a patched copy, caught on
   model_read_access) drew it ten times too long; at 2.50 um in place of
   0.25 um the model's access was only 4.01 ns at ss_cold, so the fault now
   draws it forty times too long, 10.0 um, for 5.30 ns at ss_cold and
   5.35 ns at ss_hot.

Status
   Met: 2.94 pJ at tt on the dearest read (signoff sim, 2026-12-24).
