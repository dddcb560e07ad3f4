Read current too high for the replica to time
=============================================

Failure
   With the read device at 0.4 um by 0.13 um a cell read 0 with about
   50 uA at tt, and the bitline had swung 0.6 V to 0.9 V by the time sense
   enable arrived. The replica inverter and enable tree take about 150 ps,
   which at that rate is several hundred millivolts.

Cause
   The kit's low-voltage NMOS carries far more current per micron than the
   first sizing assumed, so the fixed gate delays of the replica path, not
   the tracking replica current, set the swing.

Fix
   The read device is 0.15 um by 1.5 um in every cell, replica and hold
   load. A DC run of one cell gives 10.3 uA (ss, 1.08 V, -40 C) to 14.5 uA
   (ff, 1.32 V, 125 C), so the swing at sense enable stays near 200 mV, and
   q rises by under 40 mV in a read.
