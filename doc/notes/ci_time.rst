CI run time
===========

Failure
   The macro bench took 20.5 minutes at tt run alone (``signoff sim macro
   --corner tt``), over the 20 minutes allowed to one CI run, and a readpath
   sample took 0.83 minutes, so the 200 samples of the read-margin rows took
   about 167 of the run's CPU minutes.

Cause
   ngspice spends about 90% of these runs loading the matrix, that is,
   evaluating the PSP devices: 21.6 ms a Newton iteration for the macro's
   3906 devices and 7.4 ms for the readpath's 1339. The step count is set by
   the truncation error. Raising abstol, vntol, itl4 or rshunt changed
   neither the accepted (862) nor the rejected (243) time points of an 80 ns
   macro window.

Fix
   The macro deck integrates with the trapezoidal rule, which took 28% fewer
   iterations on the 80 ns window. The five corners then ran at once, with
   three readpath runs beside them, in 17.4 minutes each, with 0 errors at
   every corner (``signoff sim macro``). In the clean-clone CI run of
   2026-12-23 06:16 a macro corner took 14.7 to 15.7 minutes.

   The readpath deck gives columns 0 to 14 no output latch, since the margin
   is taken on column 15 alone and those amplifiers only load and kick the
   reference. The deck falls from 1339 to 1039 devices and a sample from
   0.83 to 0.59 minutes alone, or 0.71 minutes with eight runs at once
   (0.57 minutes on average over the five corners in the same CI run). With
   40 samples at tt the margins are 101.4 mV (read 0) and 127.1 mV (read 1),
   against 105.0 mV and 128.9 mV before. The mismatch draw of every device
   after the removed ones changes, so the two sets of samples differ.

Not taken
   Trapezoidal integration in the readpath deck. Against a run at reltol
   1e-4, where gear and trapezoidal agree within 1 mV, it moved the read-0
   margin of one sample by 11 mV, while gear at the default tolerance was
   within 2 mV.

Failure 2: over 45 minutes with the drawn core
   The CI run of 2026-12-23 14:46 took 53.6 minutes, and its macro run at
   tt 20.3 minutes: the macro bench had gone back to gear steps capped at
   0.1 ns for the ss_cold wake (doc/notes/standby_wake.rst), the drawn
   core's extraction had joined every deck, and the core's two cores stood
   idle after its 17 minutes.

Fix 2
   The macro deck integrates with the trapezoidal rule under the same cap
   and its output loads are kit buffer inputs in place of flops (15.0
   minutes at tt, against 23.6, in sim runs). The readpath deck searches
   the offset with seven reads calibrated on the sample's own line from
   draw to input, in place of nine over a fixed range, and its columns 0
   to 14 carry no write driver. The core's configuration runs on one core
   and the macro's on the other seven. The clean-clone CI run of
   2026-12-23 21:06 took 42.5 minutes, about 285 CPU minutes, with its
   longest run at 15.1 minutes.

Still missed
   A macro corner took 14.4 to 16.3 minutes in that run, against the 15
   minutes of the plan's budget, and a readpath sample 0.62 minutes on
   average, against 0.5. Neither is a row; both stand here and in the
   README.

Failure 3: over 45 minutes with the model, logic and flow
   The clean-clone CI run of 2026-12-24 02:47, the first with the model
   bench, the logic bench, the flow and their two faults, took 46.0
   minutes: the kearam rows 42.7 minutes and its faults 3.2 more. The
   sign-off starts the runs in the order of the rows, so the two ff_hot
   strike runs, 9.9 minutes each with their reads 1 us and 10 us after the
   strike, and the leakage run (8.6 minutes) started only after the 200
   readpath runs, at 31 to 33 minutes, and ended the run.

