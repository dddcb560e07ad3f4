Wordline enable of the wrong polarity
=====================================

Failure
   In the first read-path run every read wordline was high at time zero,
   with the read enable low, and the precharge was held off.

Cause
   The enable delay copied the predecoder's complement path (three
   inversions) and added two inverters for margin, five inversions in all,
   so the row NAND3 gates saw the enable inverted.

Fix
   A third margin inverter makes six inversions. The decoder bench checks
   that exactly one wordline rises in each read and write cycle and none in
   an idle cycle, over all 16 addresses.
