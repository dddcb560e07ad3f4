==========================
kearam crossing runs
==========================

1. Runs
=======

Each block's shortest bench ran once at seven corners that cross the
sign-off corners' pairings of process, supply, temperature and MIM
capacitance (``make crossings``, run of 2026-12-23 from 13:15, recorded in
runs/crossings.txt; no mismatch). The corners are in crossings/corners.toml.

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
       ff_hot_cmax; 1.21 to 1.38 V elsewhere
   * - decoder
     - wrong wordlines of 34 cycles
     - 0 at every crossing; rail peak as above
   * - access
     - read access (ns)
     - 2.07 (ss_hv_cold), 2.33 (ff_lv_hot), 2.82 (fs_cold), 2.91 (fs_hot),
       2.88 (sf_hot), 3.50 (ss_cold_cmin), 1.71 (ff_hot_cmax); all within
       5 ns
   * - readpath
     - read-0 / read-1 margin (mV), one sample without mismatch
     - 311/208, 207/217, 275/241, 259/215, 198/185, 206/244, 306/179;
       the nominal offset lies between -52 mV (ss_cold_cmin) and +8 mV
       (ff_hot_cmax)
   * - strike
     - wrong reads after 200 fC
     - 9 of 27 (ss_hv_cold, with the delayed reads), 2 of 9 (ff_lv_hot,
       fs_hot), 3 of 9 (fs_cold, sf_hot, ss_cold_cmin), 6 of 27
       (ff_hot_cmax); recovery 15 ns at each. The same cases as at the
       sign-off corners (strike row, pending)
   * - leakage
     - per bit (nA)
     - ff_hot_cmax 21.4 (cells at 0) and 10.9 (at 1). At the cold and the
       1.08 V hot crossings the headed rails do not settle in 3 us, so the
       bench prints only a lower bound, which no row reads. ff_lv_hot and
       ss_cold_cmin stop with "timestep too small" at the first wake
       (fails, listed)
   * - core
     - wrong reads of 32
     - 0 at every crossing

3. What broke
=============

Two cases fail and stand in signoff/pending: the write rail's peak at ss,
1.32 V, -40 C (doc/notes/write_rail.rst), and the leakage bench's stop at
the first wake at two crossings (doc/notes/standby_wake.rst). The macro
bench, the energy bench and the 40-sample read margins were not run at the
crossings.