Fix 3, first part
   The strike bench's long holds take steps of up to 50 ns, with the same
   reads and q within a few uV (ff_hot, 7.0 minutes against 9.9), and the
   readpath deck reads the checkerboard row of columns 0 to 14 from read
   stubs (the cell's access devices with q on its rail) in place of whole
   cells, 9% fewer device evaluations a step. The stubs shift the mismatch
   draws of every later device, so each sample is a new draw. The CI run
   of 2026-12-24 03:53 still took 46.1 minutes: the macro runs took 17.9
   to 20.3 minutes against 15.2 to 17.6 in the run before, with the core's
   two runs beside them (nine simulations on eight cores), and the
   leakage run ended the rows at 42.2 minutes.

Not taken
   Reads 7 ns apart in the readpath deck: the same margins within the
   search's 3 mV step, but only 3% faster, since the steps are spent in
   the reads and not between them. Looser vntol, abstol or trtol in the
   readpath: no faster. A leakage run without its operating point (uic):
   it stopped with "timestep too small" at the standby entry. Each of
   the leakage run's two operating points takes about 2 minutes in
   dynamic gmin stepping, over 4 of its 9 minutes, and the rshunt of the
   macro decks does not avoid it.

Fix 3, second part
   The core bench's steps are capped at 0.5 ns: its 0.05 ns print step had
   also capped them (16,150 steps at tt against 8,725, the same reads; 8.7
   minutes against 6.9 alone). Every deck skips the plain Newton start of
   its operating point (noopiter), since every one ended in gmin stepping
   after 100 failed iterations: 35 s less for each of the leakage run's
   two operating points, 7% less for a strike run, no change for the
   access run. The model bench's single-cell deck, whose .nodeset needs the
   plain start, turns it back on. The clean-clone CI run of 2026-12-24
   05:47 gave the same figures but for the readpath's new draws, with
   SIGNOFF OPEN for kearam and SIGNOFF PASS for kearam_core, in 48.4
   minutes: the core's rows ended at 35 minutes (41 before), but the
   kearam runs were slower under the full load (a macro run 18.8 to 21.7
   minutes, an access run 3.9 to 4.2 against 2.5 alone), and its rows
   ended at 44.7 minutes and its faults 3.3 minutes later.

Still missed
   The CI time (46.0, 46.1 and 48.4 minutes in the three runs of 2026-12-24)
   and a macro run under full load (up to 21.7 minutes). With about 290
   CPU minutes of kearam runs, 35 of the core's and 15 of faults, the
   eight cores need over 40 minutes when fully packed, and the runs slow
   by 10 to 60% when all eight are busy. The remaining levers are the
   macro deck's integration (its cap and method, to be chosen by a run of
   a pattern longer than its own) and the controller's size in every
   macro-level deck. The miss stands in signoff/pending as ci_time.

Fix 4: a shorter offset search, trapezoidal core steps, the core at nice 19
   The readpath deck's first search read aims at 0 mV of input difference
   with the draw that rbl15's load (34 fF, seen from 33.2 to 35.9 fF in the
   calibration reads of the CI run of 2026-12-24 05:47) and read 1's sense
   enable time predict, and its decision is the first halving, so six
   search reads in place of seven end within about 3 mV (eight reads in
   all). A nominal sample at tt took 26.9 s against 31.5 s, each with
   one or two other runs on the machine, and its first search read
   landed 1.0, 1.2 and 2.5 mV from 0 at tt, ff_hot and ss_cold. Over 40 samples at sf_cold (signoff sim, 2026-12-24) the
   margins were 113.2 mV (read 0) and 177.9 mV (read 1), against 112.5
   and 177.9 mV in the CI run of 05:47, in 0.44 minutes a sample with
   eight runs at once.

   The core bench integrates with the trapezoidal rule: 0 wrong bits at
   all five corners (signoff sim of 2026-12-24), and 4.5 minutes at tt
   against 5.4 under gear, each with one or two other runs on the machine.

   The core's configuration runs at the lowest priority (nice 19) on the
   one core that the macro's leaves, so its two runs at a time no longer
   make nine simulations on eight cores while the macro runs.

Not taken (2026-12-24)
   Wider steps in the macro deck. On the first 200 ns at tt (20 cycles),
   against trapezoidal steps of at most 0.1 ns (12,210 Newton iterations):
   steps of 0.2 ns 10,893; xmu=0.4 11,591; vntol=1e-5 and abstol=1e-11
   11,701; gear with steps of 0.2 ns 14,305; steps of 0.5 ns and trtol=20
   with 0.2 ns stopped ("timestep too small" at 7.2 ns and 80.4 ns). With
   a 10 aF shunt capacitor on every node (cshunt) and 0.5 ns steps the
   window ran in 10,182 iterations, but the whole bench stopped at sf_cold
   (13.3 ns) and the March C- deck at ss_hot (178.7 ns). Each stop falls
   in a standby entry or wake, where the controller's rail falls or rises
   and inner nodes of its cells swing to -0.5 V (the nor2b cell's net1 at
   sf_cold) and back; ngspice names the standby control's rst_i. Steps held
   to 0.1 ns only in those windows (breakpoints every 0.1 ns) and 0.5 ns
   elsewhere took 12,994 iterations, more than the plain cap, since the
   truncation error sets the steps outside the windows.

   The leakage deck's operating point with q, qb1 and qb2 as .nodeset in
   place of .ic: 18 s in place of 98 s at ff_hot, but every array cell
   fell to 0 in the state-1 run (per_bit 20.8 nA in place of 10.9 nA), so
   ngspice's gmin stepping does not hold the node set.

   Clock gates for the controller's input registers (the kit's
   sg13g2_lgcp_1 on ce and on ce and we, in place of the 20 hold
   multiplexers): 33 cells in place of 51, about 200 devices fewer in
   every macro-level deck, and the logic bench, the reset test, the
   model's 10,000 accesses and the planted toggle fault all as before.
   But the stock flow's clock tree put the gates' delay into every flop's
   clock, so addr_q and wr_en missed their 0.8 and 1.0 ns output budgets
   by 0.28 to 0.30 ns at the slow corner (flow/run.sh, 2026-12-24), and
   the address would reach the decoder later in every read. Not taken.

   gminfactor=100 and 1000 on the leakage deck's operating point: no
   faster than the default (99 s and more at ff_hot).

   Trapezoidal damping (xmu=0.4) in the macro deck, 5% fewer iterations on
   the 200 ns window: the whole bench stopped ("timestep too small") at
   three of the five corners, at tt at 586 ns (signoff sim of 2026-12-24).

