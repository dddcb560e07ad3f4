Supply port lost in a large subcircuit
======================================

Failure
   In the first whole-macro run every analog node stayed at 0 V: the
   precharge, the decoder and the amplifiers had no supply, while the
   controller, fed from vddc, worked.

Cause
   The periphery was one subcircuit with 107 ports. ngspice 45, with a
   parameter named vdd in the deck, left that subcircuit's port vdd
   unconnected inside it; a test subcircuit shows the same at 100 ports and
   not at 80. signoff feeds every deck from the parameter vdd, so the name
   can't change.

Fix
   The periphery is written into each macro level directly, so that no
   subcircuit of the project has more than 66 ports.
