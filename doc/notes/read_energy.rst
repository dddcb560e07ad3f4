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