Still missed after Fix 4
   The clean-clone CI run of 2026-12-24 09:36, with Fix 4, was green
   (SIGNOFF OPEN for kearam, SIGNOFF PASS for kearam_core) in 45.2 minutes
   (2713 s), 13 s over the limit. The readpath took 101 CPU minutes (121
   before), the core's five runs 50 (63) at nice 19, and the kearam rows
   ended at 41.3 minutes (44.7), the leakage run, started at 32.7 minutes,
   last; the planted faults took 3.5 minutes more. The macro runs took
   19.5 to 21.9 minutes with the core's runs at nice 19 beside them,
   against 17 minutes (1021 s, 9184 steps, 43,150 Newton iterations) for
   a run at tt on 2026-12-24 with fewer simulations on the machine, so
   four of the five stay over 20. Every wider step, damping or shunt
   tried stops at a standby entry or wake (above), so the macro deck's
   own length is what is left; the March C- runs below bear on its
   integration (the design review's R25).

March C- on the macro deck (2026-12-24)
   ``make march-bench`` (runs/march_bench.txt): the macro deck under its
   trapezoidal steps capped at 0.1 ns ran the 166 cycles of March C- with
   a standby cycle between elements to the end at all five corners, 0
   wrong of 255 checks at each. The same deck under gear steps read right
   at ss_cold and tt and had not finished at sf_cold after 60 minutes.
   The design review's stop (R25) came on its own 161-cycle pattern,
   which this run does not repeat. With the final write rail and output
   latch the same target ran to the end at all five corners once more,
   0 wrong of 255 at each (2026-12-24 23:02, 47 to 53 minutes a corner
   with six runs side by side), so the macro deck keeps its steps.

Failure 5: the wake bench and the write rail
   The clean-clone CI run of 2026-12-24 19:02 added the wake bench's five
   runs (35 CPU minutes) and took 54.9 minutes (3295 s). It failed its
   datasheet check, since the leakage deck's all-0 run stopped at the
   standby entry under gear steps (doc/notes/standby_wake.rst). With the
   leakage deck under trapezoidal steps (8.6 minutes, against 12.9), the
   clean-clone CI run of 2026-12-24 22:04 was green in 56.0 minutes
   (3362 s), with about 410 CPU minutes of runs. The read margins' 200
   runs took 130 of them, the five macro runs 120 (22.3 to 24.8 minutes
   each, every one over 20), the core's five runs 60 at nice 19, the wake
   runs 35 and the strike runs 31. The wake runs start after every other
   row's (43.9 minutes) and ended at 51.9.

   Eight cores cannot finish 410 CPU minutes under about 51 minutes, so
   the order in which the rows start cannot bring the run under 45. The
   locked read margin alone needs its 40 samples at five corners, and the
   macro bench its five corners. Under the load of eight runs a macro run
   takes about a third longer than alone (17 minutes at tt with fewer runs
   beside it). No fifth attempt was made in this run, and ci_time stays in
   the pending list with this figure.

Failure 6: the macro runs past their time-out
   In the clean-clone CI run of 2026-12-25 00:01, on the same design and
   decks, every run was slower than in the run before (the read margins'
   runs 147 CPU minutes against 130, the strike runs 42 against 31), and
   four of the five macro runs passed the bench's time-out of 25 minutes
   and were stopped, so function_typical and checkerboard had no value.
   Only ss_hot ended, in 23.6 minutes. The time-out, 60 minutes until the
   macro deck took trapezoidal steps, is now 35. The runs' length over the
   20 minutes allowed stays the miss that ci_time records. With it the
   clean-clone CI run of 2026-12-25 01:06 was green in 56.5 minutes, about
   400 CPU minutes, with macro runs of 19.3 to 21.5 minutes.
   The clean-clone CI run of 2026-12-25 12:07, on the same circuits with
   a second, built-in model run in the model bench, was green in 58.3
   minutes, about 450 CPU minutes, with macro runs of 26.1 to 28.7
   minutes and the read margins' runs at 141 CPU minutes.
