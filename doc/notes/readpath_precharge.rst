Readpath bench precharge
========================

Failure
   The readpath bench read every 3 ns, with a read enable 1.1 ns wide, so
   precharge ended while the amplifier's tail was still rising from ground
   (0.5 V at ss_hot). The input pair's gate charge then lifted the floating
   rbl15 and ref above the supply before the read of 1 and every staircase
   read. At ss_hot (1.08 V) rbl15 stood at 1.362 V and ref at 1.297 V just
   before the read of 1 (schematic, ``signoff sim readpath --corner ss_hot
   --samples 0`` on the former amplifier).

Fix
   Reads come every 10 ns, as at 100 MHz. Sense enable falls about 3 ns into
   the cycle, so the amplifier is reset and the bitlines are precharged for
   several nanoseconds before the next read. The draw on rbl15 flows only
   during a read, from 0.4 ns after the read enable rises to 2.5 ns, so no
   current crosses the precharge device. The margin script reads rbl15 and
   ref where pre_n rises through a tenth of the supply and fails the sample
   if either is more than 10 mV from the supply. It prints both for every
   read in post.log.

Result
   Over the 40 samples of each of the five corners, both lines start every
   read 2.7 to 4.1 mV above the supply, lifted by the charge that the
   precharge device's gate hands over as it turns off (schematic, plain
   amplifier, ``signoff sim readpath --corner C -j 2``). A sample took 27 s
   run alone at ss_hot with ``--samples 0``, against 24 s for the former
   35 ns deck, and 26 to 32 s on average by corner from the run folders'
   file times, with two samples at once beside other work.

Note
   The bench's read enable is a fixed pulse of 1.2 ns from a kit buffer,
   where the controller ends it when rdone rises. Both end the wordline
   after the replica has fired at every corner run.
