==========================
kearam crossing runs
==========================

1. Runs
=======

Each block's shortest bench ran once at seven corners that cross the
sign-off corners' pairings of process, supply, temperature and MIM
capacitance (``make crossings``, run of 2026-12-23 from 20:30, recorded in
runs/crossings.txt; no mismatch), after the replica wordline came to end at
sense enable, din_q to be held in read cycles and the benches' output loads
to be kit buffer inputs. The first run, of 13:15 on the same day, gave the
same results except where noted. The corners are in crossings/corners.toml.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply (V)
     - Temperature (C)
     - MIM
   * - ss_hv_cold
     - ss
     - 1.32
     - -40
     - wcs
   * - ff_lv_hot
     - ff
     - 1.08
     - 125
     - bcs
   * - fs_cold
     - fs
     - 1.08
     - -40
     - typical
   * - fs_hot
     - fs
     - 1.08
     - 125
     - typical
   * - sf_hot
     - sf
     - 1.08
     - 125
     - typical
   * - ss_cold_cmin
     - ss
     - 1.08
     - -40
     - bcs (0.9x), transistors slow
   * - ff_hot_cmax
     - ff
     - 1.32
     - 125
     - wcs (1.1x), transistors fast

The access, readpath, strike, leakage and core benches simulate the drawn
core's extraction with the rest of the macro on the schematic; the write
and decoder benches are schematic alone.

2. Results
==========

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure
     - Result
   * - writecell
     - write 1 / write 0 (ns), rail peak (V)
     - every write completes: write 1 in 0.58 (ff_hot_cmax) to 2.26 ns
       (ss_cold_cmin), write 0 in 0.39 to 0.66 ns. Rail peak 1.68 V at
       ss_hv_cold, over the 1.5 V limit (fails, listed); 1.49 V at
       ff_hot_cmax; 1.22 to 1.37 V elsewhere
   * - decoder
     - wrong wordlines of 34 cycles
     - 0 at every crossing; rail peak as above
   * - access
     - read access (ns)
     - 2.00 (ss_hv_cold), 2.28 (ff_lv_hot), 2.69 (fs_cold), 2.82 (fs_hot),
       2.79 (sf_hot), 3.35 (ss_cold_cmin), 1.67 (ff_hot_cmax); all within
       5 ns and 3.5 ns (2.07 to 3.50 ns in the first run)
   * - readpath
     - read-0 / read-1 margin (mV), one sample without mismatch
     - 307/213, 204/220, 273/245, 257/218, 200/183, 203/249, 305/180 in
       the table's order; the nominal offset lies between -52 mV
       (ss_cold_cmin) and +9 mV (ff_hot_cmax)
   * - strike
     - wrong reads after 200 fC
     - 9 of 27 (ss_hv_cold, with the delayed reads), 2 of 9 (ff_lv_hot,
       fs_hot), 3 of 9 (fs_cold, sf_hot, ss_cold_cmin), 6 of 27
       (ff_hot_cmax); recovery 15 ns at each. The same cases as at the
       sign-off corners (strike row, pending)
   * - leakage
     - per bit (nA)
     - ff_hot_cmax 21.4 (cells at 0) and 10.9 (at 1); ff_lv_hot 16.2 and
       9.1. At sf_hot the headed rails do not settle in 3 us (vddp still
       drifting 60 mV), so the bench prints only a lower bound (2.0 to
       2.8 nA), which no row reads. ss_hv_cold, fs_cold and fs_hot stop
       with "timestep too small", at 27.0, 27.5 and 13.6 ns, in the first
       standby entry or wake (fails, listed). In the first run ff_lv_hot
       and ss_cold_cmin stopped that way, and the others printed only the
       lower bound
   * - core
     - wrong reads of 32
     - 0 at every crossing

3. What broke
=============

Two cases fail and stand in signoff/pending: the write rail's peak at ss,
1.32 V, -40 C (doc/notes/write_rail.rst), and the leakage bench's stop at
its first standby entry or wake at three crossings (doc/notes/standby_wake.rst). The macro
bench, the energy bench and the 40-sample read margins were not run at the
crossings.
